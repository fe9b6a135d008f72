Recorded runs
=============

These runs are too long for CI. Each is a make target that calls `signoff sim` on runs/records.toml (or on signoff/bodia.toml for the gmin run), and each figure below names the tree it was run on. The records configuration carries the specification's three corners and the crossings of its ranges, and its rows gate nothing. Failures are kept here as found.

Power-up, gain change and electrode pop
---------------------------------------

`make recovery` runs the fast bench's deck (benches/fast_settle.sp) through runs/records.toml at tt, ss_cold and the skewed processes sf and fs. Each case starts from a dead circuit, with the supply ramping from 0 V in 1 ms, and is run at both signs of the 30 mV electrode offset. Power-up is at setting 1000 with no pin action, so only the power-on pulse of settle_ctl acts. The gain change powers up at setting 10 and raises g2 at 60 ms, which starts a pulse through the gain-pin edge detector. The pop powers up at setting 1000 and steps the inp half-cell by 30 mV towards zero offset at 60 ms, with 5 ms of fs from the pin. The figure is the time from the end of the ramp, or from the event, to the output staying within 0.25 V of vref, the worse sign.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up
     - Gain change
     - Pop, largest excursion
     - Power-on pulse
   * - tt
     - 2.74 ms
     - 0 ms (2.3 mV)
     - 0 ms (74 mV)
     - 14.85 ms
   * - ss_cold
     - 3.55 ms
     - 0 ms (10.5 mV)
     - 0 ms (115 mV)
     - 13.57 ms
   * - sf
     - 2.82 ms
     - 0 ms (2.2 mV)
     - 0 ms (121 mV)
     - 16.00 ms
   * - fs
     - 2.70 ms
     - 0 ms (2.6 mV)
     - 0 ms (65 mV)
     - 13.84 ms

A figure of 0 ms means that the output never left the band after the event. During power-up the output first runs to the rail that its offset sign gives (0.74 to 0.95 V from vref) and is inside the band 1.8 to 3.6 ms after the ramp, well inside the pulse. The same bench in CI gives settle_powerup_ms, settle_code_ms and settle_pop_ms at the specification's corners. Run: `make recovery` on the tree of commit b533de7, with the INA schematic.

Before fast settle, the same power-up took 1912 s at tt, and at ss_cold the output was still 0.436 V from vref after 3e6 s (35 days), because the servo then moved ref only through its stacks (tree of commit f45a614).

Gain-code step
--------------

`make codestep` runs the gain change alone over the twenty mismatch samples at tt. In no sample did the output leave the 0.25 V band. The largest excursion from vref after the step ranged from 3.4 mV to 154 mV at the positive offset and from 2.8 mV to 155 mV at the negative one, and the pulse lasted 14.8 to 15.5 ms. Run: `make codestep` on the tree of commit b533de7, with the INA schematic.

Before fast settle, the chain settled at setting 10 moved by 0.116 to 0.809 V at the same step over the same samples, and in 12 of 20 it ran into a rail for minutes (tree of commit f45a614). That excursion was first read as the low-pass op-amp's offset times the change in gain (198 Vos_lpf, which for 0.81 V would need 4 mV). It is the servo op-amp's. Settled at setting 10, the servo leaves out - vref at -10 Vos_servo through its sense divider, which puts Vos_servo times 10 at the gain stage's input, so the step to setting 1000 moves the output by about 1000 Vos_servo - 198 Vos_lpf. Block runs of the op-amp over twenty mismatch samples at tt gave 0.45 mV at 1 sigma (-0.62 to +1.04 mV) in the servo's configuration and 0.35 mV (-0.58 to +0.67 mV) in the low-pass's, so the predicted step has 0.47 V at 1 sigma and spans -0.74 to +0.98 V over those samples. With fast settle the integrator senses ina_out, which the gain change does not move.

Power-up from any state
-----------------------

`make anystate` ramps the supply from 0 V in 1 ms with p and m set by .ic to 0 V or to vdd in each of the four ways, with vref present from the start, at setting 1000 and +30 mV of offset, and only the power-on pulse acting. The figure is the time from the end of the ramp to the output staying within 0.25 V of vref, the worst of the four starts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of four starts
     - Output at 150 ms, worst start
   * - tt
     - 2.60 ms
     - 23 mV from vref
   * - ss_cold
     - 3.25 ms
     - 13 mV
   * - ff_hot
     - 1.93 ms
     - 0.6 mV
   * - sf
     - 2.54 ms
     - 5.7 mV
   * - fs
     - 2.57 ms
     - 1.8 mV

In every start the p and m levels of the first time point were within 65 mV of the rail set (0 V or 1.64 to 1.89 V), and both ended within 4 mV of vref. The largest end offsets come from the start with p at vdd and m at 0 V, whose stacks' inner nodes carry the start's charge for hours at tt. Run: `make anystate` on the tree of commit 661bfd8, with the INA schematic.

Fast-settle switches
--------------------

Each side of the servo has a T of an outer transmission gate, an inner lvt PMOS on p or m in its own well at vref, and a hold device that keeps the middle node at vref while the T is open. The inner gates open to a follower's level clamped near vref + 0.37 V, not to vdd. In block runs one side measured 0.79 Mohm at tt, 1.51 Mohm at ss_cold and 0.56 Mohm at ff_hot with ina_out at vref, which with 40.8 pF puts the fast loop's crossover at 2.6 to 7 kHz. The fs_loop bench measures the loop itself (fs_margin): 88.47, 89.19 and 87.84 degrees at crossovers of 4.89, 2.30 and 7.90 kHz at tt, ss_cold and ff_hot (`signoff sim signoff/bodia.toml fs_loop`, one run at each corner, working tree of commit ee076b7 with the bench).

`make leakage` runs benches/switch_leak.sp: servo_net with fs low, p and m 25 mV below vref, every stack node held at the level of its open end so that the ammeters on p and m read the open switches alone, and ina_out at vref and at vref plus and minus 0.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - One stack at 50 mV
     - Open switch into p, and into m
     - Difference of the sides
     - Inner gate open at
   * - tt
     - 4.18 fA
     - 59.8 aA
     - under 2e-27 A
     - 0.375 V above vref
   * - ss_cold
     - 18.2 aA
     - 1.37 aA
     - under 1e-31 A
     - 0.364 V
   * - ff_hot
     - 795 fA
     - 10.9 fA
     - under 4e-23 A
     - 0.394 V

ina_out's level moved no figure by more than 4e-23 A. At ss_cold the switch leakage is junction leakage, which the kit's models give no mismatch, so the difference of the sides here is that of nominal devices. A 10 percent mismatch of 1.37 aA would put about 4 mV on the output at ss_cold. Run: `make leakage` on the tree of commit b533de7.

The kit's lvt PMOS card has no gate-induced drain leakage (agidl = 0). The bound uses the regular pfet_01v8 card of the same bin (W 0.42 to 0.55 um, L 4 to 8 um), whose ss card is the worst: Leff 4.039 um, Weff 0.360 um, agidl 1.224e-9, bgidl 0.835e9 V/m, egidl 0.1 V and three times toxe 12.69 nm. With a gate at vdd (Vgd 1.05 V) the field term is 0.95 V / 12.69 nm = 7.49e7 V/m, and I = 1.224e-9 x 0.360e-6 x 7.49e7 x exp(-0.835e9 / 7.49e7) = 4.7e-13 A, against 17 aA in a stack at ss_cold. That is why the inner gates open only to about vref + 0.37 V, where the same formula gives under 1e-23 A. The bound leaves out the card's drain-body factor Vdb^3 / (300 + Vdb^3), which at 25 mV would make it negligible. The dc_bound bench computes it from each sample's gate-drain voltage, doubles it, and adds it to either side in either direction, together with each sample's measured switch leakage: bound_out_dc is 0.0217 V, worst of twenty samples at ss_cold (`signoff sim signoff/bodia.toml dc_bound --corner ss_cold` on the tree of commit b533de7).

The charge that each inner switch puts on p and m when fsi falls, with fsi and fsi_b driven through two kit inverters from a 10 ns edge, and the steps it leaves 5 ms later in a chain run at setting 1000 against a copy that was not released:

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge into p and into m
     - Step of ref
     - Step of out
   * - tt
     - 0.90 fC
     - 0.2 uV
     - -0.12 mV
   * - ss_cold
     - 0.46 fC
     - 0
     - -0.23 mV
   * - ff_hot
     - 2.20 fC
     - -1.4 uV
     - -0.02 mV

The two sides cancel in the balanced integrator. Over twenty mismatch samples at tt, the difference of the two charges had 0.071 fC at 1 sigma (-0.167 to +0.093 fC), which predicts 1.7 uV of ref and 0.17 mV of output at 1 sigma, 0.41 mV at worst. One side alone would leave about 2.2 mV at the output. These figures and the R_on above come from block decks run while the switches were sized, on the cell as committed in b533de7, and not kept in the project.

Fast-settle controller
----------------------

settle_ctl's block bench (benches/settle_ctl.sp, the settle_ctl bench of signoff/bodia.toml) runs the bias cell and settle_ctl with fs and the gain pins through 10 kohm and the switches' gates as load. It was run at the specification's corners and at the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up, 1 ms ramp
     - Power-up, 1 us ramp
     - After 1 ms at 0 V
     - Gain-pin edges
     - Idle supply
   * - tt
     - 14.87 ms
     - 15.25 ms
     - 14.85 ms
     - 15.11 to 15.15 ms
     - 0.0025 uA
   * - ss_cold
     - 13.58 ms
     - 13.90 ms
     - 13.56 ms
     - 13.74 to 13.80 ms
     - 0.00002 uA
   * - ff_hot
     - 15.73 ms
     - 16.15 ms
     - 15.73 ms
     - 16.04 to 16.08 ms
     - 0.23 uA
   * - sf
     - 16.02 ms
     - 16.39 ms
     - 15.99 ms
     - 16.21 to 16.24 ms
     - 0.0003 uA
   * - fs
     - 13.85 ms
     - 14.27 ms
     - 13.85 ms
     - 14.12 to 14.17 ms
     - 0.014 uA
   * - ff_low
     - 14.12 ms
     - 14.53 ms
     - 14.12 ms
     - 14.39 to 14.41 ms
     - 0.16 uA
   * - ss_cold_rc_low
     - 10.64 ms
     - 11.02 ms
     - 10.66 ms
     - 10.86 to 10.90 ms
     - 0.00002 uA

At ff_hot with resistors and capacitors high (ff_hot_rc_high) the pulses were the longest, 20.0 ms after power-up and 20.33 to 20.36 ms after gain-pin edges. An edge 5 ms into a pulse restarted it (15.17 ms at tt). fsi and fsi_b swung to within 35 uV of the rails, fsi followed the supply from 0.5 V up during the ramp, and no current flowed from the fs pin while it was low. Runs: `signoff sim` of the bench at each corner, with the seven corners of runs/records.toml, on the cell as committed in b533de7.

A dip of the supply re-arms the one-shot once its live node falls under its inverter's threshold. Scratch runs with 1 us supply edges, not kept in the project, found that 0.4 V for 10 us or 0.7 V for 1 ms re-armed a full pulse at tt, ss_cold and ff_hot, and that a dip to 1.0 V re-armed none. At tt 0.7 V for 10 us or 0.8 V for 100 us sufficed, and at ff_hot 0.9 V for 10 us. No dip gave a partial pulse. With one of the timer's eight capacitor units in place of all of them, the pulses lasted 1.5 to 2.0 ms at tt, ss_cold and ff_hot, which the fs_pulse rows catch as a planted fault.

Output range
------------

`make range` drives the output towards 1.6 Vpp at 10 Hz at each setting and both offset signs at ss_cold, starting from the held servo state and the chain's own 50 ms of fast settle, and reads the last three of its 6.5 cycles. A sine is fitted to the output where it lies within 0.25 V of vref, and each end of the range is the first level, moving outward from vref, at which the output leaves the fit by more than 10 mV on its outward stroke. The return from a clip is left out, because it shows the recovery from overload and not the reach (doc/failures.rst, Output range at setting 10).

.. list-table::
   :header-rows: 1

   * - Setting
     - Low, V (+30 mV / -30 mV)
     - High, V (+30 mV / -30 mV)
   * - 10
     - 0.392 / 0.392
     - 1.505 / 1.504
   * - 50
     - -0.010 / -0.010
     - 1.508 / 1.508
   * - 100
     - -0.010 / -0.010
     - 1.508 / 1.508
   * - 500
     - -0.009 / -0.010
     - 1.507 / 1.507
   * - 1000
     - -0.010 / -0.009
     - 1.508 / 1.507

A low end below 0 V means that the output followed the fitted sine to within 10 mV down to the 0 V rail. The high ends near 1.51 V are where the gain stage's output reaches 0 V, and the inverting low-pass then gives 2 vref. At setting 10 the gain stage is a follower, and its input pair stops tracking near 1.1 V at ss_cold, which puts the output's low end at 0.39 V, 0.36 V below vref. Run: `make range` on the tree of commit b755753, schematic. The row range_10 takes the same measure at setting 10 at every corner, on the extracted INA.

Tenfold gmin
------------

`make gmin` runs the ac and dc benches at ff_hot with gmin at 1e-18 S, as in CI, and at 1e-19 S. The servo corner at setting 1000 was 0.72671 Hz at both (ac bench, `signoff sim signoff/bodia.toml ac --corner ff_hot -D gmin=1e-19` on the tree of commit f45a614, against 0.7267 Hz in the CI-form run of commit 04d33ba). The worst out_dc of the twenty samples moved from 33.135 mV to 33.125 mV, and no sample above 5 mV moved by more than 0.34 percent (dc bench, same two runs). Both stay well within the 10 percent that the plan allows. At ss_cold the run is not possible, because no settled servo state can be simulated there at either gmin. The out_dc stand-in there, bound_out_dc, gave a worst of twenty samples of 23.554 mV at 1e-18 S and 23.548 mV at 1e-19 S (`make gmin`'s dc_bound runs at ss_cold on the working tree of commit f66edc7, schematic); that bench holds every node and lowers gmin a thousandfold for itself (doc/failures.rst).

Crossings
---------

`make crossings` runs the bias start-up, the decoder, the main tone transient, the settled ac bench and the pinned stand-in at the crossings of the specification's ranges: ff at 1.71 V and 70 C (ff_low), the skewed processes sf and fs at 1.8 V and 27 C, and ss_cold and ff_hot with resistors and capacitors at the other extreme (ss_cold_rc_low, ff_hot_rc_high).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up
     - Decoder errors
     - main_tone, worse sign
     - Settled ac: gain at 1000, passband, stopband, servo corner
     - Pinned: gain at 1000, passband, stopband, noise
   * - ff_low
     - 28.3 us
     - 0
     - 1013.8
     - 1013.9, 0.405 dB, 16.96 dB, 0.727 Hz
     - 999.1, 0.045 dB, 16.96 dB, 1.48 uVrms
   * - sf
     - 34.9 us
     - 0
     - 992.5
     - no figure: the settling transient's own operating point fails at sf (Newton fails with the servo held, and ngspice's transient fallback stops at "timestep too small"), although the same held operating point converges in an op command and in the tone transient
     - 999.1, 0.115 dB, 20.82 dB, 1.36 uVrms
   * - fs
     - 31.7 us
     - 0
     - 1007.3
     - 1007.6, 0.236 dB, 20.82 dB, 0.244 Hz
     - 999.5, 0.115 dB, 20.82 dB, 1.38 uVrms
   * - ss_cold_rc_low
     - 34.5 us
     - 0
     - 992.8
     - no figure: no settled servo state, as at ss_cold
     - 999.3, 0.028 dB, 15.19 dB, 1.41 uVrms
   * - ff_hot_rc_high
     - 33.6 us
     - 0
     - 1012.0
     - 1012.2, 0.510 dB, 26.07 dB, 0.572 Hz
     - 999.4, 0.397 dB, 26.07 dB, 1.37 uVrms

Every figure is within the specification's limits where one was measured. The ac bench gave no figure at sf and ss_cold_rc_low, and both stay listed in signoff/pending under crossing_runs. The lowest stopband, 15.19 dB with the servo pinned at ss_cold_rc_low, is where the low-pass pole is highest. Runs: `signoff sim runs/records.toml startup decode tran ac` at the five crossing corners on the tree of commit f45a614, and the pinned bench at the same corners on the tree of commit 04eda05.

Op-amp loops read at the ports
------------------------------

The stability bench reads the gain stage's, the low-pass's and the servo op-amp's loops from their op-amps' inputs and outputs, which are ports or named nets of the blocks, so that it needs no copy of a cell and runs unchanged on the extracted blocks. Before the hand copies with Tian probes were removed, both readings were taken at tt and ff_hot (`signoff sim signoff/bodia.toml stability` with the copies on commit e805f4d, and with the port reading on commit 4dde7ca, both on the schematic gain stage and low-pass), in degrees:

.. list-table::
   :header-rows: 1

   * - Loop
     - Tian, tt
     - Ports, tt
     - Tian, ff_hot
     - Ports, ff_hot
   * - INA, A3
     - 65.03
     - 65.03
     - 65.46
     - 65.46
   * - INA, A1 and A2 differential
     - 69.08
     - 69.08
     - 71.04
     - 71.04
   * - gain stage, setting 10
     - 84.12
     - 86.81
     - 85.09
     - 88.66
   * - gain stage, setting 50
     - 79.61
     - 80.18
     - 80.68
     - 81.30
   * - gain stage, setting 100
     - 99.58
     - 99.91
     - 100.13
     - 100.39
   * - gain stage, setting 500
     - 102.44
     - 102.45
     - 100.05
     - 100.06
   * - gain stage, setting 1000
     - 98.45
     - 98.46
     - 96.65
     - 96.65
   * - low-pass
     - 74.98
     - 75.56
     - 75.62
     - 76.08
   * - servo op-amp
     - 92.95
     - 94.90
     - 93.89
     - 95.53
   * - servo loop (Tian in both)
     - 89.45
     - 89.45
     - 88.98
     - 88.98

The port reading is never below Tian's. It counts the network's own path from the - input to the output as op-amp gain, which is largest at setting 10, where a closed switch joins them, and in the servo, whose 40.8 pF integrating capacitor does. The closed-loop peaking and a small step's overshoot were not used, because the second-order conversion behind them finds no peak above 65.5 degrees and no overshoot above 76 degrees, so these healthy loops would have given no figure, and the closed loops showed 0.4 to 1 dB of peaking at 84 to 100 degrees, so they are not second order.

The figures move by 1 to 3 degrees with the way ngspice reaches the operating point: with one more op before the ac runs, A3 read 65.99, the low-pass 72.88 and the gain stage at setting 10 84.34 degrees at tt, against 65.03, 75.56 and 86.81, and a further op at reltol 1e-6 gave the same state as the extra op. The least margin is therefore nearer 66 degrees than 65. The settled benches do not take the extra op yet.

Pinned CMRR
-----------

The pinned_cmrr bench stands in for cmrr_60hz at ss_cold, where no settled servo state can be simulated. It takes the CMRR at 60 Hz by .ac, at setting 1000, from the held state of each mismatch sample with ref, p and m still held. At tt its worst of twenty samples was 79.425 dB (sample 19), against 79.4 dB for cmrr_60hz from the settled state in the CI-form run of commit 2374e7a, so the pinned and settled figures agree there. At ss_cold the twenty samples gave 74.5 to 116.7 dB, worst 74.53 dB (sample 18), in 18.7 CPU-minutes. Runs: `signoff sim signoff/bodia.toml pinned_cmrr --corner tt` and `--corner ss_cold` on the schematic, on the working tree of commit 774f069 with the bench added. With the INA extracted (fingers merged), the row pinned_cmrr_60hz at ss_cold gave 82.3 to 109.1 dB, worst 82.31 dB (sample 3), in the CI-form run of commit c87396b.

Op-amp common-mode sweep and noise list
---------------------------------------

`signoff sim runs/records.toml opamp_sweeps --corner ss_cold` sweeps the input of the op-amp as an unloaded follower from 0 V to the supply and lists the noise of A1 in its place, device by device, on the schematic. With the top mirror's degeneration at 130 kohm (tree of commit b755753), every device stays saturated from 0 V up to 1.100 V at ss_cold, where the tail leaves saturation first, and the follower tracks its input within 1 mV from 0 to 1.150 V. The top mirror keeps 41 mV above saturation at vref there, 79 mV at tt and 133 mV at ff_hot, and the cascodes keep 0.19 V (PMOS) and 77 mV (NMOS) at ff_hot, as before the change. With the former 200 kohm (working tree of commit 774f069) the top mirror ran 9.9 mV short of saturation over the whole sweep at ss_cold, with 57 mV across it, and the follower tracked only to 1.105 V.

With the former top mirror, A1's noise at o1, referred to inp, was 1.185 uVrms over 0.5 to 100 Hz at ss_cold, and A1's own devices carried 68.4 percent of its noise power in that band:

.. list-table::
   :header-rows: 1

   * - Device
     - Share of A1's noise power
   * - xminn, input pair
     - 16.0 %
   * - xminp, input pair
     - 16.0 %
   * - xmsink2, fold sink
     - 7.3 %
   * - xmsink1, fold sink
     - 7.1 %
   * - xmpcas2, PMOS cascode
     - 6.9 %

At ss_cold the PMOS cascodes (6.9 and 6.6 percent) made noise, because the mirror under them was in triode, where at tt each is below 1.6 percent. With the mirror saturated A1's noise is 1.083 uVrms at ss_cold, 1.112 at tt and 1.206 at ff_hot, and no cascode carries more than 3.7 percent of it (tree of commit b755753).

Synthetic record
----------------

`make record` runs the model bench of signoff/bodia.toml at tt, which fits the Verilog-A model (models/bodia.va) to the chain's blocks with the INA extracted, and then `python3 -m bodia.record`, which runs the fitted model in ngspice at setting 1000 on 30 s of synthetic EEG. The model sits in the channel fixture (benches/include/channel_model.spice), so the electrodes, the body and the converter load are those of every bench. The record carries:

.. list-table::
   :header-rows: 1

   * - Component
     - Value
   * - alpha, between body and sig
     - 5 uV peak at 10 Hz
   * - delta, between body and sig
     - 8, 6, 4 and 2 uV peak at 0.5, 1.5, 2.5 and 3.5 Hz, with fixed phases
   * - input noise, between body and sig
     - the model's input-referred density en_white_v^2 (1 + fc_flicker_hz / f), 68.6 nV/rtHz and a 49.2 Hz corner at tt, drawn at 1 kHz from numpy's generator with seed 1
   * - interference, on the body
     - 100 mVpp at 60 Hz
   * - electrode offset
     - 30 mV
   * - electrode pop, at 15 s
     - the inp half-cell's offset steps by 30 mV, with fs driven high for 5 ms from the same instant

The noise is a seeded PWL source because the model's own noise sources are silent in a transient. It leaves out the electrodes' thermal noise, since the model's density covers the INA and the gain stage only.

The SNR is measured over two windows, 7 s to 15 s before the pop and 15.005 s to 29.005 s after it, each the longest even number of seconds there, so that every input tone falls on a bin. The second starts at the later of the output's recovery and the end of the fs pulse, since the chain passes no signal below a few kilohertz while fsi is high. In each window the output, out - vref, is divided by the model's gain at 10 Hz and setting 1000, taken from an ac run of the same deck, which refers it to the input. An offset, a slope and a 10 Hz sine are fitted to it by least squares, and the sine's peak is the recovered alpha amplitude. The noise is the power of the residual, summed over the bins of its discrete Fourier transform from 8 Hz up to 13 Hz with no taper. The SNR is the tone's power (half its squared amplitude) over that noise power. The source itself is measured the same way over the same window, which shows what the chain adds. Recovery is the time from the pop to the output staying within 0.25 V of vref; 0 ms means that it never left that band.

.. list-table::
   :header-rows: 1

   * - Figure (tt, setting 1000)
     - Value
   * - model gain at 10 Hz
     - 992.54
   * - recovered alpha amplitude, before the pop
     - 4.930 uV
   * - noise, 8 to 13 Hz, before the pop
     - 376.4 nVrms
   * - alpha SNR before the pop, and of the source alone
     - 19.33 dB, 19.34 dB
   * - largest excursion after the pop (out - vref)
     - -74.6 mV, 1.12 ms after the pop
   * - recovery to within 0.25 V of vref
     - 0 ms
   * - recovered alpha amplitude, after the pop
     - 4.979 uV
   * - noise, 8 to 13 Hz, after the pop
     - 325.2 nVrms
   * - alpha SNR after the pop, and of the source alone
     - 20.69 dB, 20.69 dB

In both windows the output's SNR is the source's within 0.01 dB. The two windows' SNRs differ by 1.36 dB because each holds a different stretch of one seeded noise sequence; an 8 s or 14 s window scatters more than the 24 s window of earlier runs, which read 20.21 dB. The fitted density itself gives 372 nVrms from 8 to 13 Hz, or 19.6 dB. The 60 Hz interference comes through at about 0.25 uV peak referred to the input, outside the band, and the servo holds the offset out. In the model the fs input switches the servo to its fast-settle time constant tau_fs_s (32.5 us at tt), so the pop moves the output by 75 mV at most; in the run of commit c102bd6 the output was back within 5 mV of vref 4 ms after the pop, where the signal and the interference ride (build/record/trace.txt, read around the pop). The chain's own density with the electrodes and the INA extracted gave 403 nVrms in that band in the noise plot of commit c102bd6, which would make the SNR 18.8 dB. In the plot the recovered trace sits below the source, because the model's operating point is the servo's settled state and takes the source's value at 0 s as offset, which the servo then releases with its 47 s time constant at setting 1000.

.. figure:: plots/record.png

Run: `make record` on the tree of commit 3597e53, with the INA, the gain stage and the low-pass extracted in the model's block runs.

`make plots` writes doc/plots/ac.png, noise.png, fast_settle.png and record.png with bodia/plots.py, and record.png is drawn from build/record, so `make record` must run first. It runs the ac, noise and fast benches of signoff/bodia.toml at tt, with the INA, the gain stage and the low-pass extracted, and plots the curves that they write: the response at the five settings from 1 uHz to 2 kHz, the input-referred density at setting 1000 from 0.4 to 125 Hz, and the output through power-up and an electrode pop at both offset signs. Their figures were those of the sign-off run (gains at 10 Hz of 9.998, 49.97, 99.91, 498.1 and 992.6, 1.360 uVrms from 0.5 to 100 Hz, and settle_powerup_ms 2.78 ms, settle_pop_ms 0 ms). Run: `make plots` on the tree of commit c102bd6, after `make record`, in 7 minutes.

.. figure:: plots/ac.png

.. figure:: plots/noise.png

.. figure:: plots/fast_settle.png

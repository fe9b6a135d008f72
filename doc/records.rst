Recorded runs
=============

These runs are too long for CI. Each is a make target that calls `signoff sim` on runs/records.toml (or on signoff/bodia.toml for the gmin run), and each figure below names the tree it was run on. The records configuration carries the specification's three corners and the crossings of its ranges, and its rows gate nothing. Failures are kept here as found.

Power-up recovery
-----------------

`make recovery` ramps the supply from 0 V in 1 ms, with vref present from the start, at setting 1000 with +30 mV of electrode offset and no interference, and reads the time after which the output stays within 0.25 V of vref.

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery
     - Run
   * - tt
     - 1912 s (the output sits at the 0 V rail until the servo has moved ref from 0.75 V to 0.45 V through its stacks)
     - `signoff sim runs/records.toml recovery --corner tt --at tstop=2e4` on the tree of commit f45a614
   * - ss_cold
     - not recovered: after 3e6 s (35 days) the output was still 0.436 V from vref, in a run of 100 CPU-minutes on the tree of commit f45a614
     - `signoff sim runs/records.toml recovery --corner ss_cold --at tstop=3e6`

The servo slews at the stacks' own rate, so recovery from power-up takes about half an hour at tt. A fast-settle mode, the first mode planned beyond the specification, is what would shorten it.

Gain-code step
--------------

`make codestep` settles the chain at setting 10 (20000 s, because the servo's time constant is near 5000 s there at tt), then raises g2 at t = 10 s and follows the output for 1000 s, over the twenty mismatch samples at tt.

The largest output excursion from vref after the step ranged from 0.116 V to 0.809 V over the samples. In 12 of 20 samples it exceeded 0.5 V, so the output ran into a rail, which the records row codestep_excursion (at most 0.5 V) reports as missed. The output came back within 10 mV of its value at 1000 s between 80 s and 303 s after the step. The excursion is the low-pass op-amp's offset times the change in gain stage gain, about twice the 0.28 V that the plan estimated at 3 sigma. Run: `signoff sim runs/records.toml codestep --corner tt` on the tree of commit f45a614.

Output range
------------

`make range` drives the output towards 1.6 Vpp at 10 Hz at each setting and both offset signs at ss_cold, starting from the held servo state, and fits the output to its source over the middle of the swing. The range is where the output stays within 10 mV of that line, over the last three cycles, and the narrower sign is given.

.. list-table::
   :header-rows: 1

   * - Setting
     - Low, V (+30 mV / -30 mV)
     - High, V (+30 mV / -30 mV)
   * - 10
     - -0.010 / -0.010
     - 0.901 / 1.494
   * - 50
     - -0.010 / -0.009
     - 1.507 / 1.507
   * - 100
     - -0.010 / -0.009
     - 1.506 / 1.506
   * - 500
     - -0.010 / -0.010
     - 1.507 / 1.507
   * - 1000
     - -0.010 / -0.009
     - 1.509 / 1.508

A low end below 0 V means that the output followed the fitted sine to within 10 mV all the way down to the 0 V rail, and the high ends near 1.51 V are where it meets its upper limit, about 0.2 V under the 1.71 V supply. At setting 10 with the positive offset the output stops following at 0.90 V. There the gain stage is a follower, so an output of 0.90 V puts its input, the INA output, at 0.60 V with ref at 0.45 V. Which stage limits there has not been looked at yet. At setting 10 the usable output range at ss_cold is therefore 0 to 0.90 V, 0.15 V above vref on the high side. Run: `signoff sim runs/records.toml range --corner ss_cold` on the tree of commit 8d21c40, with the post script of the next commit, which fits a sine in place of a straight line, because the low-pass lags the source by about 5 degrees at 10 Hz.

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

Pinned CMRR
-----------

The pinned_cmrr bench stands in for cmrr_60hz at ss_cold, where no settled servo state can be simulated. It takes the CMRR at 60 Hz by .ac, at setting 1000, from the held state of each mismatch sample with ref, p and m still held. At tt its worst of twenty samples was 79.425 dB (sample 19), against 79.4 dB for cmrr_60hz from the settled state in the CI-form run of commit 2374e7a, so the pinned and settled figures agree there. At ss_cold the twenty samples gave 74.5 to 116.7 dB, worst 74.53 dB (sample 18), in 18.7 CPU-minutes. Runs: `signoff sim signoff/bodia.toml pinned_cmrr --corner tt` and `--corner ss_cold` on the schematic, on the working tree of commit 774f069 with the bench added. With the INA extracted (fingers merged), the row pinned_cmrr_60hz at ss_cold gave 82.3 to 109.1 dB, worst 82.31 dB (sample 3), in the CI-form run of commit c87396b.

Op-amp common-mode sweep and noise list
---------------------------------------

`signoff sim runs/records.toml opamp_sweeps --corner ss_cold` sweeps the input of the op-amp as an unloaded follower from 0 V to the supply and lists the noise of A1 in its place, device by device, on the schematic (working tree of commit 774f069). Every device pair except the top mirror stays saturated from 0 V up to 1.090 V. The NMOS cascodes leave saturation first, at 1.090 V, then the tail at 1.100 V and the sinks at 1.105 V. The follower tracks its input within 1 mV from 0 to 1.105 V, 0.26 V above A3's highest input of 0.845 V. The top mirror (xmload1 and xmload2) is short of BSIM4's saturation voltage over the whole sweep, by 9.9 mV at 0.75 V: its source-drain voltage is 57 mV, 2.4 thermal voltages in weak inversion. At tt it keeps 34 mV of margin, and the whole range there is 0.035 to 1.31 V. The bench's post script therefore exits with an error at ss_cold, since no range holds every device, and opamp_sweeps stays listed in signoff/pending.

A1's noise at o1, referred to inp, is 1.185 uVrms over 0.5 to 100 Hz, and A1's own devices carry 68.4 percent of its noise power in that band:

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

At ss_cold the PMOS cascodes (6.9 and 6.6 percent) make noise, where at tt each is below 1.6 percent.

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

The noise is a seeded PWL source because the model's own noise sources are silent in a transient. It leaves out the electrodes' thermal noise, since the model's density covers the INA and the gain stage only.

The SNR is measured over the window from 6 s to 30 s. The output, out - vref, is divided by the model's gain at 10 Hz and setting 1000, taken from an ac run of the same deck, which refers it to the input. An offset, a slope and a 10 Hz sine are fitted to it by least squares, and the sine's peak is the recovered alpha amplitude. The noise is the power of the residual, summed over the bins of its discrete Fourier transform from 8 Hz up to 13 Hz with no taper, and every input tone falls on a bin of the 24 s window. The SNR is the tone's power (half its squared amplitude) over that noise power. The source itself is measured the same way, which shows what the chain adds.

.. list-table::
   :header-rows: 1

   * - Figure (tt, setting 1000)
     - Value
   * - model gain at 10 Hz
     - 992.63
   * - recovered alpha amplitude
     - 4.958 uV
   * - noise, 8 to 13 Hz
     - 342.0 nVrms
   * - alpha SNR
     - 20.21 dB
   * - alpha SNR of the source alone
     - 20.21 dB

The output's SNR is the source's within 0.01 dB. The 60 Hz interference comes through at 0.25 uV peak referred to the input, outside the band, and the servo holds the offset out. The fitted density itself gives 369 nVrms from 8 to 13 Hz, or 19.6 dB, so this noise sequence falls 0.6 dB on the quiet side, and the noise power of one 24 s sequence scatters by about 9 percent over its 120 bins. The chain's own density with the electrodes and the INA extracted (noise.png below) gives 403 nVrms in that band, which would make the SNR 18.8 dB. In the plot the recovered trace sits below the source (12 uV at the start, 7 uV at the end), because the model's operating point is the servo's settled state and takes the source's value at 0 s as offset, which the servo then releases with its 47 s time constant at setting 1000.

.. figure:: plots/record.png

Run: `make record` on commit 7243fef, in 37 s.

`make plots` writes doc/plots/ac.png, noise.png and record.png with bodia/plots.py, and record.png is drawn from build/record, so `make record` must run first. It runs the ac and noise benches of signoff/bodia.toml at tt, with the INA extracted, and plots the curves that they write: the response at the five settings from 1 uHz to 2 kHz and the input-referred density at setting 1000 from 0.4 to 125 Hz. Their figures were those of the sign-off run (gains at 10 Hz of 9.998, 49.97, 99.91, 498.1 and 992.6, and 1.360 uVrms from 0.5 to 100 Hz). Run: `make plots` on commit ba0300d, after `make record`, in about 5 minutes.

.. figure:: plots/ac.png

.. figure:: plots/noise.png

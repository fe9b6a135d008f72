Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. They worked concrete cases by hand from the kit's model cards and ran no simulation. Every case below was checked against the plan and the model cards, and the plan was changed as shown. No limit was eased.

Cases 1 to 12 come from that reading. Cases 13 to 19 come from a review of the first transistor cut by a reviewer who had no part in it, and cases 20 to 24 were found while the circuit and its model were built and are kept here in the same form. Cases 25 to 31 come from a review of the built specification and of the fast-settle plan: 25 to 27 and 31 from reading the landed project and running its CI on a clean clone, 28 to 30 from a reviewer of the plan, each checked by its arithmetic before the plan was changed. Cases 32 to 35 were found while the gain stage, the low-pass and the decoder were drawn, and case 36 in runs of settle_ctl and of the chain after that.

The last column names the test or run that covers each case. Figures in rows 20 and 21 come from block runs, scratch ngspice decks of the block alone at the named corners that were not kept in the project. Figures named "CI-form run" come from `.ci/run` on a fresh clone of the named commit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A regular pfet_01v8 needs 0.9 to 1.07 V of \|Vgs\| at 2 uA at ss_cold, and A3's + input reaches 0.845 V, so a pfet_01v8 input pair and its tail can't fit under 1.71 V. Stacked PMOS diodes in a class-AB bias need about 2 V.
     - serious
     - Input pairs on pfet_01v8_lvt. No bias path stacks two PMOS diodes, except the op-amp's class-AB replica, which puts a pfet_01v8_lvt diode under a pfet_01v8 one and leaves about 0.4 V for its NMOS sink at ss_cold. Headroom taken at A3's 0.845 V.
     - gain and main_tone rows at ss_cold (signoff run). The op-amp common-mode sweep at ss_cold belongs to corner closure.
   * - 2
     - The stack resistance spreads by three to five decades from ff_hot to ss_cold, so a sweep from 0.05 Hz finds no -3 dB point at tt or ss_cold.
     - serious
     - The ac and stability sweeps start at 1 uHz. A measurement that finds no crossing fails.
     - highpass_1000 and stability at every corner (signoff run). The measurement of the corner fails by ngspice error when no crossing exists.
   * - 3
     - After power-up, an electrode step or a gain change the output stays clipped for minutes at tt and hours at ss_cold, and no bench that starts from the operating point sees it.
     - serious
     - Fast settle (case 25) re-points the servo for about 15 ms after power-up, a supply dip or a gain change, and on the fs pin after an electrode pop.
     - settle_powerup_ms, settle_code_ms and settle_pop_ms at every corner (signoff run); make recovery (doc/records.rst). Before fast settle: 1912 s at tt, and not recovered after 3e6 s at ss_cold.
   * - 4
     - ngspice's default gmin of 1e-12 S exceeds a stack's 1e-15 S at ss_cold and sets the servo's operating point.
     - serious
     - Every simulation runs with gmin 1e-18 S. Each pair's well is tied to its midpoint.
     - gmin in signoff/bodia.toml. make gmin (doc/records.rst): at ff_hot the servo corner and every out_dc sample moved by under 0.4 percent. At ss_cold no settled state can be simulated at either gmin.
   * - 5
     - At ff_hot a pfet_01v8 junction leaks thousands of times the channel's zero-bias current, so leakage would set the corner and the output offset.
     - serious
     - Stacks of pfet_01v8_lvt pairs with junctions at zero bias, leakage times stack resistance in the output DC budget.
     - highpass_1000 and out_dc at ff_hot (signoff run).
   * - 6
     - A1 and A2 with 1200 um2 input devices and short NMOS sinks give 3.9 uVrms together before electrodes or 70 C.
     - serious
     - Input devices of at least 2000 um2, long degenerated NMOS sinks, noise budgeted device by device at 70 C.
     - noise_in at every corner (signoff run). The op-amp's device-by-device noise list belongs to corner closure.
   * - 7
     - The servo's pseudo-resistor noise was missing from the budget.
     - moderate
     - Unattenuated sense through a long stack, MIM of at least 10 pF each, 0.3 uVrms for the servo in the budget. Junction noise is absent in ngspice.
     - noise_in at ff_hot (signoff run).
   * - 8
     - Units of 870 um2 and op-amps of 90 dB CMRR give 70.0 dB at 3 sigma.
     - moderate
     - Units of at least 1600 um2 and op-amps of at least 100 dB CMRR at 60 Hz.
     - cmrr_60hz with twenty samples at every corner, by .ac at each sample's settled state (signoff run).
   * - 9
     - A half-cell source in both electrode models makes the offset common mode, so out_dc and main_tone test no offset.
     - moderate
     - The offset sits in the inp electrode only, of either sign. The dc bench prints ref as well.
     - out_dc, with ref_pos_v, ref_neg_v and ref_shift_v printed by the dc bench.
   * - 10
     - The gain string returns signal current to vref, so a 100 ohm source and a 1 Mohm string err by 1 percent, and five copies on one source by 3.3 percent.
     - serious
     - vref through 10 ohm, a string of at least 2 Mohm, a vref source and body network for every copy.
     - gain_10 to gain_1000 (signoff run).
   * - 11
     - A tone started at t = 0 at ff_hot leaves a tail that reads 0.6 percent low over the first cycles.
     - moderate
     - Transients run 1.2 s and read the last three cycles.
     - main_tone at ff_hot (signoff run).
   * - 12
     - At setting 10 the gain stage is a follower, and a 1 Vpp output needs 1.25 V at a PMOS input, out of range at 1.71 V. No row covers it.
     - moderate
     - The datasheet states the output range at each setting from a recorded run (section Recovery and output range).
     - range_10 at every corner (signoff run); make range at ss_cold (doc/records.rst): the output follows from 0 V to about 1.51 V at every setting, and from 0.39 to 1.50 V at setting 10.
   * - 13
     - ngspice finds no operating point of the whole chain at tt and ss_cold, so the small-signal benches gave no figure there, and a 1e5 s pseudo-transient at ss_cold is still far from the servo's settled state.
     - serious
     - Every bench that needs the servo's state carries one block typed out by benches/settle.py: a held search, a 5000 s release transient whose window means must be stationary, and an inductive hold of the end state with the servo op-amp's hold current nulled (doc/failures.rst). At ss_cold the release does not settle and Newton fails even held, so each settled bench stops there at its first held op and the small-signal rows stay pending with a 'tool:' reason. In-band stand-ins with the servo pinned at its held state run at every corner under their own names, and bound_out_dc stands in for out_dc.
     - Every small-signal row at tt and ff_hot, and the pinned_* rows and bound_out_dc at every corner (signoff run). The settling checks in each bench print an error and no figure when they fail.
   * - 14
     - The kit's card gives 3.55 percent um / sqrt(W L) of resistor mismatch, twice what case 8 used, so 1604 um2 units give 70.2 dB of CMRR at 3 sigma from the resistors alone.
     - serious
     - ina_rnet units of 6016 um2 (w 11.1 um, l 542 um) at the same 15.9 kohm, dummies and order kept. The drawn INA (layout/ina_rnet.py) reaches every unit's terminals in metal with equal contacts, and the chain's benches simulate it as Magic extracts it, with its wiring capacitance.
     - cmrr_60hz, twenty samples at tt and ff_hot with the INA extracted (signoff run); pinned_cmrr_60hz stands in at ss_cold (82.3 dB worst of twenty with the INA extracted in the CI-form run of commit c87396b, 74.5 dB on the schematic, doc/records.rst). Netgen compares every unit's size in LVS (signoff run of signoff/ina.toml).
   * - 15
     - out_dc was ten times the servo inputs' difference with ref held, which left out the servo op-amp's own offset.
     - moderate
     - The dc bench reads out minus vref at each sample's settled state, at both offset signs, so the servo op-amp's offset and both stacks' leakage are in it. At ss_cold, where no settled state can be simulated, the dc_bound bench adds the same two errors up part by part from devices between held nodes (doc/failures.rst).
     - out_dc at tt and ff_hot, and bound_out_dc at every corner, twenty samples each (signoff run).
   * - 16
     - Only the dc bench ran the negative electrode offset, which puts ref at 1.05 V and A3's + input at its highest.
     - moderate
     - The tran and thd benches run both signs and give the worse one as the figure.
     - main_tone and thd at every corner (signoff run), with tone_gain_pos, tone_gain_neg, thd_pos_db and thd_neg_db printed.
   * - 17
     - The CMRR transients read a drifting servo, read its release kick as signal, and left samples with no figure out of the worst.
     - moderate
     - CMRR by .ac at 60 Hz at each sample's settled state, with the INA extracted. A sample that gives no figure fails the row.
     - cmrr_60hz at tt and ff_hot (signoff run); pinned_cmrr_60hz at ss_cold.
   * - 18
     - An upward gain change moves the output by twice the low-pass op-amp's offset times the gain ratio less one, 0.28 V at 3 sigma from setting 10 to 1000, for the servo's recovery time.
     - moderate
     - Fast settle after every fast gain-pin edge (case 25). The step before it was set by the servo op-amp's offset times 1000, not by the low-pass op-amp's (doc/records.rst, section Gain-code step).
     - settle_code_ms at every corner (signoff run); make codestep at tt over twenty samples (doc/records.rst): at most 0.155 V, and no sample left the 0.25 V band. Before fast settle: 0.12 to 0.81 V, a rail in 12 samples.
   * - 19
     - The stability bench simulates a hand copy of the INA, which would go on simulating the schematic once the INA is drawn.
     - minor
     - Every bench instantiates cells by name, so the chain's benches reach the extracted INA. The stability bench reads A3's margin and A1 and A2's differential-mode margin from the INA's closed-loop response at its ports (loop gain h / (1 - h)), and keeps a Tian probe only in the servo loop, at the top level. The gain stage's, the low-pass's and the servo op-amp's loops are read from their op-amps' inputs and outputs, which are ports or named nets of the drawn and extracted blocks: two ac runs with a current into the + input and into the output give the feedback factor and the input coupling, and the loop gain follows with no assumed order. The network's own path from the - input to the output counts as op-amp gain, which reads at most 3.6 degrees above Tian's method on the same state (gain stage at setting 10, ff_hot) and never below it. A1 and A2's common-mode loop is not visible at the ports; the last Tian figures for it were 71.9 and 70.2 degrees at tt on the schematic.
     - stability at tt and ff_hot (signoff run), 65.4 and 64.4 degrees least (A3) with the INA, the gain stage and the low-pass extracted in the CI-form run of commit 3597e53; the bench holds no copy of a cell, which a test in tests/test_benches.py checks. The comparison with Tian's method on the hand copies, loop by loop at tt and ff_hot, is in doc/records.rst (section Op-amp loops read at the ports).
   * - 20
     - The n-well of every pseudo-resistor pair sits about 0.75 V above the substrate, a reverse-biased junction that the kit's four-terminal PFET model leaves out. At ff_hot a stack of 2 Tohm would drop about 1 V for 1 pA of total leakage, and the well capacitance loads the first pairs at 10 Hz.
     - serious
     - Every well in servo_net carries the kit's nwell-to-substrate junction with its drawn area (42 um2) and perimeter (48 um). At ff_hot it leaks 124 fA and adds 25.5 fF per well. Because a lvt pair measures only 3.85 Gohm at ff_hot, the stacks are 16 pairs behind a 1/10 sense divider, so the leakage drop is 61 mV on each stack and cancels between the two to within the channel mismatch.
     - Block runs of servo_net at tt and ff_hot with gmin 1e-18 and 1e-19 S. The thd and out_dc rows include the junctions; out_dc at ss_cold is listed in signoff/pending, and bound_out_dc, built from the same junctions, stands in there.
   * - 21
     - The gain stage's 4 pF input gate on the string tap puts a pole near the loop's crossover at setting 50, where the tap sees about 320 kohm, and a stability run at setting 1000 alone would not show it.
     - serious
     - A 1.5 pF MIM from the stage output to its inverting input gives phase lead. Block runs of the gain stage alone gave at least 58 degrees at every setting and corner (least at setting 10, ss_cold). The stability bench breaks the gain stage's loop at all five settings, besides every other op-amp loop and the servo loop.
     - stability at every corner (signoff run), listed in signoff/pending at ss_cold where no settled servo state is simulated.
   * - 22
     - The fold sinks of every op-amp, degenerated by 0.25 V, run out of drain voltage at ss_cold (Vds 50 mV against a Vdsat of 93 mV in A1), so the NMOS cascodes' flicker noise reaches the output. The pinned noise at ss_cold was 3.81 uVrms against 1.35 at tt (`signoff sim` of the pinned bench before the fix), with the cascodes of A1 and A2 the largest contributors.
     - serious
     - The degeneration drop is 0.15 V (60 kohm at 2.5 uA, and 150 kohm for the 1 uA reference and pbias sinks so that the mirrors keep their ratios), which leaves every sink 60 mV above Vdsat at ss_cold in a scratch run of the held state.
     - pinned_noise_in at ss_cold and noise_in at tt and ff_hot (signoff run).
   * - 23
     - The model's agreement with the transistors at setting 1000 needs a chain figure at every corner, but at ss_cold no settled servo state can be simulated, so an ac figure of the chain exists only at tt and ff_hot.
     - moderate
     - The model bench compares the 10 Hz gain the way main_tone measures it: a transient of the whole chain from its held servo state, read over the last three cycles of 1.2 s, with the model run through the same fixture and the same measurement. That figure exists at every corner.
     - model_agreement at every corner (signoff run), with chain_gain and model_gain printed.
   * - 24
     - A model that clips only its output at the low-pass op-amp's own swing (about 1.8 V at tt) lets the output reach 1.8 V, where the chain stops at 1.5 V because the inverting low-pass turns the gain stage's 0 V floor into 2 VREF.
     - minor
     - Each stage of the model clips at the swing of its own block run (INA, gain stage, low-pass), and the servo senses a copy of the low-pass ahead of the clipping so that the model's operating point stays solvable (doc/failures.rst).
     - The model bench prints ina_low_v to out_high_v at every corner (signoff run). The recorded output-range run (1.51 V at ss_cold) is the chain's figure.
   * - 25
     - Power-up leaves the output at a rail for 1912 s at tt and for more than 35 days at ss_cold, a gain change from setting 10 to 1000 rails it in 12 of 20 samples at tt, and an electrode pop would do the same. No row named recovery, so CI was green on an IP a headset can't use.
     - serious
     - Fast settle: an fs pin and settle_ctl's one-shot (power-on, supply dip, a fast gain-pin edge) switch the servo to sense ina_out for 10.6 to 20.4 ms. Rows of the project's own hold power-up, gain change and pop to 50 ms at every corner.
     - settle_powerup_ms, settle_code_ms, settle_pop_ms at every corner and fs_pulse_powerup, fs_pulse_code (signoff run); make recovery at tt, ss_cold, sf and fs, make codestep over twenty samples at tt, make anystate (doc/records.rst).
   * - 26
     - The chain's benches took the extracted INA by signoff's netlist key, so signoff printed every chain row as met on the schematic while the README called them extracted.
     - moderate
     - ina has its layout and the merged netlist under signoff's extracted key in signoff/bodia.toml, which signoff checks against the schematic. The README's labels follow signoff's.
     - The labels in the sign-off run's table (README, section Results).
   * - 27
     - A clean-clone CI run of commit 854b301 took 32.9 minutes on 8 cores and 216 CPU-minutes, over both bounds.
     - moderate
     - The tone benches and the pinned stand-ins start from the chain's own fast settle in place of the held search, which removed the held search's twenty operating points per run, each falling back on ngspice's transient at ss_cold. The pinned decks also hold the stacks' inner nodes at the operating point, so that Newton solves their held state at ss_cold without the fallback. Every corner and sample is kept. With the gain stage and low-pass extracted (33.5 minutes and 205.6 CPU-minutes for commit ab3a411), the held starts hold the stacks' inner nodes in the same way, the release is 2500 s from 50 C up, the gain stage's faults are caught by the pinned gain, and the configurations run at once.
     - The CI run's time and CPU time (README, section Results).
   * - 28
     - Sensing ina_out in fast settle with the servo's non-inverting integrator is positive feedback, because the normal loop is negative only through the inverting low-pass: 1 mV of error grows to 0.5 V in 1.3 ms.
     - serious
     - In fast settle ina_out goes to the m side and vref to the p side, so the integrator inverts. A planted fault with the sense on the p side rails the output at power-up.
     - fs_margin by Tian's method at every corner in the fs_loop bench (88.5, 89.2 and 87.8 degrees at tt, ss_cold and ff_hot in `signoff sim` runs) and the fault on settle_powerup_ms (signoff run); make anystate from p and m at either rail.
   * - 29
     - A PMOS switch with its well at vdd reverse-biases its junctions on p and m by about 1 V. Generation current falls only about 130 times from 70 C to 0 C while a stack's current falls to 17 aA, so 16 aA of difference between the sides would put 0.48 V on the output at ss_cold. The lvt card has no GIDL, so no bench would show it.
     - serious
     - Each side is a T whose inner device on p or m is an lvt PMOS in its own well at vref, with the middle node held at vref while open and the outer device a transmission gate in a well at vdd. The inner gates open to about vref + 0.37 V, where the regular card's GIDL formula gives under 1e-23 A, against 4.7e-13 A with the gate at vdd. The switch leakage and the GIDL bound are in the out_dc stand-in.
     - make leakage at tt, ss_cold and ff_hot (doc/records.rst: 1.37 aA per side against 18.2 aA in a stack at ss_cold); bound_out_dc at ss_cold and out_dc at tt and ff_hot with the switches in (signoff run).
   * - 30
     - With ina_out sensed alone, the output starts at G2 (Vos_servo + Vos_pga) + 2 Vos_lpf after fast settle, which the slow loop takes hours to remove at ss_cold. The reviewer took 1 mV at 1 sigma (0.42 V at 3 sigma); the servo op-amp's measured offset gives about 48 mV at 1 sigma at setting 1000.
     - moderate
     - The residual is held to 0.25 V over twenty samples at ss_cold. The first phase alone meets it, so the second phase (pga_out divided by ten) is not built. The op-amp's offset in the servo's configuration is 0.45 mV at 1 sigma at tt, which also explains the 0.81 V of the earlier code-step run (doc/records.rst).
     - settle_residual_v, twenty samples at ss_cold (signoff run; 0.146 V worst in a `signoff sim` run of commit b533de7).
   * - 31
     - On a fresh clone `make sim`, the README's main command, stopped at once on a missing build/extracted/ina_merged.spice, because it did not build the extraction that signoff/bodia.toml names.
     - moderate
     - `make sim` builds the layout and its extraction first.
     - `make sim` on a fresh clone (README, section Tools and running, with its run time).
   * - 32
     - The recorded output range stopped at 0.90 V at setting 10 at ss_cold with +30 mV of offset, and a range of 0.25 to 1.25 V can't be met at setting 10 at ss_cold, where the follower's PMOS input pair tops out near 1.1 to 1.15 V at 1.71 V.
     - moderate
     - No stage stopped at 0.90 V: the range was fitted around the median of an output clipped for 40 percent of each cycle (doc/failures.rst). The range is fitted around vref and ends at the output's first outward departure from the tone. The row range_10 holds the least excursion from vref at setting 10, either direction and either sign, to 0.35 V at every corner, and the datasheet states the follower's input limit.
     - range_10 at every corner (signoff run); make range at ss_cold (doc/records.rst); the range tests in tests/test_measure.py.
   * - 33
     - The op-amp's top mirror ran 9.9 mV short of saturation at ss_cold, and raising the PTAT pcas bias would take margin from the cascodes under the output stage's gate at ff_hot.
     - moderate
     - The mirror's degeneration is 130 kohm (65 mV) in place of 200 kohm, which leaves it 41 mV above saturation at ss_cold with the cascodes' margins at ff_hot unchanged. The op-amp is redrawn with it, in the INA and in every drawn block.
     - `signoff sim runs/records.toml opamp_sweeps` at ss_cold, tt and ff_hot (doc/records.rst); the INA's LVS and DRC (signoff run of signoff/ina.toml).
   * - 34
     - Only the INA was drawn, so the gain stage's, the low-pass's and the decoder's figures carried estimated wire loads and said nothing of their drawn matching and parasitics, and a stability bench with probed copies of their schematics would have gone on simulating the schematics once they were drawn.
     - moderate
     - The gain stage (op-amp, string with a dummy at each end, tap switches in one row above their taps, lead capacitor, static CMOS decoder) and the low-pass (op-amp, resistor units of one size, 90 MIM units in one common-centroid array over the resistors) are drawn by klayout.db scripts, checked by Magic and netgen, and simulated extracted by every chain bench. The stability bench reads their loops at their ports and named nets and holds no copy of a cell.
     - signoff run of signoff/pga.toml and signoff/lpf.toml (DRC, LVS, pex, the block rows and the planted layout faults); every chain row on the extracted blocks (signoff run of signoff/bodia.toml).
   * - 35
     - A low-pass pole held to 150 Hz within 10 percent can't be met: the kit's resistor and MIM corners move the RC product by about 20 percent either way, a ratio of 1.51 between ss_cold and ff_hot against the window's 1.22.
     - moderate
     - Not fixed: it needs a trim, which the specification's ports do not provide. The row lpf_pole stays pending with its figures, and the specification's passband and stopband rows, which allow about 118 to 200 Hz, hold at every corner.
     - lpf_pole and lpf_stopband at every corner (signoff run of signoff/lpf.toml); passband and stopband of the chain (signoff run).
   * - 36
     - A g0 edge falling over 100 us starts no fast-settle pulse (tt, ss_cold). At ss_cold out_dc drifts out of band within hours.
     - serious
     - None; documents corrected, out_dc pending.
     - Scratch runs (Design failures, Fast settle, Output DC at ss_cold).

Design failures
===============

Each note gives what failed, its cause and the fix or the state it was left in. A figure from the sign-off command names the commit of its run. A block run is a scratch ngspice deck of that block alone at the named corner, run while the block was designed and not kept in the project.

Operating point of the whole chain
----------------------------------

The DC operating point of the whole chain does not converge in ngspice at tt and ss_cold. Newton iteration, gmin stepping and source stepping all fail, and ngspice then falls back on a short pseudo-transient whose end state it reports as the operating point. The servo settles in minutes at tt and in days at ss_cold, so that state is far from equilibrium and its figures are invalid (out_dev_v of 0.5 to 0.7 V in the first runs of the dc bench at tt, before commit a392f06).

Scratch decks at tt narrowed the cause. servo_net alone, with sense and vref held and p and m open, converges at once (p at 0.7244 V, 26 mV of well-leakage drop). The op-amp with each input fed through 1e13 ohm converges too. The servo block (op-amp and servo_net) with its output held fails, and so does the whole chain with ref held and p and m free, while the chain with ref, p and m all held converges. No option rescued the servo block: itl1 2000, pivtol 1e-30, pivrel 1e-10, abstol down to 1e-20, vntol 1e-9, reltol 1e-6, KLU, gear, rshunt 1e18, gmin from 1e-17 to 1e-14 S, and nodesets at the right p and m were each tried. So Newton stalls where a stack's open end meets the op-amp's input gate, and p and m must be held for a DC solution.

At ss_cold the block-by-block study was not repeated in this project's own decks. Known Traps of the Tools Here (section "The servo's operating point") records it: each block with the bias converges alone there, and so does the chain with ref held and no servo, while servo_net alone with every port held fails Newton for gmin below 1e-14 S, so the stall lies in the stacks, at ngspice's numerical floor. What this project did run at ss_cold agrees with that: the dc_bound bench solves every stack device and well diode of servo_net at ss_cold once every node of the network is held by a source, and the settled benches fail Newton on the held state of the whole chain there.

Three pseudo-transient routes were tried at tt and setting 1000 and recorded here.

1. optran from a dead circuit, 3000 s in 0.1 s steps: the output ended at the 0 V rail with p and m at 0.652 V. The servo op-amp's input devices carry about 11 pF of gate capacitance each, so its tail kicks p and m by several hundred millivolts at power-up, and the stacks take hundreds of seconds to drain it.
2. The same for 300 s with .ic on p, m and ref: the output ended at the 1.5 V rail with p and m at 1.22 V, for the same reason.
3. optran from .ic on all 476 nodes of the held operating point: again at the rail, although a uic transient from the same state stays put for 2 s. The internal body nodes of the BSIM4 devices take no .ic, and their microsecond glitch at the start is not resolved by optran's fixed step.

What works is a transient from the held state. Every bench that needs the servo's state carries one shared block, typed out by benches/settle.py. ref, p and m are held by 100 S conductances (p and m at vref minus 30 mV), and ref is searched (secant steps once the output is off the rails) until the output sits within 1 mV of vref. m is then moved by secant steps until the servo op-amp's output carries under 20 nA of hold current (at most five steps), so that releasing the holds does not kick ref. The holds are released at the first time step of a transient of 5000 s with no signal, ten stack time constants at tt (20000 s in the code-step run, which settles at setting 10, where the servo's time constant is near 5000 s). The state is accepted as stationary when the means of out and ref over the last two 1000 s windows agree within 1 mV, and those of p and m within 0.1 mV. The servo's capacitors sum the transient's current errors, because ngspice's current tolerance is far above the stacks' femtoampere currents, so ref wanders by microvolts and the output by a fraction of a millivolt. With steps of up to 10 s the window means wandered by up to 1.16 mV (dc bench, mismatch sample 20 at tt, in the CI-form run of commit 3dff50b), and a first limit of 0.5 mV failed on sample 20 of the cmrr bench as well. With steps of up to 2 s they move by at most 0.42 mV over the forty settling runs of the dc and cmrr benches at tt. A tighter abstol (1e-15 A) stops the transient's own operating point at a well diode. The 1 mV limit over 1000 s is ten times tighter in rate than 1 mV over 100 s. Finally ref, p and m are held at those means through 1e24 H inductors, and m is moved by up to five secant steps until the servo op-amp's output carries under 20 nA of hold current, so that its inputs balance as in the free circuit; more than 0.5 uA is an error. This operating point converges by gmin stepping, and it must lie within 2 mV of the transient's mean output. The inductors are open at every frequency analysed (6e18 ohm at 1 uHz against 6e12 ohm for a stack at tt) and carry no noise. Any check that fails prints an error and no figure.

Where no settled state can be simulated, the pinned bench stands in under its own rows (pinned_gain_10 to pinned_noise_in): the in-band gains, response and noise with ref, p and m still held by their conductances, so that the servo's corner and noise are left out. At tt and ff_hot both are measured, and they differ most at setting 1000, where the servo still acts at 10 Hz (999.5 pinned against 992.6 settled at tt, 999.1 against 1013.9 at ff_hot, single-bench `signoff sim` runs of commit 14978ac).

The settling transient was once given a print step of 100 us in place of 1 us, in an attempt to let its own operating point converge at the sf crossing. It did not help there, and in the CI-form run of commit 8d21c40 the stability bench at tt then ran for over 20 minutes, most of it in the settling transient at setting 500, so the run was stopped and the step put back to 1 us.

At ff_hot the ac figures from this state (gain_g1000 1013.9, highpass_1000 0.7267 Hz, passband 0.405 dB, stopband 16.96 dB, `signoff sim` of the ac bench at ff_hot on the working tree of commit 043d7e6) equal those of ngspice's own converged operating point in the CI run of commit 35b0bb6. At ss_cold the release does not settle: after 5000 s the output means still move by 21.8 mV between windows and p and m by 2.1 mV (`signoff sim` of the noise and ac benches at ss_cold, same tree), because a stack there is near 3e15 ohm and the servo's time constant near 1e5 s. Newton fails at ss_cold even with ref, p and m held, so the inductive hold cannot be used there either. The small-signal rows at ss_cold stay in signoff/pending with a reason that starts with 'tool:'.

The tone benches (tran, tran_settings, thd) use the held search alone and start their 1.2 s transients from the held state, since the servo moves far less than the tone in that time at every corner. At ss_cold the held operating point needs a 10 ms pseudo-transient with the holds in place, which lets the bias start (it takes 44 us there, startup row of the CI run of commit 35b0bb6).

Earlier forms of these benches, replaced by the above: the small-signal benches took ngspice's operating point and refused it unless the servo balanced and nothing moved for 200 us, which left them without a figure at tt and ss_cold. The CMRR came from two transients of each sample, in which the servo op-amp's offset kicked ref on release (a CMRR of 37.9 dB at tt in the CI run of commit 99e0eb6 came from such runs). The dc bench freed p and m with ref held and read ten times their difference, which left out the servo op-amp's own offset.

Run time of the settled benches at ss_cold
------------------------------------------

With the fingers merged, the CI-form run of commit d39e7ef still took over 40 minutes on 8 cores and about 224 CPU-minutes in its benches, above the 30 minutes and 200 CPU-minutes that CI allows. 85 of those CPU-minutes went to the cmrr and dc benches at ss_cold, where every one of the forty samples ran the held search (each op there failing Newton, gmin and source stepping before ngspice's 10 ms transient fallback) and the 5000 s release, only to stop with the servo not settled. No run at tt or ff_hot in that CI run needed the fallback. Since the settled end state is held through the inductors by Newton's method alone, a bench can give no settled figure where Newton fails on the held state. Every settling block now begins with one held op with no transient fallback, and where Newton fails there the bench reports the error and stops, which at ss_cold takes 4 s in place of about 2 minutes (`signoff sim signoff/bodia.toml noise --corner ss_cold` on the working tree of commit d39e7ef with the probe added). At tt the noise bench with the probe gave 1.35979 uVrms (same tree); no run of the merged netlist without the probe was kept to compare it with. The held-only blocks of the tone benches and the pinned stand-ins keep the fallback, which they need at ss_cold.

Output DC at ss_cold
--------------------

With no settled servo state at ss_cold, out_dc has no settled figure there. The dc_bound bench stands in under its own row, bound_out_dc, for the end state. At the settled state no current flows in the servo's capacitors, so out - vref is ten times the sum of the servo op-amp's input offset and the difference of the two stacks' leakage drops. The bench measures the parts where Newton does converge: the op-amp's offset as a follower with its output at either sign's ref and the INA's ref input as its load, and every stack device and well diode inside servo_net with every node of the network held, sweeping the odd and the even pairs in turn so that each outer node's ammeter reads one device. The post script then solves each stack from its open end.

The first form ran at the benches' gmin of 1e-18 S, which the diode model puts across each well junction: at ss_cold that is 0.0007 fA against 0.0022 fA of junction current, and with gmin tenfold lower the worst figure fell from 31.1 to 24.0 mV. Since every node is held, the deck now lowers gmin a thousandfold for itself, and the worst figure at ss_cold is then 23.55 mV at 1e-18 S and 23.55 mV at 1e-19 S.

On the nominal devices the drops are 23.75 mV per stack at tt, 45.35 mV at ss_cold and 61.08 mV at ff_hot, against 25.0 mV at tt in the settled state of the stability bench (p 0.72501 V against tap 0.75002 V) and the 61 mV expected at ff_hot. Over twenty mismatch samples the worst stand-in figures are 14.8 mV at tt, 23.6 mV at ss_cold and 21.8 mV at ff_hot, where out_dc itself gave 24 mV and 33 mV on the schematic INA in the CI-form run of commit 2374e7a, and 13.9 mV and 24.9 mV with the INA extracted in that of commit c87396b. The stand-in's worst cases differ from the settled ones by up to a factor of 1.6 either way, as two sets of twenty draws of different netlists may. In these samples the sense stack's drops spread twice as widely as the reference stack's (1.38 against 0.63 mV at ss_cold). The draws are the same at every corner, and the cause was not looked into. Runs: `signoff sim signoff/bodia.toml dc_bound` at each corner with `--samples 0` and with the row's twenty samples, and at ss_cold with `-D gmin=1e-19`, on the schematic, on the working tree of commit f66edc7.

That end state is not reached at ss_cold, and out_dc fails there. Transient runs of the whole chain were made from a 1 ms supply ramp from 0 V, every block schematic, at ss_cold with gmin 1e-18 S as in the benches, setting 1000 (g2 high through 10 kohm), the channel's electrode, body and bias-electrode models with 30 mV of offset at either sign, VREF 0.75 V through 10 ohm and 1 uA of bias current present from t = 0, 10 pF on out, fs open, and three mismatch samples. Fast settle brought the output within about 0.12 V of vref, and it then drifted in normal operation. One sample at +30 mV was 0.36 V from vref at 10000 s and 0.55 V at 20000 s. Another was 0.60 V away at 30000 s at -30 mV, while at +30 mV it stayed within 0.12 V; with VREF and the bias current ramped with the supply, that sample sat at the 1.5 V rail from 30000 s at either sign. Halving the time step moved a 20000 s figure by 1 mV, and other time-step limits moved the paths by a few tens of millivolts, far less than the drift. Cause: through the whole run the servo's p and m fell steadily, by about 40 mV after 20000 s, toward the stacks' leakage drop of about 45 mV at ss_cold (above). While they fall, the mismatch between the two sides moves ref, and at ss_cold the loop's time constant at setting 1000 is hours, so the output leaves the band long before the by-parts end state is reached. The settled benches' 5000 s releases at ss_cold, which left p and m creeping 2 mV per 1000 s, stop inside this drift. The README and the datasheet had shown a dash for out_dc at ss_cold, with a pending reason that named only the missing settled state, and had said that the normal loop removes the residue of fast settle; that holds at tt and ff_hot. They now say that out_dc fails at ss_cold, and out_dc stays pending there as a failed row. No circuit was changed. The runs were scratch ngspice decks, not kept in the project; this note gives their figures and they were not run again for it.

Release kick at ss_cold
-----------------------

With the ina_rnet units enlarged to 6016 um2, main_tone at ss_cold gave no figure in the CI-form run of commit 2ffa4d0: at the negative offset the output ran to the 0 V rail within 10 ms of the release of the held state. The held state had p and m at the same voltage, so the servo op-amp's output was held against its own offset, and on release the op-amp moved ref until its inputs balanced. The gain stage multiplied that step by 100. The held search now also moves m until the op-amp's output carries almost no hold current, which brought main_tone at ss_cold back to 992.07 and 992.02 for the two signs (`signoff sim` of the tran bench at ss_cold on commit 2374e7a). At ss_cold the secant steps leave up to 4.4 uA of hold current after five steps, which no longer moves the output out of range. The secant is not robust yet: in the CI-form run of commit 2374e7a it left 90 uA of hold current in mismatch sample 5 of the dc bench at tt, the release kicked ref, and the output means then moved 1.23 mV, so that sample gives no out_dc figure. A bracketed search on m, as on ref, is the next step.

The secant on m stalled because ngspice's `$&` prints six digits, which rounds m to 0.1 uV against a slope near 3 uA per uV at tt, so even a bracketed search ended 0.3 uA short in mismatch sample 5 at tt. A second slip dropped the fraction of m in a `set` from another variable. m is now passed as whole microvolts plus a fraction, with the bracket ends quoted, and found by steps of growing size in the direction the current points (200 uV first, doubling, at most eight) followed by false-position (Illinois) steps, 30 steps in all. The held state then carried under 20 nA in each of the six samples of the dc bench at tt that were run, and sample 5 gave out_dev_v 0.01357 V (`signoff sim signoff/bodia.toml dc --corner tt --samples 6` on the working tree of commit 774f069, schematic). At ss_cold main_tone was 992.07 and 992.02 with under 8 nA of hold current (tran bench, same tree).

Fold sinks at ss_cold
---------------------

The pinned noise bench gave 3.81 uVrms at ss_cold against 1.35 at tt (`signoff sim` of the pinned bench before commit 14978ac). Its noise list put the NMOS cascodes of A1 and A2 first, by flicker noise. The fold sinks, degenerated by 0.25 V, had run out of drain voltage at ss_cold (Vds 50 mV against a Vdsat of 93 mV in A1), so the cascodes' sources no longer saw a high impedance. The fold node follows the PTAT ncas bias and can't simply rise, because at ff_hot the second cascode already has only 30 to 100 mV above Vdsat under the output stage's gate. The degeneration is now 0.15 V (60 kohm at 2.5 uA, with the reference and pbias sinks at 150 kohm so that the mirrors keep their ratios), which leaves every sink 60 mV above Vdsat at ss_cold. The pinned noise at ss_cold is 1.46 uVrms, and at tt the settled noise moved from 1.35 to 1.37 uVrms. The top mirror loads sat at their Vdsat at ss_cold (section Op-amp top mirror at ss_cold).

Op-amp top mirror at ss_cold
----------------------------

The top mirror's loads (xmload1, xmload2) ran 9.9 mV short of saturation at ss_cold, with 57 mV across them (op-amp common-mode sweep at ss_cold, Recorded runs). Their source sits under a 200 kohm degeneration that drops 0.1 V at tt and more with the resistors high, while their drain is held by the PTAT pcas bias, which falls in the cold. With the mirror in triode the PMOS cascode xmpcas2 carried 6.9 percent of A1's noise power at ss_cold. Raising pcas would have taken the margin from the cascodes under the output stage's gate at ff_hot, where xmpcas2 keeps 0.19 V and the NMOS cascodes 77 mV. The degeneration is now 130 kohm (65 mV at 0.5 uA), which leaves the loads 41 mV above saturation at ss_cold and 79 mV at tt, with both cascodes' margins at ff_hot unchanged. A1's noise moved from 1.185 to 1.083 uVrms at ss_cold, from 1.102 to 1.112 at tt and from 1.192 to 1.206 at ff_hot, and the follower now tracks to 1.15 V at ss_cold against 1.105 V (`signoff sim runs/records.toml opamp_sweeps --corner ss_cold,ff_hot,tt`, before and after the change, schematic).

Output range at setting 10
--------------------------

The recorded output range at ss_cold gave 0.90 V as the high end at setting 10 with +30 mV of offset, and -0.010 V as the low end at every setting. Neither was a stage. The range script fitted the tone around the median of the output, which at setting 10 spends 40 percent of each cycle clipped at 0 V, so its fit window (median 0.59 V, plus or minus 0.25 V) took in the clipped side and the fitted sine left the output from 0.90 V upward. It also took the lowest and highest fitted level at which any sample lay within 10 mV, so the output meeting the fitted sine again at the 0 V rail gave the low end of -0.010 V. On the same waveform (the range deck of commit 8d21c40 at ss_cold, setting 10, +30 mV), the INA output and the follower track each other to the rail, and the output follows to 1.50 V. The range is now fitted around vref and ends at the first level, moving outward, where the output leaves the tone on its outward stroke. The return from a clip is left out: after the follower's output jumps to the rail and back, the low-pass's recovery keeps the output up to 11 mV off the tone for a few milliseconds, which, judged over the whole cycle, gave a low end of 0.48 V in place of 0.39 V at ss_cold (`signoff sim signoff/bodia.toml range --corner ss_cold --at range_only=10` on the tree of commit b755753 before the outward rule, INA extracted). That recovery is the chain's overload recovery, not its reach.

Servo corner with a plain stack
-------------------------------

The plan assumed about 125 Gohm for one lvt pair at ff_hot. A pair of L = 20 um, W = 0.42 um measures 3.85 Gohm there, so an unattenuated stack of 16 pairs with 20 pF gives a corner of 9.7 Hz at setting 1000, and reaching 2 Tohm would take hundreds of pairs whose well leakage then dominates. The sense is therefore divided by 10 ahead of the stack, and each integrating capacitor is 40.8 pF. The corner at ff_hot is 0.63 Hz in a block run of the servo and 0.727 Hz in the whole chain (CI run of commit 35b0bb6). The cost is ten times the servo's noise power and ten times any input-side DC error of the servo at the output.

Well leakage with the deep-nwell junction
-----------------------------------------

The combined model library has no nwell-to-substrate junction. Its deep-nwell junction leaks about 15 pA per well at ff_hot, more than a pair carries, and with it both stacks collapse towards 0 V even at tt. servo_net therefore carries the kit's ps2nw junction card as a local model at unit multipliers, with drawn area and perimeter on every well.

Gain stage margin at setting 50
-------------------------------

With a plain string the gain stage had 23 degrees of phase margin at setting 50 (gain 5) and 49 degrees at setting 100, because the tap resistance of about 320 kohm and the op-amp's input capacitance (about 6 pF, not the 4 pF assumed) put a pole near the loop's crossover. A 1.5 pF MIM from the stage output to its inverting input adds the lead that brings every setting to at least 58 degrees in block runs at all three corners.

Op-amp follower margin
----------------------

The first op-amp had 29 degrees of margin as a unity follower, so the gain stage at setting 10 and the low-pass could not reach 45 degrees. Larger Miller capacitors (about 3.3 pF a side) with 40 kohm zero resistors brought the follower with 10 pF to 52 degrees at ss_cold and 60 degrees at tt. Cascode compensation gave 80 degrees as a follower but almost no gain margin at gain 5 and was dropped.

Drawn INA
---------

The first op-amp drawing failed Magic's DRC on its contact arrays (licon and via cuts off the 5 nm grid, x.1b and licon.2), because each array was placed from the corner of its landing shape. Every cut array is now centred on its landing shape and snapped to the grid. The same drawing then failed LU.3, since the 25 um input-pair fingers left diffusion too far from a well tap, and n-tap strips were added beside the fingers.

With only ina drawn, signoff judged ina_gain on the schematic and said so ("bias, opamp has no layout yet; met on the schematic"), because the testbench's bias block and its load op-amp were schematic cells. Setting the row's cell to ina did not change this. The op-amp and the bias block are therefore drawn on their own as well (build/layout/opamp.gds and bias.gds, from the same pieces as the op-amps inside ina), so that the whole ina_ac testbench is extracted.

With ina taken from its extraction, the chain's cell list first left out ina_rnet, since the flat extracted netlist holds the resistors itself. Single-bench `signoff sim` runs worked, but in the CI-form run of commit 36ac107 every row at more than one corner whose bench holds the INA ended in an error ("the schematic of ina has no .subckt ina_rnet, which ina uses"), so only the rows at one corner and those without the INA gave figures. ina_rnet is now in the cell list; the benches still take the extracted ina, and ina_rnet's schematic is not included in them.

Magic writes every finger of a transistor as its own device, so the extracted INA held 225 transistors against 63 in the schematic (66 once merged, with the three shorted dummies), and the chain's benches ran about 2.4 times longer (a cmrr run at tt with nominal devices took 69 s of CPU against 28 s on the schematic). With mismatch it was worse: in sample 1 of the cmrr bench at tt every held operating point failed gmin and source stepping and fell back on ngspice's 10 ms transient, where the schematic converged by gmin stepping. The CI-form run of commit ead7463 had not finished the dc bench after 37 minutes on 8 cores and was stopped. The chain's benches now take the extraction with each transistor's parallel fingers merged back into one device of nf fingers and their summed width, areas and perimeters (layout/merge_fingers.py), which is how netgen compares them in LVS. All wiring capacitance, resistor segments and MIM units are kept. The merged netlist runs the same nominal cmrr in 28 s of CPU, and both mismatch samples tried at tt converged by gmin stepping. The merged device draws one mismatch sample where the fingers drew twenty, as the schematic does. The INA's own row in signoff/ina.toml is still simulated on Magic's netlist as written.

The planted layout fault was first meant to pass LVS and be caught by the gain alone, since a resistor's body is not compared. Netgen does compare res_high_po sizes within 1 percent, and reports the slip ("W=11.1 L=542 in the schematic and W=11.1 L=452 in the layout"), while a 1 percent error in Rg moves the gain by about 0.8 percent, well inside its 2 percent. The fault therefore has two entries on one patch, one caught by lvs and one by ina_gain (11.58 at every corner with the slip, in the run of signoff/ina.toml on the working tree of commit 774f069).

Drawn gain stage and low-pass
-----------------------------

The op-amp's redraw with the 130 kohm top-mirror degeneration made its cell's height a number off the 5 nm grid, and the INA, which stacks three op-amps with the gap between them computed to 1 nm, then failed KLayout's x.1b (four off-grid met2 vertices). The gap and the rows are now snapped to the grid.

The gain stage's lead capacitor was written `Xlead top fb` in the schematic, which with signoff's and Magic's top-plate-first order put the bottom plate on fb, against the cell's own comment. The drawing has the bottom plate on the string's top, and the schematic line is now `Xlead fb top`. The kit's MIM model is symmetric, so no schematic figure moved.

The faults that slip the gain string (one strip with both ends on tap_100, the gain-100 switch pair on tap_50) patched the schematic, which the chain's benches no longer simulate once the gain stage is extracted. As patches of the drawing alone they made `make extract` fail, because `signoff extract` writes no netlist for a layout that fails LVS, and signoff counts a failed build as a crash and not as a catch. Each now carries the same slip in the drawing script and in the schematic, and the drawing-only slip (one strip drawn 43 um long) is a fault of signoff/pga.toml, caught by LVS and by the gain row. A later edit of the string's script, which sized the chain's two halves from its length, changed the lines around the unit-open slip, so that patch no longer applied (`git apply --check`, tree of commit ab3a411); it was written again on the present script.

The extracted wiring on the gain stage's inverting input is 278 fF against the 20 fF estimated before, and the output's 193 fF against 50 fF, mostly in the op-amp's own inverting-input wiring, as in the INA (180 to 211 fF on f1, f2 and m).

The low-pass's pole row, 150 Hz within 10 percent, can't hold at ss_cold and ff_hot. The pole follows the product of res_high_po and MIM, which the kit's corners move by about 20 percent either way: 124.5, 151.9 and 190.1 Hz at ss_cold, tt and ff_hot on the schematic and 118.7, 144.1 and 179.2 Hz extracted (`signoff run signoff/lpf.toml`). The ratio of the extremes, 1.51, exceeds the window's 1.22, so no nominal value centres it, and the product needs a trim that the specification's ports don't provide. The passband and stopband rows of the specification, which allow roughly 118 to 200 Hz, hold at every corner. Magic's extraction also adds met4-to-met3 overlap capacitance inside every MIM unit (84.03 aF/um2, about 76 fF on a 1.7 pF unit, 4.5 percent), which with the MIM plate between the two metals looks counted twice, and lowers the extracted pole by most of its 5 percent.

The dc bench at tt with the extracted low-pass stopped in mismatch sample 20 with "servo inputs not settled after 5000 s" (p and m creeping 0.12 mV per 1000 s against the 0.1 mV allowed), where the same sample index had settled on the schematic (`signoff sim signoff/bodia.toml dc --corner tt`, tree of commit 4045640). Whether the extracted netlist's other device order gives that sample index other mismatch values was not checked.

In the dc bench at tt with the extracted low-pass and the schematic gain stage, sample 20 stopped instead on "servo not settled after 5000 s, out or ref means move by 0.0010496 V": ref still moved 10 uV and p and m 0.12 mV between the last two 1000 s windows, so the servo was still settling and not wandering. The same deck with the release run again at 10000 s gave 23 uV and 2.4 uV and an out_dev of 5.1 mV (scratch copy of that sample's deck, tree of commit 2fd898e). A release that fails either stationarity check is now run once more at twice its length, and the same checks judge the longer run; a sample that still moves fails as before.

With the gain stage extracted, the stability bench read the gain stage at setting 10 as 171.3 degrees at 97.6 MHz (`signoff sim signoff/bodia.toml stability --corner tt`, tree of commit 2fd898e). The port reading falls through 0 dB at 398 kHz, the loop's crossover, then climbs back to 2 dB between 16 and 89 MHz, where the network's own path from the inverting input to the output outweighs the op-amp, and the bench took the last fall. The op-amp loops now take the first fall; the servo loop, read by Tian's method, keeps the last.

Run time with the drawn blocks extracted
----------------------------------------

The CI-form run of commit ab3a411, the first with the gain stage and the low-pass extracted, took 33.5 minutes on 8 cores and 205.6 CPU-minutes (203.7 user, 1.8 system), over both bounds, against 18.8 minutes and 118.4 CPU-minutes for commit 70f24fc. Its settled benches took 1.4 to 1.8 times their earlier run time (dc 3710 s summed over its runs, cmrr 1860 s, stability 936 s, ac 821 s). Run alone, the nominal dc deck at tt took 92.9 s of CPU against 73.6 s on the tree of commit e805f4d, and one of its mismatch samples 75.5 s with the extracted gain stage and low-pass against 56.8 s with their schematics, each 5000 s release 25 s against 16.5 s at the same count of time points. The extraction draws every resistor as its drawn segments in series, each with the kit's two heads and their inner nodes: 240 segments for the low-pass's 30 units and 36 in each op-amp, where the schematic has one device for each. Dropping every parasitic capacitor under 1 fF (2181 of 2883, 2.8 percent of the capacitance) saved nothing (78 s). Merging the segments back into one device each would drop the heads that the drawing really has, 0.33 percent of a 2 Mohm unit (one 2033 um device at 2.0237 Mohm against eight of 254 um at 2.0304 Mohm at tt) and about 5 percent of the op-amp's short 130 kohm and 40 kohm resistors, so it was not done. A release that paused halfway (`stop when`) and resumed when the state still moved cost 8.4 Newton iterations a time point after the resume against 3.7 before it, and the nominal dc deck at tt took 116 s in place of 93 s, so that was dropped.

Three changes bring the run back within its bounds, with every corner and sample kept. From 50 C up the release is 2500 s, because at ff_hot the means moved by at most 1.2 uV (out and ref) and 0.1 uV (p and m) between the last 1000 s windows of the full release in every settled bench of that run; the stationarity checks judge the shorter release, and a release that fails them still runs again at twice its length. The held starts (tran, tran_settings, thd, supply, range, fs_loop and the model bench's chain deck) hold the stacks' inner nodes at the operating point, as the pinned decks do, so that Newton solves them at ss_cold without ngspice's transient fallback: the tran bench at ss_cold took 116 s in place of 236 s (under the run's load), and thd 114 s in place of 287 s, with main_tone 992.30 at ss_cold and 992.60 at tt (`signoff sim signoff/bodia.toml tran --corner ss_cold` and `--corner tt`, and thd at ss_cold, tree of commit 0df2daa). The gain stage's two faults in signoff/bodia.toml are caught by pinned_gain_1000, whose bench takes about a minute a corner, in place of main_settings_typ and main_tone, whose five-setting and three-corner transients took 338 s and 499 s.

Behavioural model
-----------------

The servo's block run (servo.sp of the model bench) fails Newton at ss_cold, as every run with a free stack does there. The bench then takes the servo's integrator by parts: one stack device between held nodes at zero bias and the integrating and lead capacitors on their own, from which tau_servo_s is the sense divider's ratio times 32 device resistances times one side's capacitance. At tt both routes were run and gave 4749 s and 4765 s for tau_servo_s, and 7.268e-5 and 7.263e-5 for servo_kp (`signoff sim` of the model bench at tt, working tree of commit 8af30fc with the bench added). The by-parts figure leaves out the well leakage and the stack's nonlinearity, so the model's corner at ss_cold (about 1.3e-5 Hz) is an estimate.

Without servo_kp, the lead capacitors' feed-through from the output to ref at 10 Hz, the model's gain at setting 1000 would be the product of its block gains, 999.7 at tt and 999.2 at ff_hot, which is 0.06 dB above the chain's 992.6 at tt and 0.13 dB below its 1013.8 at ff_hot, where the wells make the term negative (figures of the model bench in the CI-form run of commit 39baa57). With it the model agrees within 0.003 dB at every corner in that run.

The first model clipped only the low-pass output, at the op-amp's own swing of about 1.8 V at tt, while the chain's output stops near 1.5 V, where the gain stage's output reaches 0 V (Recorded runs, section Output range). Each stage's output is now clipped at its swing from a DC sweep of that block. With a clipped stage in the loop, Newton found no DC solution of the integrator: the clip has no slope, so gmin alone set the integrator's node, and ref went to -5.7e10 V in the deck of the model's test in tests/test_model.py before the fix. The servo now senses a copy of the low-pass that is fed ahead of every clipping, which keeps the operating point a linear problem. The model therefore does not reproduce recovery from a clipped output.

The INA's swing was first swept inside the INA's own block deck, with the gain stage and the low-pass at setting 1000 behind it, in 1 mV steps. Every point past a few millivolts rails both later stages, and the deck ran past the bench's own limit of 300 s at tt. The swing now has a deck of its own with the INA alone (its load is a gate, so it needs none at DC), in 10 mV steps over a range whose ends lie deep in both rails, and the gain stage and low-pass sweeps take coarser steps for the same reason. The whole model bench takes about 25 s at tt.

The first model bench fell back on the by-parts servo after any failure of the servo's block run, and its runs had time-outs in seconds. A slow machine, or a failed fit at tt, could then have switched the servo's figure silently to the by-parts route. The bench now takes the by-parts route only when ngspice reports that the servo's operating point could not be simulated, and no script of the project sets a time limit of its own (the sign-off command limits each run).

Fast settle
-----------

The first switches on the m and p sides were lvt PMOS devices in wells tied to vref, including the outer device on ina_out. With ina_out above vref that device's junction conducted into vref (0.15 nA at tt and 2.9 nA at ff_hot with ina_out at vref + 0.5 V, block runs), and in power-up runs the T's middle node sat at 1.34 to 1.56 V before fast settle took hold. The outer device of each T is now a transmission gate with its PMOS in a well at vdd. Only the inner device, which touches p or m, and the hold device that keeps the middle node at vref sit in wells at vref. Without the NMOS, the body-biased PMOS alone gave 2.75 Mohm at tt and 15 Mohm at ss_cold.

With their gates at vdd while open, the inner devices would see about 1.05 V from gate to drain. The kit's lvt PMOS card has no gate-induced drain leakage (agidl = 0), so no bench would show it. The regular pfet_01v8 card of the same bin (W 0.42 to 0.55, L 4 to 8) gives 4.7e-13 A at that field on the ss card by hand (agidl 1.224e-9, bgidl 0.835e9 V/m, egidl 0.1 V, three times toxe 12.69 nm, Weff 0.360 um), and 5.5e-13 A in ngspice's own evaluation of that card, against 17 aA in a stack at ss_cold. Both figures leave out the card's drain-body factor, which at 25 mV would make the leakage negligible, and the design does not rest on that empirical factor. The inner gates therefore open only to about vref + 0.37 V (1.125, 1.113 and 1.144 V at tt, ss_cold and ff_hot), from a weak follower on fsi_b clamped by an lvt PMOS, where the same formula gives under 1e-23 A. The clamp first returned the follower's current to vref, and its 0.5 nA made the dc_bound bench's sweep on vref non-monotonic, so it now sinks to vss.

The kit's transistors carry 50 ohm body resistors (rbodymod = 1). On the vref node, which now carries the switches' wells, they rounded the currents of the dc_bound and switch_leak benches to about 3e-17 A at 0.7 V levels, and the dc_bound post stopped at ss_cold with "a device's current does not rise with its bias over the sweep". Both benches now refer servo_net to a ground at its own level, so that its nodes sit near 0 V and currents resolve below 1e-20 A.

The first settle_ctl, a placeholder of two inverters, carried an fs pull-down of nfet_01v8 W 0.42 L 20, which falls in a model bin with a negative Pclm at ss, and ngspice stopped with a fatal model check. Together with a non-increasing time in the channel fixture's fs source, this made every transient from a dead circuit at ss_cold stop at its first time point ("timestep too small; initial timepoint"), while the original tree ran. The pull-down was moved to L 8 and the fixture's fs source given increasing times. The kit's combined models, which signoff includes, bin the 1.8 V devices only up to L 20.2 um ("could not find a valid modelname" at L 25), so the timer's nanoampere source in settle_ctl is 24 devices of L 20 in series.

The settle_ctl bench with the default trapezoidal integration and 50 us steps gave pulses of 10 ms after gain-pin edges against 15 ms after power-up. After a fast edge the Schmitt trigger's outputs rang 16 to 30 mV above vdd for milliseconds and its threshold fell from 1.13 to 0.72 V. The bench now integrates with gear, which agreed within 0.03 ms with a run at 5 us steps. The chain's fast bench reads pulses of 13.6 to 15.1 ms with trapezoidal integration and 200 us steps, within 0.3 ms of the block bench at each corner.

The settle_ctl bench drives the gain pins with 10 ns edges only. Transient runs, not kept in the project, of settle_ctl with the bias block and, on pbias and nbias, the six op-amps that load them in the top level, with the pins driven through 10 kohm, gear integration as in the bench and steps of at most 1 us, found that a g0 edge falling over 100 us started no pulse at tt and ss_cold. The same pin rising over 100 us pulsed at tt, ss_cold and ff_hot, a 100 us fall pulsed at ff_hot, and edges of 1 us (every pin, three corners) and of 10 and 30 us (g0, tt) pulsed normally. Cause: each detector XORs the pin with a copy delayed by a current-starved inverter (about 1 us falling, 4 us rising), with no hysteresis on the pin, and a slow edge passes the XOR's threshold and the inverter's too far apart in time to empty the timer. The specification calls the pins static, so no requirement is missed, but without the pulse a step from setting 10 to 1000 can rail the output for minutes (Recorded runs, section Gain-code step). The README and the datasheet had said that any edge on a gain pin starts a pulse; they now say that a fast edge does, and the datasheet's limits of use state the slow g0 fall. No circuit was changed; hysteresis on each pin ahead of its detector is the likely circuit fix, and it was neither built nor simulated. The runs were scratch ngspice decks; this note gives their figures and they were not run again for it.

A first retrigger check measured the last gain-edge pulse with the retriggering edge inside it and read 20.2 ms, so the retrigger check moved to the other copy of the bench. With one timing unit planted, the bench first stopped on its ramp check, whose window ran to 5 ms, so a short pulse gave an error in place of a figure. The windows now end 0.5 ms after each ramp, and a short pulse is printed and fails its row.

In a first form every settled bench dropped the held search on ref and began its 5000 s release with 50 ms of fast settle from the fs pin. The release's end state was then held at a ref computed from the search's last trial, which no longer existed, and ngspice stopped on "Wrong format in line 'alterparam settle_ru='"; the held state's check found it 2.36 mV from the transient (dc bench at tt, nominal), and ref is now held relative to its guess. In the CI-form run of commit b533de7 this form failed twice. The ac bench at tt gave no figure, because at setting 10, where the servo's time constant is near 4750 s, the fast-settled output still moved 1.01 mV between the last two 1000 s windows. In mismatch sample 3 of the dc bench at ff_hot, at the negative offset, the hold on m after the release converged 1.5 V from the transient's end with 16.6 uA of hold current. The benches at setting 1000 alone (dc, cmrr, noise, psrr) now release from fast settle with p and m held 30 mV under vref at the start, and those samples at ff_hot all settled in a later run (`signoff sim signoff/bodia.toml dc --corner ff_hot --samples 3` on the tree of commit ee076b7). The ac and stability benches, which also settle at the low settings, keep the held search, whose first trial now comes from 10 ms of fast settle. A release from fast settle over 3000 s in place of 5000 s left p and m creeping 0.9 mV between its last windows at tt, since fast settle leaves p at vref and the stacks take about 430 s to draw it down to its settled level 25 mV lower, so the release stays at 5000 s.

In the same run the stability bench at ss_cold took 10 CPU-minutes to give the fast loop's margin, nearly all of it in ngspice's 20 ms transient fallback for an operating point with fs high and no holds. Taken instead at the state that 15 ms of fast settle from the held start leaves, held through the inductors alone, the margin took 87 s and read 89.19 degrees against 89.20 before. It still came out of the stability bench, whose own settled state stops with an error at ss_cold (pending row stability), and that error voided the margin at ss_cold in the CI-form runs of commits b533de7 and ee076b7, so fs_margin had no figure there. The fast loop now has its own bench, fs_loop, which gave 88.47, 89.19 and 87.84 degrees at tt, ss_cold and ff_hot, the ss_cold run taking 80 s (`signoff sim signoff/bodia.toml fs_loop --corner tt`, and likewise at ss_cold and ff_hot, working tree of commit ee076b7 with the bench).

settle_ctl makes every operating point and time step of the chain dearer. Its 101 transistors join a chain of about 270, and in the thd bench at ff_hot a transient took 38.5 s of CPU with settle_ctl against 29.4 s with two inverters in its place, at the same count of iterations (24,400) and time points (12,150). A held operating point at tt took 1.8 s against 1.0 s.

The CI-form run of commit b533de7 took 27.2 minutes on 8 cores and 163.7 CPU-minutes, against 32.9 minutes and 216 CPU-minutes for commit 854b301. Most of the saving is the pinned_cmrr bench at ss_cold, whose twenty samples each ran the held search there, every one of its operating points falling back on ngspice's transient, and which now run one fast-settle transient and two operating points each.

The CI-form run of commit 9697c1e then took 33.5 minutes on 8 cores and 195.4 CPU-minutes (193.5 user, 1.9 system), over the 30-minute bound, for nearly the same benches that had taken 26.2 minutes and 172.9 CPU-minutes on commit ee076b7; each run of the same decks took longer in this one. Summed over their runs, pinned_cmrr still took 2925 s and the pinned bench's run at ss_cold 575 s. Each of their operating points at ss_cold failed Newton, dynamic and true gmin stepping and source stepping before ngspice's transient fallback found it: three times in each pinned_cmrr sample, 76 s of one sample's 76 s run alone. Skipping the stepping made it slower (146 s, and with both steppings skipped the transient fallback itself failed). The cause is the stacks' numerical floor at ss_cold (section Operating point of the whole chain). The pinned decks now also hold every inner node of both stacks, at even steps from vref to the held p or m, at the operating point only: dynamic gmin stepping then solves it, one sample ran in 9.5 s, and its 60 Hz responses moved by 2e-6 (differential) and 7e-6 (common mode). Over the twenty samples the CMRR moved by at most 0.0002 dB and every pinned gain, band and noise figure at the three corners was the same to the digits printed (`signoff sim signoff/bodia.toml pinned_cmrr --corner ss_cold` and `pinned --corner tt,ss_cold,ff_hot`, working tree of commit 9697c1e with the change, against that commit's CI-form run). The stacks carry femtoamperes, so holding their inner nodes moves nothing that the pinned analyses see; the settled benches do not carry these holds, and the held starts carry them since the drawn blocks were extracted (section Run time with the drawn blocks extracted). The CI-form run of commit 70f24fc, with this change, took 18.8 minutes on 8 cores and 118.4 CPU-minutes; in it the pinned_cmrr runs summed to 161 s and the pinned run at ss_cold took 30 s, and the spec group took 878 s against 1719 s in the run of commit 9697c1e. The unchanged settled benches also ran faster in it (dc 2030 s against 2684 s summed over their runs, cmrr 1311 s against 1966 s, ac 498 s against 675 s, stability 569 s against 1046 s), so part of the difference is the machine's load and not the change.

Two other ways were tried first and dropped. In the ac and stability benches, releasing from fast settle at settings 100 to 1000 in place of the held search was no cheaper (ac at tt 291 s of CPU against 251 s), because the 5000 s release dominates: 2675 time points, 2500 of them at its 2 s step limit, in 25 s of a dc run's 85 s. The KLU solver in place of ngspice's default was no faster on a dc run (90 s against 86 s) and moved its out_dc from 14.5 mV to 20.8 mV, so the settled DC state is sensitive to the solver's rounding at the level of a few millivolts.

Behavioural model: at ss_cold the fast-settle block run of the model bench (servo_fs.sp) failed its operating point at gmin 1e-18 S, as every run with the stacks does there. In fast settle the switches hold p and m through R_on, so that deck sets gmin to 1e-12 S. At tt, tau_fs_s was the same at both values. The 30 s record's output trace repeated a time up to 24 times near breakpoints, because wrdata prints nine digits, and the first reader refused it; the last sample at each time is now kept. The first recovery measure refused an output that never left the 0.25 V band after the pop, which is the real result with fs rising together with the pop. It now reports zero with the peak excursion beside it. An SNR window that started at the pop read 20.01 dB against the source's 20.78 dB, because the pop's transient and the fs pulse fell inside it, so the window now starts at the later of recovery and the end of the pulse.

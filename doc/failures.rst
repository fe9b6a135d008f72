Design failures
===============

Each note gives what failed, its cause and the fix or the state it was left in. A figure from the sign-off command names the commit of its run. A block run is a scratch ngspice deck of that block alone at the named corner, run while the block was designed and not kept in the project.

Operating point of the whole chain
----------------------------------

The DC operating point of the whole chain does not converge in ngspice at tt and ss_cold. Newton iteration, gmin stepping and source stepping all fail, and ngspice then falls back on a 10 us pseudo-transient whose end state it reports as the operating point. The servo settles in tens of seconds at tt and hours at ss_cold, so that state is far from equilibrium and its figures are invalid (out_dev_v of 0.5 to 0.7 V in the first runs of the dc bench at tt, before commit a392f06). The cause is the pseudo-resistor stacks inside the servo loop: with a linear 100 Tohm resistor in place of each stack the same chain converges at once, and with the stacks it converges at ff_hot, where they conduct about a hundred times more. Looser tolerances (abstol, vntol, reltol), pivtol, rshunt, nodesets on every servo node and a longer pseudo-transient were tried and did not help.

The transient benches (tran, tran_settings, thd, supply, dc, cmrr) work round it without touching the circuit. For the operating point only, a behavioural source in the testbench holds the servo output ref at a trial value, which turns the operating point into that of an open chain. The tone benches also hold both integrator inputs at the stacks' usual level, so that no weak node is left floating, and bisect the trial value until the output sits at vref. The hold is released at the first time step, and the transient runs from that state. The integrator inputs then drift at the stacks' own rate, which a 1.2 s run barely sees (the tone benches read the last three cycles). A run whose held operating point does not settle within 5 mV of vref, or whose output clips in the last three cycles, prints an error and gives no figure.

The dc bench first centres the output in the same way, then frees p and m with ref still held, so that they settle on the stacks' leakage drops. Once released, the servo would move the output until p and m agree, by the sense division (10) times their difference, which is the figure. It leaves out the servo op-amp's own offset. Where the freed stacks do not settle (8 of 20 samples at tt, every sample at ss_cold) the run prints an error and gives no figure.

At ss_cold even the held operating point fails Newton. ngspice's default fallback, a 10 us pseudo-transient, ends before the bias has started (it takes 44 us there, startup row of the CI run of commit 35b0bb6), so at first the output ran to the rail once the run started and main_tone and thd gave no figure. The transient benches now set the fallback to 10 ms with the holds in place, which lets the bias start and the low-pass settle, and main_tone and thd are met at ss_cold. The bias cell with one op-amp converges on its own at ss_cold, so Newton's failure again lies in the chain as a whole.

The CMRR is taken from two transients of each mismatch sample for the same reason: the body's 60 Hz interference alone, then a 10 uV differential tone at 60 Hz alone, each read over the last six cycles. In the first mismatch runs the servo op-amp's own offset kicked ref by its value on release, which the gain stage multiplied by 100 and which drove some samples to the rail (a CMRR of 37.9 dB at tt and below 60 dB at ff_hot in the CI run of commit 99e0eb6 came from such runs). The bench now moves the hold against the kick seen 5 ms after release, twice, and a run whose output clips in the read window gives no figure.

The small-signal benches (ac, noise, psrr, stability) keep ngspice's own operating point. Each checks that the servo's inputs agree within 10 mV, that the output sits within 0.25 V of vref and that no node moves by more than 5 mV in a 200 us transient from that point, and otherwise prints an error and stops, so no figure comes from the unsettled fallback. The last check was added after the fallback at ss_cold passed the first two with the bias not yet started, and gave a CMRR of -6 dB in the run of commit 08a06fc. At ff_hot the operating point converges and every small-signal row is measured. At tt and ss_cold these rows stay in signoff/pending with this reason.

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

Design failures
===============

Each note gives what failed, its cause and the fix or the state it was left in.

Operating point of the whole chain
----------------------------------

The DC operating point of the whole chain does not converge in ngspice at tt and ss_cold. Newton iteration, gmin stepping and source stepping all fail, and ngspice then falls back on a 10 us pseudo-transient whose end state it reports as the operating point. The servo settles in tens of seconds at tt and hours at ss_cold, so that state is far from equilibrium and its figures are invalid (out_dev_v of 0.5 to 0.7 V on the first runs). The cause is the pseudo-resistor stacks inside the servo loop: with a linear 100 Tohm resistor in place of each stack the same chain converges at once, and with the stacks it converges at ff_hot, where they conduct about a hundred times more. Looser tolerances (abstol, vntol, reltol), pivtol, rshunt, nodesets on every servo node and a longer pseudo-transient were tried and did not help.

The transient benches (tran, tran_settings, thd, supply, dc) work round it without touching the circuit. The servo output ref is held by .ic at a trial value, which turns the operating point into that of an open chain, and a bisection of 16 steps finds the value at which the servo op-amp's inputs p and m are equal. The transient then starts from that state with the hold released. The servo op-amp's own offset is not part of the search, so the output moves by that offset times the gain stage within the first cycles after release, and by the slow servo drift after that, which a 1.2 s run does not reach.

The small-signal benches (ac, noise, cmrr, psrr, stability) still depend on the failing operating point at tt and ss_cold. Their figures at those corners are listed as unmet in signoff/pending with this reason.

Servo corner with a plain stack
-------------------------------

The plan assumed about 125 Gohm for one lvt pair at ff_hot. A pair of L = 20 um, W = 0.42 um measures 3.85 Gohm there, so an unattenuated stack of 16 pairs with 20 pF gives a corner of 9.7 Hz at setting 1000, and reaching 2 Tohm would take hundreds of pairs whose well leakage then dominates. The sense is therefore divided by 10 ahead of the stack, and each integrating capacitor is 40.8 pF. The corner at ff_hot is 0.63 Hz. The cost is ten times the servo's noise power and ten times any input-side DC error of the servo at the output.

Well leakage with the deep-nwell junction
-----------------------------------------

The combined model library has no nwell-to-substrate junction. Its deep-nwell junction leaks about 15 pA per well at ff_hot, more than a pair carries, and with it both stacks collapse towards 0 V even at tt. servo_net therefore carries the kit's ps2nw junction card as a local model at unit multipliers, with drawn area and perimeter on every well.

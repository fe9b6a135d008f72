# BODIA

BODIA is a single-channel EEG analog front end on SKY130 1.8 V devices, for a scalp-recording chip in an ambulatory headset. Two scalp electrodes drive a three-op-amp instrumentation amplifier of gain 10, a programmable gain stage of 1 to 100, a second-order Butterworth low-pass at 150 Hz and a DC servo that holds the output at VREF whatever the electrode offset. It runs from 1.71 to 1.89 V over 0 to 70 C, with every block at transistor level on the kit's devices, res_high_po resistors and MIM capacitors.

```
 inp --+-- A1 (x5) --+                                                    +--> out
       |   ina_rnet  +-- A3 (x2) --> ina_out --> PGA x1..x100 --> LPF -1 -+   10 pF
 inn --+-- A2 (x5) --+    ^ ref                  ^ gain_decode            |
                          +------------- servo (integrator, +1/s) <-------+
 vref, ibias --> bias --> pbias nbias pcas ncas to every op-amp
```

In the passband, out - vref = G (inp - inn) with G = 10, 50, 100, 500 or 1000.

It carries the classic 1 um, plus-and-minus 5 V EEG amplifier (Design of an Integrated Circuit for Amplification and Treatment of the Brain Electrical Signal, sections 2 and 3.2) to a single 1.8 V supply. What changed and why:

| Then | Now | Reason |
|---|---|---|
| plus and minus 5 V | one supply, 1.71 to 1.89 V, signals about VREF = 0.75 V | SKY130's 1.8 V devices |
| external gain pins and resistors | on-chip res_high_po networks with dummies, selected by three static pins | ratios matched on chip, no external parts |
| gain in one stage | 10 in the instrumentation amplifier, 1 to 100 in the gain stage | 30 mV of electrode offset times 1000 would not fit the rail |
| none | integrator servo into the difference amplifier's reference | at 1.8 V the offset must be removed before the gain stage |
| external filter parts | MFB low-pass on MIM and res_high_po | no external parts |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, 0 V |
| inp, inn | input | electrodes, near vref |
| vref | input | 0.75 V reference from the system |
| ibias | input | 1 uA into the pin |
| g0, g1, g2 | input | static gain select, CMOS levels |
| out | output | about vref, drives a 10 pF sampling capacitor |

| g2 g1 g0 | 000 | 001 | 010 | 011 | 1xx |
|---|---|---|---|---|---|
| gain | 10 | 50 | 100 | 500 | 1000 |

## Results

The figures below come from `signoff run signoff/bodia.toml` in CI's own form (`.ci/run` on a fresh clone) on commit 35b0bb6 (2026-12-24), every block simulated from its SPICE netlist (no layout extracted yet). A dash means that the bench gave no figure at that corner, because ngspice finds no operating point of the whole chain there (see doc/failures.rst). Every row that is not met at every corner stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| main_settings_typ, worst tone gain error of five settings | 2 % | 0.77 % | | | met |
| main_tone, tone gain at setting 1000 | 980 to 1020 | 992.3 | 990.3 | 1013.8 | met |
| thd, 1 Vpp at 10 Hz, setting 100 | -50 dB | -97.0 dB | -94.1 dB | -84.8 dB | met |
| supply current, 1.8 V, 27 C | 110 uA | 76.8 uA | | | met |
| startup, bias settling after the supply ramp | 100 us | 37.4 us | 44.0 us | 29.9 us | met |
| decode, errors over eight codes | 0 | 0 | 0 | 0 | met |
| cmrr_60hz, worst of 20 samples | 70 dB | 73.8 dB (19 of 20) | 71.9 dB | 75.6 dB (14 of 20) | pending |
| out_dc, worst of 20 samples | 0.25 V | 0.013 V (12 of 20) | - | 0.026 V | pending |
| gain_10 / 50 / 100 / 500 / 1000 at 10 Hz | 2 % | - | - | 9.998 / 50.02 / 100.12 / 503.6 / 1013.9 | pending |
| passband, 2 to 70 Hz | 1 dB | - | - | 0.41 dB | pending |
| stopband, 500 Hz | 12 dB | - | - | 16.96 dB | pending |
| highpass_1000 | 1 Hz | - | - | 0.727 Hz | pending |
| noise_in, 0.5 to 100 Hz | 3 uVrms | - | - | 1.41 uVrms | pending |
| stability, least phase margin | 45 deg | - | - | 67.3 deg | pending |
| model_agreement, logic, flow rows | | not built | | | pending |

A sample count in parentheses means that the other samples gave no figure (their output clipped, or their stacks did not settle). The five transient tone gains at tt are 9.996, 49.96, 99.89, 498.0 and 992.3, so the gain rows would be met at tt by the transient, but the rows are judged on the ac bench. The stretch rows (2 uVrms of noise and 70 dB of PSRR at tt) have no figure at tt yet.

## Tools and running

The project needs ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners and the mismatch run. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make test` | Python tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make sim` | the main transient at tt, with its figures |
| `signoff sim signoff/bodia.toml BENCH --corner tt` | one bench at one corner |

`.ci/run` installs the Python packages, checks that the tools are there and calls `make test`.

## Files

| Path | Content |
|---|---|
| cells/ | one subcircuit a file: the leaf cells bias, opamp, ina_rnet, pga_net, gain_decode, lpf_net, servo_net, the blocks ina, pga, lpf, servo and the top bodia |
| benches/ | ngspice decks, one a bench, the channel fixture that every bench uses, and settle.py, which types out the servo-state block that the decks share |
| bodia/ | Python measurements that the benches call (noise, CMRR, PSRR, tone gain, THD) |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurements, and the planted fault |
| doc/ | the design review table and the design failures |

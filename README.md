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

The figures below come from `signoff run signoff/bodia.toml` in CI's own form (`.ci/run` on a fresh clone with ../shared beside it) on commit 2374e7a (2026-12-24), every block simulated from its SPICE netlist (no layout extracted yet). Every small-signal figure is taken at the servo's settled state: a held search, a 5000 s release transient shown stationary, then an inductive hold of its end state (doc/failures.rst). At ss_cold no settled state can be simulated, so those rows have no figure there (a dash) and stay in `signoff/pending` with a 'tool:' reason. The pinned_* rows stand in for them: the in-band figures with the servo held at its held state, at every corner. Every row that is not met at every corner stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gain_10 / 50 / 100 / 500 / 1000 at 10 Hz | 2 % | 9.998 / 49.97 / 99.91 / 498.1 / 992.6 | - | 9.998 / 50.02 / 100.12 / 503.6 / 1013.9 | pending (ss_cold) |
| passband, 2 to 70 Hz | 1 dB | 0.114 dB | - | 0.405 dB | pending (ss_cold) |
| stopband, 500 Hz | 12 dB | 20.77 dB | - | 16.96 dB | pending (ss_cold) |
| highpass_1000 | 1 Hz | 0.0033 Hz | - | 0.727 Hz | pending (ss_cold) |
| noise_in, 0.5 to 100 Hz | 3 uVrms | 1.37 uVrms | - | 1.58 uVrms | pending (ss_cold) |
| cmrr_60hz, worst of 20 samples | 70 dB | 79.4 dB | - | 76.9 dB | pending (ss_cold) |
| out_dc, worst of 20 samples, both signs | 0.25 V | 0.024 V (19 of 20) | - | 0.033 V | pending (ss_cold, and sample 5 at tt) |
| stability, least phase margin | 45 deg | 64.8 deg (A3) | - | 67.8 deg (A3) | pending (ss_cold) |
| thd, 1 Vpp at 10 Hz, setting 100, worse sign | -50 dB | -100.0 dB | -98.1 dB | -82.2 dB | met |
| main_tone, setting 1000, worse sign | 980 to 1020 | 992.6 | 992.0 | 1013.8 | met |
| main_settings_typ, worst of five settings | 2 % | 0.74 % | | | met |
| supply current, 1.8 V, 27 C | 110 uA | 76.9 uA | | | met |
| startup, bias settling after the supply ramp | 100 us | 31.4 us | 38.5 us | 28.1 us | met |
| decode, errors over eight codes | 0 | 0 | 0 | 0 | met |
| noise_in_stretch | 2 uVrms | 1.37 uVrms | | | met (stretch) |
| psrr_60hz_stretch | 70 dB | 87.9 dB | | | met (stretch) |
| pinned_gain_10 / 50 / 100 / 500 / 1000 | 2 % | 9.998 / 49.99 / 99.98 / 499.8 / 999.5 | 9.998 / 50.01 / 99.97 / 499.7 / 999.3 | 9.996 / 49.98 / 99.96 / 499.7 / 999.1 | met |
| pinned_passband / pinned_stopband | 1 dB / 12 dB | 0.115 / 20.82 dB | 0.260 / 24.26 dB | 0.045 / 16.96 dB | met |
| pinned_noise_in, without the servo's share | 3 uVrms | 1.37 uVrms | 1.46 uVrms | 1.48 uVrms | met |
| model_agreement, logic, flow rows | | not built | | | pending |

The pinned and settled gains at setting 1000 differ by 0.7 percent at tt and 1.5 percent at ff_hot, because the servo still acts at 10 Hz there, so the pinned rows are a stand-in and not a substitute. The whole CI run took 20 minutes on 8 cores and 123 CPU-minutes, with one core busy with a recorded run. Runs too long for CI (power-up recovery, the gain-code step, the output range, a tenfold-lower gmin and the crossings of the specification's ranges) are `make` targets recorded in doc/records.rst.

## Tools and running

The project needs ngspice, Magic, netgen, the klayout Python module (under `$PYTHON_EXE`, default /opt/eda/bin/python3), the sky130A PDK under `$PDK_ROOT` and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners and the mismatch run. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make test` | Python tests, then the layout and its extraction, then `signoff run` on every configuration in signoff/, then the pending list |
| `make layout` | draws the INA, and the op-amp and bias block of its testbench, into build/layout/*.gds, and doc/ina_layout.png |
| `make extract` | the INA as Magic extracts it (build/extracted/ina.spice), which the whole chain's benches simulate |
| `make sim` | the main transient at tt, with its figures |
| `signoff sim signoff/bodia.toml BENCH --corner tt` | one bench at one corner |
| `make records` | the runs outside CI (`make recovery`, `codestep`, `range`, `gmin`, `crossings`), through runs/records.toml |

`.ci/run` installs the Python packages, checks that the tools are there and calls `make test`.

## Files

| Path | Content |
|---|---|
| cells/ | one subcircuit a file: the leaf cells bias, opamp, ina_rnet, pga_net, gain_decode, lpf_net, servo_net, the blocks ina, pga, lpf, servo and the top bodia |
| benches/ | ngspice decks, one a bench, the channel fixture that every bench uses, and settle.py, which types out the servo-state block that the decks share |
| layout/ | the klayout.db script that draws the INA (A1, A2, A3 and ina_rnet), with its device, op-amp, resistor and bias pieces |
| bodia/ | Python measurements that the benches call (noise, CMRR, PSRR, tone gain, THD, the servo's DC errors by parts) |
| signoff/ | the locked limits, the whole chain's configuration (bodia.toml), the drawn INA's (ina.toml) and the pending list |
| runs/ | the configuration of the runs outside CI, with the crossing corners |
| tests/ | tests of the measurements, and the planted faults (tests/faults/: a gain-string unit left open, and an Rg unit drawn short in the layout script) |
| doc/ | the design review table, the design failures, the recorded runs and the INA's layout plot |

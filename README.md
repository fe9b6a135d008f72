# BODIA

BODIA is a single-channel EEG analog front end on SKY130 1.8 V devices, for a scalp-recording chip in an ambulatory headset. Two scalp electrodes drive a three-op-amp instrumentation amplifier of gain 10, a programmable gain stage of 1 to 100, a second-order Butterworth low-pass at 150 Hz and a DC servo that holds the output at VREF whatever the electrode offset. It runs from 1.71 to 1.89 V over 0 to 70 C, with every block at transistor level on the kit's devices, res_high_po resistors and MIM capacitors.

```
 inp --+-- A1 (x5) --+                                                    +--> out
       |   ina_rnet  +-- A3 (x2) --> ina_out --> PGA x1..x100 --> LPF -1 -+   10 pF
 inn --+-- A2 (x5) --+    ^ ref         |        ^ gain_decode            |
                          |             +----+                            |
                          +--- servo (integrator, +1/s) <-----------------+
                                 ^ fsi: senses ina_out, inverting, while high
 fs, g0..g2 --> settle_ctl (pin, power-on one-shot, gain-edge detector) --> fsi
 vref, ibias --> bias --> pbias nbias pcas ncas to every op-amp
```

In the passband, out - vref = G (inp - inn) with G = 10, 50, 100, 500 or 1000.

The servo's stacks make its corner low and slow, so after power-up, a supply dip or a fast change of the gain pins the chain fast-settles: for about 15 ms the servo senses ina_out through switches and holds it at vref, which brings the output within 0.25 V of vref in 2 to 4 ms at every corner. Driving fs high does the same after an electrode pop.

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
| g0, g1, g2 | input | static gain select, CMOS levels; a fast edge starts a fast-settle pulse (datasheet, Gain setting) |
| fs | input | fast settle while high, CMOS level, pulled low inside (open means normal operation) |
| out | output | about vref, drives a 10 pF sampling capacitor |

| g2 g1 g0 | 000 | 001 | 010 | 011 | 1xx |
|---|---|---|---|---|---|
| gain | 10 | 50 | 100 | 500 | 1000 |

## Results

The figures below come from `signoff run` in CI's own form (`.ci/run` on a fresh clone with ../shared beside it, and an empty HOME) on commit 3597e53 (2026-12-25). That run took 28.1 minutes on 8 cores and 186.1 CPU-minutes (184.3 user, 1.7 system), and ended SIGNOFF OPEN for bodia and lpf (every failed row in `signoff/pending`) and SIGNOFF PASS for ina and pga. The first such run with the gain stage and the low-pass extracted, of commit ab3a411, took 33.5 minutes and 205.6 CPU-minutes; doc/failures.rst (section Run time with the drawn blocks extracted) says why and what brought it back within CI's bounds.

In signoff/bodia.toml every bench simulates the INA, the gain stage and the low-pass as Magic extracts them from their drawn layouts, with each transistor's parallel fingers merged into one device as in LVS (`make extract`), given to signoff under each cell's `extracted` key, which signoff matches against the schematic. The bias block, settle_ctl, and the servo (its op-amp and servo_net) are not drawn yet and are simulated from their SPICE netlists, so signoff labels each chain row "met on the schematic", and the State column below uses its labels. Every small-signal figure is taken at the servo's settled state: a held search or a release from fast settle, a 5000 s transient (2500 s from 50 C up, and run again at twice its length where it still moves) shown stationary, then an inductive hold of its end state (doc/failures.rst). At ss_cold ngspice's Newton method fails on the held state, so no settled state can be simulated; each settled bench stops with that error, and its rows stay in `signoff/pending`. They show a dash there and have a 'tool:' reason, except out_dc, which fails there (datasheet, Fast settle). The pinned_* rows and bound_out_dc stand in for them under their own names. Rows from pinned_gain down are the project's own, in signoff/bodia.toml; the others are the locked rows of the specification.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gain_10 / 50 / 100 / 500 / 1000 at 10 Hz | 2 % | 9.998 / 49.97 / 99.91 / 498.1 / 992.6 | - | 9.998 / 50.02 / 100.13 / 503.7 / 1014.3 | met on the schematic at tt and ff_hot; pending (ss_cold) |
| passband, 2 to 70 Hz | 1 dB | 0.151 dB | - | 0.406 dB | as above |
| stopband, 500 Hz | 12 dB | 21.64 dB | - | 17.92 dB | as above |
| highpass_1000 | 1 Hz | 0.0033 Hz | - | 0.727 Hz | as above |
| noise_in, 0.5 to 100 Hz | 3 uVrms | 1.372 uVrms | - | 1.576 uVrms | as above |
| cmrr_60hz, worst of 20 samples | 70 dB | 84.2 dB | - | 81.0 dB | as above |
| out_dc, worst of 20 samples, both signs | 0.25 V | 0.0210 V | fails (drifts out of the band within hours of fast settle) | 0.0230 V | as above |
| stability, least phase margin | 45 deg | 65.4 deg (A3) | - | 64.4 deg (A3) | as above |
| thd, 1 Vpp at 10 Hz, setting 100, worse sign | -50 dB | -100.9 dB | -101.8 dB | -86.8 dB | met on the schematic |
| main_tone, setting 1000, worse sign | 980 to 1020 | 992.6 | 992.3 | 1014.3 | met on the schematic |
| main_settings_typ, worst of five settings | 2 % | 0.74 % | | | met on the schematic |
| supply current, 1.8 V, 27 C | 110 uA | 77.6 uA | | | met on the schematic |
| startup, bias settling after the supply ramp | 100 us | 33.3 us | 36.4 us | 29.5 us | met on the schematic |
| decode, errors over eight codes | 0 | 0 | 0 | 0 | met on the schematic |
| noise_in_stretch | 2 uVrms | 1.372 uVrms | | | met on the schematic (stretch) |
| psrr_60hz_stretch | 70 dB | 89.0 dB | | | met on the schematic (stretch) |
| model_agreement, 10 Hz gain at setting 1000, Verilog-A model against the chain | 0.2 dB | 0.0005 dB | 0.0006 dB | 0.0043 dB | met on the schematic |
| logic, RTL decoder testbench and reset test failures | 0 | 0 | | | met |
| flow_setup / flow_hold, routed decoder, slow and fast Liberty, 5 % derate | 0 ns | 3.251 / 0.530 ns | | | met |
| flow_violations, routing, DRC and antenna | 0 | 0 | | | met |
| pinned_gain_10 / 50 / 100 / 500 / 1000 | 2 % | 9.998 / 49.99 / 99.98 / 499.8 / 999.5 | 9.998 / 49.99 / 99.98 / 499.8 / 999.5 | 9.996 / 49.98 / 99.96 / 499.7 / 999.1 | met on the schematic |
| pinned_passband / pinned_stopband | 1 dB / 12 dB | 0.152 / 21.68 dB | 0.325 / 25.04 dB | 0.064 / 17.91 dB | met on the schematic |
| pinned_noise_in, without the servo's share | 3 uVrms | 1.368 uVrms | 1.327 uVrms | 1.482 uVrms | met on the schematic |
| pinned_cmrr_60hz, worst of 20 samples | 70 dB | | 84.9 dB | | met on the schematic |
| bound_out_dc, the servo's DC errors by parts, end state only, worst of 20 samples | 0.25 V | | 0.0218 V | | met on the schematic |
| settle_powerup_ms, output within 0.25 V of vref after the supply ramp, worse sign | 50 ms | 2.85 ms | 3.74 ms | 2.06 ms | met on the schematic |
| settle_code_ms, after a gain change from setting 10 to 1000 | 50 ms | 0 ms | 0 ms | 0 ms | met on the schematic |
| settle_pop_ms, after a 30 mV electrode pop with 5 ms of fs | 50 ms | 0 ms | 0 ms | 0 ms | met on the schematic |
| settle_residual_v, output from vref after fast settle, worst of 20 samples | 0.25 V | | 0.117 V | | met on the schematic |
| fs_margin, phase margin of the fast-settle loop, Tian's method | 45 deg | 88.5 deg | 89.2 deg | 87.8 deg | met on the schematic |
| fs_pulse_powerup, fsi pulse after power-up | 5 to 50 ms | 14.87 ms | 13.58 ms | 15.73 ms | met on the schematic |
| fs_pulse_code, fsi pulse after a 10 ns gain-pin edge, each edge | 5 to 50 ms | 15.11 to 15.15 ms | 13.74 to 13.80 ms | 16.04 to 16.08 ms | met on the schematic |
| range_10, least output excursion from vref at setting 10 | 0.35 V | 0.648 V | 0.359 V | 0.522 V | met on the schematic |

A settle figure of 0 ms means that the output never left the 0.25 V band after the event.

Each drawn block has a configuration of its own, on the same run, with Magic DRC and netgen LVS of the block and of the bias block of its testbench, and rows on its extracted netlist alone:

| Block | Size, um | Area, mm2 | Wiring capacitance | Row, limit | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| ina (signoff/ina.toml) | 435.2 x 572.0 | 0.249 | 8.9 pF | ina_gain, 9.8 to 10.2 | 9.998 | 9.998 | 9.994 | SIGNOFF PASS |
| pga (signoff/pga.toml) | 447.1 x 219.8 | 0.098 | 3.9 pF | pga_gain_100, gain at setting 1000, 99 to 101 | 99.993 | 99.992 | 99.984 | SIGNOFF PASS |
| lpf (signoff/lpf.toml) | 617.5 x 298.0 | 0.184 | 11.4 pF | lpf_pole, 135 to 165 Hz | 144.1 Hz | 118.7 Hz | 179.2 Hz | SIGNOFF OPEN |
| | | | | lpf_stopband, attenuation at 500 Hz, at least 12 dB | 21.69 dB | 25.05 dB | 17.92 dB | |

The op-amp and the bias block are drawn on their own too, so that each block's testbench is wholly extracted. lpf_pole is missed at ss_cold and ff_hot and stays in `signoff/pending`: the kit's resistor and MIM corners move the pole by about 20 percent either way, which a 10 percent window can't hold without a trim; the specification's passband and stopband rows hold at every corner. The planted layout faults were caught in the same run: an Rg unit drawn short in the INA (LVS and ina_gain), a string strip drawn 43 um long in the gain stage (LVS and pga_gain_100) and a C2 unit of the low-pass left unconnected (LVS).

The five planted faults of signoff/bodia.toml were each caught in the same run: a gain-string strip with both ends on one tap and the setting-1000 tap switch on the wrong unit, each drawn and in the schematic (pinned_gain_1000), two decoder terms with their pins swapped in the RTL (logic), the fast-settle sense taken to the servo's p side, which makes the fast loop positive feedback (settle_powerup_ms), and the one-shot's timing capacitor drawn as one unit of eight (fs_pulse_code).

The Verilog-A model (models/bodia.va) is fitted at every corner from block runs of the INA, the gain stage, the low-pass and the servo, with the fs input switching its servo to the fast-settle time constant, and in that run it agrees with the chain's 10 Hz gain at setting 1000 within 0.005 dB. On the 30 s synthetic record at tt, with a 30 mV electrode pop at 15 s and 5 ms of fs, the recovered alpha SNR is 19.33 dB before the pop and 20.69 dB after it, each the source's own within 0.01 dB, and the output never leaves the 0.25 V band (`make record` on the tree of commit 3597e53, doc/records.rst). doc/datasheet.rst gives the bands, the fast-settle timing, the electrical characteristics, the fitted parameters, the area of every block and the limits of use.

The pinned and settled gains at setting 1000 differ by 0.7 percent at tt and 1.5 percent at ff_hot, because the servo still acts at 10 Hz there, so the pinned rows are a stand-in and not a substitute. Runs too long for CI (power-up, gain change and pop recovery at tt, ss_cold, sf and fs, the gain-code step over twenty samples, power-up from any state of p and m, the switches' leakage, the output range, a tenfold-lower gmin, the crossings of the specification's ranges and the op-amp's common-mode sweep) are `make` targets recorded in doc/records.rst; those were made on the schematic blocks (runs/records.toml).

![INA layout](doc/ina_layout.png)

![Gain stage layout](doc/pga_layout.png)

![Low-pass layout](doc/lpf_layout.png)

## Tools and running

The project needs ngspice, Magic, netgen, the klayout Python module (under `$PYTHON_EXE`, default /opt/eda/bin/python3), the sky130A PDK under `$PDK_ROOT`, OpenVAF for the Verilog-A model, Icarus Verilog for the decoder's testbenches, Yosys, OpenROAD, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) for the decoder's flow, and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners and the mismatch run. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. `make record` and `make plots` also need matplotlib, which CI does not install.

| Command | What it does |
|---|---|
| `make test` | Python tests, then the layouts and their extraction, then `signoff run` on every configuration in signoff/ at once (their reports follow in order), then the pending list |
| `make layout` | draws the INA, the gain stage and the low-pass, and the op-amp and bias block of their testbenches, into build/layout/*.gds, and their PNGs in doc/ |
| `make extract` | the INA, the gain stage and the low-pass as Magic extracts them (build/extracted/*.spice), and with their fingers merged (*_merged.spice), which the whole chain's benches simulate |
| `make sim` | the layouts and their extraction, then the main transient at tt with its figures (80 s on a fresh clone of commit 7aac310 on 8 cores, of which about 30 s is the layouts and their extraction) |
| `signoff sim signoff/bodia.toml BENCH --corner tt` | one bench at one corner (`model` fits and runs the Verilog-A model) |
| `make logic`, `make flow` | the decoder's RTL testbenches, and its stock OpenROAD flow, into build/ |
| `make record` | the fitted model at tt on the 30 s synthetic record, with its alpha SNR (build/record) |
| `make plots` | the datasheet's plots in doc/plots, from the ac, noise and fast benches at tt and the record |
| `python3 -m bodia.area` | the area table of the datasheet, after `make layout` |
| `make records` | the runs outside CI (`make recovery`, `codestep`, `anystate`, `leakage`, `range`, `gmin`, `crossings`), through runs/records.toml |

`.ci/run` installs the Python packages, checks that the tools are there and calls `make test`.

## Files

| Path | Content |
|---|---|
| cells/ | one subcircuit a file: the leaf cells bias, opamp, ina_rnet, pga_net, gain_decode, lpf_net, servo_net (with the fast-settle switches), settle_ctl, the blocks ina, pga, lpf, servo and the top bodia |
| benches/ | ngspice decks, one a bench, the channel fixture that every bench uses (and its variant around the model), settle.py, which types out the servo-state blocks that the decks share (the held operating point, the release from fast settle, the pinned state), and model/, the block decks of the model bench |
| models/ | bodia.va, the Verilog-A model of the whole front end |
| rtl/ | gain_decode.sv, the decoder's logic view, and its Icarus testbenches with their runner |
| flow/ | the decoder's stock OpenROAD flow on sky130hd: configuration, constraints, timing report and runner |
| layout/ | the klayout.db scripts that draw the INA (A1, A2, A3 and ina_rnet), the gain stage (op-amp, pga_net and gain_decode) and the low-pass (op-amp and lpf_net), with their device, op-amp, resistor and bias pieces, and merge_fingers.py, which merges the extraction's parallel fingers for the chain's benches |
| bodia/ | Python measurements that the benches call (noise, CMRR, PSRR, tone gain, THD, the servo's DC errors by parts), the model bench, the synthetic record, the plots and the area table |
| signoff/ | the locked limits, the whole chain's configuration (bodia.toml), the drawn blocks' (ina.toml, pga.toml, lpf.toml) and the pending list |
| runs/ | the configuration of the runs outside CI, with the crossing corners |
| tests/ | tests of the measurements, the model's fits, the record, the decoder's table and runners, and the planted faults (tests/faults/: a gain-string unit left open, the setting-1000 tap on the wrong unit, two decoder terms with their pins swapped, the fast-settle sense on the servo's p side, the fast-settle timer's capacitor drawn as one unit of eight, and an Rg unit drawn short in the layout script) |
| doc/ | the datasheet and its plots, the design review table, the design failures and the recorded runs |

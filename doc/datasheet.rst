BODIA single-channel EEG analog front end
==========================================

BODIA amplifies the microvolt signal between two scalp electrodes to a filtered single-ended output about VREF, for a converter's sampling capacitor. It runs from one supply of 1.71 to 1.89 V over 0 to 70 C on SKY130 1.8 V devices, res_high_po resistors and MIM capacitors. Nothing is trimmed.

The signal path is a three-op-amp instrumentation amplifier (INA) of gain 10, a non-inverting gain stage (PGA) of gain 1 to 100 selected by three static pins, and a second-order multiple-feedback Butterworth low-pass at 150 Hz with gain -1. An integrator servo senses the output and drives the reference of the INA's difference amplifier, so the output sits at VREF whatever the electrode offset, and the servo sets the high-pass corner. One op-amp design, a cascoded pfet_01v8_lvt input pair with a class-AB output and Miller compensation, is used in every stage. A beta-multiplier bias with start-up derives every current from the ibias pin.

::

    inp --+-- A1 (x5) --+                                                    +--> out
          |   ina_rnet  +-- A3 (x2) --> ina_out --> PGA x1..x100 --> LPF -1 -+   10 pF
    inn --+-- A2 (x5) --+    ^ ref                  ^ gain_decode            |
                             +------------- servo (integrator, +1/s) <-------+
    vref, ibias --> bias --> pbias nbias pcas ncas to every op-amp

In the passband, out - vref = G (inp - inn), with G set by g2 g1 g0.

Changes from the 1997 design
----------------------------

BODIA carries the 1 um, plus-and-minus 5 V EEG amplifier of the dissertation Design of an Integrated Circuit for Amplification and Treatment of the Brain Electrical Signal (Federal School of Engineering of Itajuba, 1997; sections 2 and 3.2) to a single 1.8 V supply.

.. list-table::
   :header-rows: 1

   * - 1997 design
     - BODIA
     - Reason
   * - Plus and minus 5 V supplies
     - One supply of 1.71 to 1.89 V, signals about VREF = 0.75 V
     - SKY130's 1.8 V devices. Every op-amp input pair is pfet_01v8_lvt, because a regular pfet_01v8 needs close to 1 V of gate drive at ss_cold.
   * - External gain pins and resistors
     - On-chip res_high_po networks with dummies, selected by three static pins through transmission gates
     - Ratios are matched on chip and no external part is needed. The gain stage senses its tap at the op-amp's inverting input, where no current flows, so switch resistance sets no gain error.
   * - All of the gain in one stage
     - Gain 10 in the INA and 1 to 100 in the PGA
     - 30 mV of electrode offset times 1000 would not fit the rail. The INA's first stage carries five times the offset and no more.
   * - No servo
     - Integrator servo from the output into the difference amplifier's reference
     - At 1.8 V the electrode offset must be removed ahead of the gain stage. The servo's pseudo-resistor stacks set its time constant.
   * - Filter from external parts
     - MFB low-pass on MIM capacitors and res_high_po
     - No external parts.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, 0 V
   * - inp, inn
     - input
     - electrodes, near vref
   * - vref
     - input
     - 0.75 V reference from the system, source impedance up to 10 ohm
   * - ibias
     - input
     - 1 uA flowing into the pin, sunk by a diode-connected NMOS
   * - g0, g1, g2
     - input
     - static gain select, CMOS levels; a fast edge starts a fast-settle pulse (see Gain setting)
   * - fs
     - input
     - fast settle while high, CMOS level, pulled low inside by about 7 uA while driven high, so an open pin means normal operation
   * - out
     - output
     - about vref, drives a 10 pF sampling capacitor

Gain setting
------------

.. list-table::
   :header-rows: 1

   * - g2 g1 g0
     - 000
     - 001
     - 010
     - 011
     - 1xx
   * - PGA gain
     - 1
     - 5
     - 10
     - 50
     - 100
   * - Gain G
     - 10
     - 50
     - 100
     - 500
     - 1000

The pins are static. An edge on g0, g1 or g2 that is fast against the edge detector's delay of about 1 us starts a fast-settle pulse (see Fast settle), so the output holds within 0.25 V of vref through a gain change. A slower edge can start none: a g0 edge that falls over 100 us fails to at tt and ss_cold (transient runs of settle_ctl, Design failures, section Fast settle). After a gain change made with slow edges the system must drive fs.

Fast settle
-----------

The servo's pseudo-resistor stacks set a high-pass corner below 1 Hz, so on its own the servo takes half an hour at tt, and days at ss_cold, to bring the output back from a rail. While the internal signal fsi is high, switches in the servo send the INA output to the integrator's reference side (m) through about 0.8 Mohm and tie its sense side (p) to vref, so the integrator inverts and holds the INA output at vref through the difference amplifier's reference. This loop leaves the low-pass out, crosses over at 2.3 to 7.9 kHz with 87.8 to 89.2 degrees of margin at the three corners (fs_loop bench), and settles in about 1 ms. The stacks stay connected. When fsi falls every switch opens, each through a T whose middle node is then held at vref, and the normal loop takes over.

fsi is high while the fs pin is high, and for one pulse from settle_ctl's timer after power-up, after the supply dips, and after a fast edge on a gain pin. An edge within a pulse restarts it. The timer is a MIM capacitor charged by a current copied from the ibias pin, so the pulse follows the system's reference.

.. list-table::
   :header-rows: 1

   * - Event
     - fsi pulse
     - Output within 0.25 V of vref
   * - power-up, supply ramp of 1 us to 1 ms from 0 V
     - from the start of the ramp to 10.6 to 20.4 ms after its end
     - 2.1 to 3.7 ms after the ramp, setting 1000, either offset sign
   * - supply dip to 0.4 V for 10 us, or to 0.7 V for 1 ms
     - 10.6 to 20.4 ms after the supply returns
     - as at power-up
   * - a fast edge on g0, g1 or g2 (see Gain setting)
     - 10.9 to 20.4 ms from the edge
     - never leaves the band from setting 10 to 1000
   * - fs pin high
     - as long as the pin is high
     - a 30 mV electrode pop with 5 ms of fs: never leaves the band
   * - fs low or open, no event
     - low, 0.0025 uA idle in settle_ctl at tt, 0.23 uA at ff_hot
     - normal operation

The pulse ranges cover the specification's corners and the crossings of its ranges (Recorded runs, section Fast-settle controller). After fsi falls the output sits at G_PGA (Vos_servo + Vos_pga) + 2 Vos_lpf from vref, set by the op-amps' offsets: up to 0.117 V at setting 1000 over twenty mismatch samples at ss_cold. At tt and ff_hot the normal loop then removes it at its own rate. At ss_cold it does not: with mismatch the output drifts out of the 0.25 V band within hours of fast settle and can reach the rail (transient runs of the chain, Design failures, section Output DC at ss_cold). The system should pulse fs for a few milliseconds after any event that drives the electrodes' offset by more than about 5 mV, such as an electrode pop or a lead reconnection. While fsi is high the chain passes no signal below a few kilohertz.

Operating conditions
--------------------

Every figure below is taken under these conditions, with each electrode driven through the same model and the body at VREF through a bias-electrode model that carries the interference.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 70 C
   * - VREF
     - 0.75 V through 10 ohm
   * - Bias current
     - 1 uA, with 100 Mohm in parallel
   * - Electrode model
     - 1 kohm in series with 51 kohm parallel to 47 nF, and a half-cell source
   * - Electrode offset
     - 30 mV of either sign in the inp electrode, 0 V in inn
   * - Common-mode interference
     - 100 mVpp at 60 Hz on the body
   * - Gain pins
     - from vdd or vss through 10 kohm
   * - Load
     - 10 pF

The corners are tt (tt process, 1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 70 C, resistors and capacitors low).

Transfer function and bands
---------------------------

In the band, the output follows out - vref = G (inp - inn). Below it, the servo makes the response a first-order high-pass whose corner is f_hp = G_PGA / (2 pi tau), with tau the servo integrator's time constant, so the corner is highest at setting 1000. Above it, the low-pass pole pair rolls the response off at 40 dB per decade.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Band edge
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Passband, within 1 dB of the 10 Hz gain
     - 2 to 70 Hz (0.151 dB)
     - 2 to 70 Hz (0.325 dB, servo held)
     - 2 to 70 Hz (0.406 dB)
     - ext., ac bench
   * - Stopband attenuation at 500 Hz
     - 21.64 dB
     - 25.04 dB (servo held)
     - 17.92 dB
     - ext., ac bench
   * - High-pass corner at setting 1000, -3 dB
     - 0.0033 Hz
     - no transistor figure
     - 0.727 Hz
     - ext., ac bench
   * - High-pass corner at setting 1000, model
     - 0.0034 Hz
     - 1.3e-5 Hz
     - 0.716 Hz
     - model
   * - Low-pass pole pair f0, Q
     - 143.8 Hz, 0.708
     - 118.3 Hz, 0.710
     - 179.2 Hz, 0.706
     - low-pass block run, fit

The high-pass corner scales with the PGA gain, so at setting 10 it is a hundred times lower than at setting 1000. The model's corner is gpga_100 glpf / (2 pi tau_servo_s), with tau_servo_s from the servo's block run at tt and ff_hot and, at ss_cold, where the servo's stacks have no operating point in ngspice, from one stack device's zero-bias conductance and the integrating capacitors (Design failures, section Behavioural model). The model and low-pass figures come from the model bench of the sign-off run named under Electrical characteristics. The passband and stopband figures are the worst of the five settings. The low-pass pole pair comes from a fit of the low-pass block's ac response, on its extracted netlist, with the servo's sense divider and the 10 pF converter load. The pole spreads from 118 to 179 Hz over the corners with the kit's resistor and MIM corners, so the block's own 150 Hz within 10 percent row (signoff/lpf.toml) is not met at ss_cold and ff_hot, while the passband and stopband hold at every corner.

Electrical characteristics
--------------------------

The figures come from `signoff run signoff/bodia.toml` in CI's own form (`.ci/run` on a fresh clone) on commit 3597e53, which took 28.1 minutes on 8 cores and 186.1 CPU-minutes. "ext." marks a figure from the whole chain with the INA, the gain stage and the low-pass as Magic extracts them from their layouts (parallel fingers merged, as in LVS) and the bias block, settle_ctl and the servo from their SPICE netlists. Every small-signal figure is taken at the servo's settled state, shown stationary by its bench. At ss_cold ngspice finds no settled servo state, so those rows have no figure there (a dash; output DC fails there, section Fast settle), and the stand-ins below them, with the servo held at its operating point, give the in-band figures at that corner.

.. list-table::
   :header-rows: 1
   :widths: 26 22 10 10 10 10 12

   * - Parameter
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Gain, setting 10
     - 10 Hz
     - 9.998
     - -
     - 9.998
     - 9.8 to 10.2
     - ext.
   * - Gain, setting 50
     - 10 Hz
     - 49.97
     - -
     - 50.02
     - 49 to 51
     - ext.
   * - Gain, setting 100
     - 10 Hz
     - 99.91
     - -
     - 100.13
     - 98 to 102
     - ext.
   * - Gain, setting 500
     - 10 Hz
     - 498.1
     - -
     - 503.7
     - 490 to 510
     - ext.
   * - Gain, setting 1000
     - 10 Hz
     - 992.6
     - -
     - 1014.3
     - 980 to 1020
     - ext.
   * - Tone gain, setting 1000
     - 10 Hz transient with interference and offset, worse sign
     - 992.6
     - 992.3
     - 1014.3
     - 980 to 1020
     - ext.
   * - Tone gain error, worst setting
     - 10 Hz transient, five settings
     - 0.74 %
     -
     -
     - 2 %
     - ext.
   * - Passband flatness
     - 2 to 70 Hz from the 10 Hz gain, worst setting
     - 0.151 dB
     - -
     - 0.406 dB
     - 1 dB
     - ext.
   * - Stopband attenuation
     - 500 Hz below the 10 Hz gain, worst setting
     - 21.64 dB
     - -
     - 17.92 dB
     - at least 12 dB
     - ext.
   * - High-pass corner
     - setting 1000, -3 dB
     - 0.0033 Hz
     - -
     - 0.727 Hz
     - 1 Hz
     - ext.
   * - Input-referred noise
     - 0.5 to 100 Hz, setting 1000, electrodes included
     - 1.372 uVrms
     - -
     - 1.576 uVrms
     - 3 uVrms
     - ext.
   * - CMRR
     - 60 Hz, setting 1000, worst of 20 mismatch samples
     - 84.2 dB
     - -
     - 81.0 dB
     - at least 70 dB
     - ext.
   * - Output DC from VREF
     - setting 1000, 30 mV offset of either sign, worst of 20 samples
     - 0.0210 V
     - fails (drifts out of the band within hours of fast settle)
     - 0.0230 V
     - 0.25 V
     - ext.
   * - THD
     - 1 Vpp at 10 Hz, setting 100, worse offset sign
     - -100.9 dB
     - -101.8 dB
     - -86.8 dB
     - -50 dB
     - ext.
   * - Least phase margin
     - every op-amp loop in place, and the servo loop
     - 65.4 deg
     - -
     - 64.4 deg
     - 45 deg
     - ext.
   * - Supply current
     - 1.8 V, 27 C
     - 77.6 uA
     -
     -
     - 110 uA
     - ext.
   * - Bias start-up
     - supply ramp end to reference within 5 percent
     - 33.3 us
     - 36.4 us
     - 29.5 us
     - 100 us
     - ext.
   * - Input-referred PSRR
     - 60 Hz
     - 89.0 dB
     -
     -
     - 70 dB (goal)
     - ext.
   * - Gain, servo held, settings 10 to 1000
     - 10 Hz
     - 9.998 / 49.99 / 99.98 / 499.8 / 999.5
     - 9.998 / 49.99 / 99.98 / 499.8 / 999.5
     - 9.996 / 49.98 / 99.96 / 499.7 / 999.1
     - 2 %
     - ext., stand-in
   * - Passband and stopband, servo held
     - as above
     - 0.152 dB, 21.68 dB
     - 0.325 dB, 25.04 dB
     - 0.064 dB, 17.91 dB
     - 1 dB, 12 dB
     - ext., stand-in
   * - Input-referred noise, servo held
     - as above, without the servo's share
     - 1.368 uVrms
     - 1.327 uVrms
     - 1.482 uVrms
     - 3 uVrms
     - ext., stand-in
   * - CMRR, servo held
     - as above, worst of 20 samples
     -
     - 84.9 dB
     -
     - at least 70 dB
     - ext., stand-in
   * - Output DC from VREF, by parts
     - ten times the servo op-amp's offset, the stacks' and switches' leakage difference and the GIDL bound, end state only, worst of 20 samples
     -
     - 0.0218 V
     -
     - 0.25 V
     - stand-in
   * - Model against transistors
     - 10 Hz gain at setting 1000
     - 0.0005 dB
     - 0.0006 dB
     - 0.0043 dB
     - 0.2 dB
     - model and ext.
   * - Settling after power-up
     - output within 0.25 V of vref after a 1 ms supply ramp, setting 1000, worse offset sign
     - 2.85 ms
     - 3.74 ms
     - 2.06 ms
     - 50 ms (own)
     - ext.
   * - Settling after a gain change
     - setting 10 to 1000, time outside the 0.25 V band
     - 0 ms
     - 0 ms
     - 0 ms
     - 50 ms (own)
     - ext.
   * - Settling after an electrode pop
     - 30 mV step with 5 ms of fs, time outside the 0.25 V band
     - 0 ms
     - 0 ms
     - 0 ms
     - 50 ms (own)
     - ext.
   * - Output after fast settle
     - setting 1000, worst of 20 samples, from vref
     -
     - 0.117 V
     -
     - 0.25 V (own)
     - ext.
   * - Fast-settle loop phase margin
     - setting 1000, fs high, Tian's method
     - 88.5 deg
     - 89.2 deg
     - 87.8 deg
     - 45 deg (own)
     - ext.
   * - fsi pulse after power-up
     - settle_ctl with the bias block
     - 14.87 ms
     - 13.58 ms
     - 15.73 ms
     - 5 to 50 ms (own)
     - schematic
   * - fsi pulse after a gain-pin edge
     - each of a rising and a falling edge of 10 ns
     - 15.11 to 15.15 ms
     - 13.74 to 13.80 ms
     - 16.04 to 16.08 ms
     - 5 to 50 ms (own)
     - schematic
   * - Output range at setting 10
     - least excursion from vref within 10 mV of the tone, either direction and offset sign
     - 0.648 V
     - 0.359 V
     - 0.522 V
     - 0.35 V (own)
     - ext.

A limit marked (own) is the project's own, beyond the specification (signoff/bodia.toml); the fast-settle figures are those of Fast settle above, and a settling time of 0 ms means that the output never left the band.

The held and settled gains at setting 1000 differ by 0.7 percent at tt and 1.5 percent at ff_hot, because the servo still acts at 10 Hz there, so the held rows stand in where no settled state exists and are not a substitute.

Each drawn block alone, extracted with the bias block of its testbench, same run, with Magic DRC and netgen LVS clean: the INA's gain 9.998, 9.998 and 9.994 at tt, ss_cold and ff_hot (signoff/ina.toml, limit 9.8 to 10.2); the gain stage's gain at setting 1000 99.993, 99.992 and 99.984 (signoff/pga.toml, limit 99 to 101); the low-pass's -3 dB frequency 144.1, 118.7 and 179.2 Hz (signoff/lpf.toml, limit 135 to 165 Hz, missed at ss_cold and ff_hot and pending) and its attenuation at 500 Hz 21.69, 25.05 and 17.92 dB (at least 12 dB).

Behavioural model
-----------------

models/bodia.va is a Verilog-A model of the whole front end with the same ports, compiled with OpenVAF for ngspice. It is continuous-time. It carries the gain of each setting, the INA's common-mode gain, the low-pass pole pair, the servo as an integrator, input-referred white and 1/f noise, input-referred offset and clipping at the measured output swing. Its parameters come from block simulations at the same corner, which the model bench makes and fits on every sign-off run. The figures below were printed by that bench in the sign-off run named under Electrical characteristics, with the INA, the gain stage and the low-pass extracted and the other blocks schematic.

.. list-table:: Fitted parameters
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Block run
   * - gina, INA gain at 10 Hz (inverting)
     - 9.9977
     - 9.9977
     - 9.9936
     - INA, extracted, loaded by the PGA
   * - acm_ina, INA common-mode gain at 60 Hz
     - 4.71e-5
     - 4.99e-5
     - 1.07e-4
     - INA, extracted, nominal devices
   * - gpga_1 / 5 / 10 / 50 / 100
     - 1.0000 / 5.0000 / 9.9999 / 49.998 / 99.994
     - 1.0000 / 5.0000 / 9.9999 / 49.998 / 99.993
     - 1.0000 / 5.0000 / 9.9999 / 49.996 / 99.984
     - PGA with the decoder, extracted, loaded by the low-pass
   * - f0_hz, q, glpf
     - 143.8 Hz, 0.708, 1.000
     - 118.3 Hz, 0.710, 1.000
     - 179.2 Hz, 0.706, 1.000
     - low-pass, extracted, fit of its ac response
   * - tau_servo_s
     - 4749 s
     - 1.23e6 s (by parts)
     - 22.24 s
     - servo
   * - tau_fs_s, fast-settle integrator, fs high
     - 32.5 us
     - 69.4 us
     - 20.2 us
     - servo in fast settle (benches/model/servo_fs.sp)
   * - servo_kp, feed-through to ref at 10 Hz
     - 7.27e-5
     - 7.58e-5 (by parts)
     - -1.15e-4
     - servo
   * - en_white_v, fc_flicker_hz
     - 68.8 nV/rtHz, 50.0 Hz
     - 65.0 nV/rtHz, 54.0 Hz
     - 76.7 nV/rtHz, 46.3 Hz
     - INA and PGA, .noise at setting 1000, fit over 0.5 to 100 Hz
   * - vos_in_v
     - 0.4 uV
     - -6.1 uV
     - 7.1 uV
     - INA, PGA and low-pass operating points, nominal devices
   * - ina_low_v to ina_high_v
     - 0.007 to 1.721 V
     - 0.006 to 1.638 V
     - 0.009 to 1.797 V
     - INA, DC sweep
   * - pga_low_v to pga_high_v
     - 0.000 to 1.798 V
     - 0.000 to 1.708 V
     - 0.000 to 1.888 V
     - PGA at stage gain 100, DC sweep
   * - out_low_v to out_high_v
     - 0.000 to 1.799 V
     - 0.000 to 1.709 V
     - 0.000 to 1.889 V
     - low-pass, DC sweep
   * - Chain gain at 10 Hz, setting 1000, transistors
     - 992.60
     - 992.30
     - 1014.3
     - the whole chain (main_tone's transient, +30 mV offset)
   * - Model gain, same transient
     - 992.54
     - 992.22
     - 1013.8
     - model
   * - Agreement (model_agreement, limit 0.2 dB)
     - 0.0005 dB
     - 0.0006 dB
     - 0.0043 dB
     -

The low-pass inverts, so the output stage's swing reaches the chain's output through the PGA's: with the PGA's output at 0 V, the output is 2 VREF, 1.5 V, which is where the chain stops in the recorded output-range run.

The model's own figures differ from the chain's in these ways. The common-mode gain is that of nominal devices and carries no phase, so the model's CMRR (about 106 dB at tt) is far above the chain's worst mismatch sample (81.0 dB at ff_hot), and the offset is the nominal devices' systematic offset only. The noise covers the INA and the PGA at setting 1000, without the electrodes, the servo or the low-pass. The servo senses a copy of the low-pass ahead of every clipping, so the model does not reproduce recovery from a clipped output. The follower input range of the PGA at setting 10 is not modelled. Supply current is not modelled, and only out (through 10 ohm) and ibias carry current.

On the 30 s synthetic record at tt, setting 1000 (5 uV of alpha at 10 Hz, delta below 4 Hz, 100 mVpp of 60 Hz interference, 30 mV of electrode offset, input-referred noise drawn from the fitted density with a fixed seed, and a 30 mV electrode pop at 15 s with 5 ms of fs), the recovered alpha SNR in the 8 to 13 Hz band is 19.33 dB before the pop and 20.69 dB after it, each the source's own within 0.01 dB. The output stays within 0.25 V of vref through the pop (largest excursion 75 mV). `make record` on the tree of commit 3597e53; Recorded runs, section Synthetic record, states how it is measured.

Gain decoder
------------

The decoder that drives the PGA's transmission gates is static CMOS in the product (cells/gain_decode.spice), drawn from kit devices inside the gain stage's layout (layout/gain_decode.py). rtl/gain_decode.sv is its logic view, equal to it for all eight codes.

.. list-table::
   :header-rows: 1

   * - Code g2 g1 g0
     - Asserted select
   * - 000
     - sel_1
   * - 001
     - sel_5
   * - 010
     - sel_10
   * - 011
     - sel_50
   * - 1xx
     - sel_100

Each sel_*_b is the complement of its select. The RTL's self-checking testbench (rtl/tb/gain_decode_tb.sv) steps from every code to every code and checks all ten outputs against the table that benches/decode.sp holds the transistor decoder to, and a test in tests/ checks that the two tables are the same. A reset test starts with the pins undriven and fails on any unknown or floating output once they are driven. Both run in Icarus Verilog.

The stock OpenROAD flow on sky130hd routes the decoder on a 60 x 60 um die (flow/). It is combinational, so it is timed with a 10 ns virtual clock and 2 ns input and output delays, at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 percent derate. The kit has no sky130hd view inside the product's supply and temperature range, so both corners lie outside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Testbench and reset-test failures
     - 0
     - 0
   * - Worst setup slack
     - 3.251 ns
     - at least 0
   * - Worst hold slack
     - 0.530 ns
     - at least 0
   * - Routing, DRC and antenna violations
     - 0
     - 0

The figures come from the logic and flow benches of the same sign-off run. The flow's own LVS step is not run, because it fails as installed, and no gate-level simulation or equivalence check of the routed netlist is made.

Area
----

The INA, the gain stage, the low-pass, the op-amp and the bias block are drawn, and their areas are measured from the layout. The servo's network and settle_ctl are not drawn yet, and their areas are estimates: the sum of the devices' drawn-size areas times the packing factor of the drawn INA's resistor array. The table is generated by `python3 -m bodia.area` after `make layout`, on the tree of commit 2fd898e.

.. list-table::
   :header-rows: 1

   * - Block
     - Area, mm2
     - Source
   * - ina
     - 0.249
     - drawn, measured
   * - pga
     - 0.098
     - drawn, measured
   * - lpf
     - 0.184
     - drawn, measured
   * - servo
     - 0.111
     - opamp drawn, servo_net estimated
   * - bias
     - 0.015
     - drawn, measured
   * - settle_ctl
     - 0.021
     - estimated
   * - total, without top-level wiring
     - 0.678
     - packing factor 1.70

Recovery and output range
-------------------------

Recovery is the fast settle's (section Fast settle). These figures come from the recorded runs (Recorded runs, sections Power-up, gain change and electrode pop, Gain-code step, Power-up from any state and Output range), each made by `signoff sim` on runs/records.toml with the INA schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Event
     - Figure
     - Run
   * - Power-up, setting 1000, either offset sign
     - output within 0.25 V of vref 2.70 to 3.55 ms after the ramp at tt, ss_cold, sf and fs
     - tree of commit b533de7
   * - Power-up with p and m at 0 V or vdd in each of four ways
     - within 0.25 V after at most 3.25 ms, at tt, ss_cold, ff_hot, sf and fs
     - tree of commit 661bfd8
   * - Gain step from 10 to 1000, tt, 20 mismatch samples
     - largest excursion 0.0028 to 0.155 V, never out of the 0.25 V band
     - tree of commit b533de7
   * - 30 mV electrode pop with 5 ms of fs
     - largest excursion 0.05 to 0.12 V, never out of the band, at tt, ss_cold, sf and fs
     - tree of commit b533de7

Before fast settle was built, power-up took 1912 s at tt and had not recovered after 3e6 s at ss_cold (tree of commit f45a614).

.. list-table:: Output range at ss_cold, 10 Hz, the narrower offset sign
   :header-rows: 1

   * - Setting
     - Low
     - High
   * - 10
     - 0.39 V
     - 1.50 V
   * - 50 to 1000
     - 0 V
     - 1.51 V

The range is where the output follows its source within 10 mV on its way out from vref (make range, tree of commit b755753). At setting 10 the PGA is a follower whose PMOS input pair tracks only to about 1.15 V at ss_cold and 1.71 V, so the INA output, and with it the output's low side, stops there: the output reaches 0.39 V, 0.36 V below vref. The row range_10 holds this excursion to at least 0.35 V at every corner. At every other setting the output reaches the 0 V rail and about 0.2 V under the 1.71 V supply. After a clip the low-pass takes a few milliseconds to rejoin the signal within 10 mV.

Limits of use
-------------

- An electrode step does not start a fast-settle pulse by itself, because nothing inside detects it. Without a pulse on fs the output stays at a rail until the servo's stacks catch up, about half an hour at tt and more than 35 days at ss_cold. The system must drive fs after a pop or a lead change.
- After fast settle the output is left up to about 0.12 V from vref at setting 1000 by the op-amps' offsets, which reduces the signal's headroom by that much, and at ss_cold, with mismatch, the output then drifts out of the 0.25 V band within hours and can reach the rail, so out_dc fails there.
- While fsi is high, for 10.6 to 20.4 ms after power-up, a supply dip or a gain change, the output carries no signal below a few kilohertz.
- A slow edge on a gain pin can start no fast-settle pulse (a g0 edge falling over 100 us fails to at tt and ss_cold), so the system must drive fs after such a gain change.
- A supply dip that stays above about 1.0 V does not re-arm the power-on pulse; one to 0.4 V for 10 us or to 0.7 V for 1 ms does at every corner run.
- At setting 10 the output's low side ends about 0.36 V below vref at ss_cold, where the PGA's follower input stops at about 1.15 V.
- The high-pass corner at setting 1000 spreads from 0.727 Hz at ff_hot to millihertz at tt and below at ss_cold. The band below 0.5 Hz is therefore not defined.
- The small-signal figures at ss_cold are stand-ins with the servo held at its operating point, because ngspice finds no settled servo state at that corner. The servo corner, CMRR and the normal loops' phase margins have no transistor figure there; the fast-settle loop's margin has (fs_loop bench).
- CMRR is set by resistor mismatch in the difference amplifier and is untrimmed. The 70 dB limit holds over 20 mismatch samples, which is a short run, not a yield figure.
- The electrode impedances are taken as equal. An imbalance between the two electrodes converts common-mode interference to a differential signal ahead of the INA, and no figure here includes it.
- The areas of the servo and settle_ctl are estimates until they are drawn.

Plots
-----

The plots are made by `make plots` (bodia/plots.py) on the tree of commit 3597e53, after `make record`, and the layout plots by `make layout`.

.. figure:: plots/ac.png

   Frequency response at the five settings, transistor chain from the servo's settled state at tt, INA, gain stage and low-pass extracted (the ac bench). The gains at 10 Hz are 9.998, 49.97, 99.91, 498.1 and 992.6, and the high-pass corner falls a hundredfold from setting 1000 to setting 10.

.. figure:: plots/noise.png

   Input-referred noise density at setting 1000 with the electrodes, transistor chain from the settled state at tt, INA, gain stage and low-pass extracted (the noise bench): 1.372 uVrms from 0.5 to 100 Hz.

.. figure:: plots/fast_settle.png

   Fast settle at tt, setting 1000, transistor chain with the INA, the gain stage and the low-pass extracted (the fast bench): power-up from a dead circuit with the power-on pulse alone, and a 30 mV electrode pop with 5 ms of fs from the pin, at both offset signs. After the 1 ms supply ramp the output runs to 0.78 V and 0.91 V from vref and is within 0.25 V of it 2.7 and 2.9 ms after the ramp, while the pulse lasts 14.8 to 14.9 ms. The pop moves the output by 64 and 71 mV, so it never leaves the band.

.. figure:: plots/record.png

   The 3 s before the electrode pop of the 30 s synthetic record at tt, setting 1000, on the fitted model (`make record`), and the spectrum of the recovered output around 10 Hz over the 7 to 15 s window.

.. figure:: ina_layout.png

   The drawn INA: A1, A2 and A3 with the common-centroid resistor array, 435.2 x 572.0 um.

.. figure:: pga_layout.png

   The drawn gain stage, 447.1 x 219.8 um: the op-amp (left), the decoder's gates above it, the string of 53 strips with a dummy at each end in its guard ring (right), the tap switches above the string and the 1.5 pF lead capacitor beside it.

.. figure:: lpf_layout.png

   The drawn low-pass, 617.5 x 298.0 um: the op-amp (left) and the 90 MIM units in one common-centroid array over the resistor row (right).

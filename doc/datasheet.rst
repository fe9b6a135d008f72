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
     - static gain select, CMOS levels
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

The pins are static. A gain change moves the output by the low-pass op-amp's offset times the change in PGA gain, and the servo removes that step at its own rate (see Recovery).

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

@@BANDS@@

Electrical characteristics
--------------------------

@@CHARACTERISTICS@@

Behavioural model
-----------------

models/bodia.va is a Verilog-A model of the whole front end with the same ports, compiled with OpenVAF for ngspice. It is continuous-time. It carries the gain of each setting, the INA's common-mode gain, the low-pass pole pair, the servo as an integrator, input-referred white and 1/f noise, input-referred offset and clipping at the measured output swing. Its parameters come from block simulations at the same corner, which the model bench makes and fits on every sign-off run.

@@MODEL@@

Gain decoder
------------

The decoder that drives the PGA's transmission gates is static CMOS in the product (cells/gain_decode.spice). rtl/gain_decode.sv is its logic view, equal to it for all eight codes.

@@LOGIC@@

Area
----

The INA, the op-amp and the bias block are drawn, and their areas are measured from the layout. The other networks are not drawn yet, and their areas are estimates: the sum of the devices' drawn-size areas times the packing factor of the drawn INA's resistor array. Generated by `python3 -m bodia.area` after `make layout`.

@@AREA@@

Recovery and output range
-------------------------

@@RECOVERY@@

Limits of use
-------------

@@LIMITS@@

Plots
-----

@@PLOTS@@

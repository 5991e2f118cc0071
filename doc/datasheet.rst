stopnotch datasheet
===================

stopnotch is a clock-tunable eight-path passive notch filter for a 50 Ohm single-ended RF input on IHP SG13G2. A clock at 8·fs places a notch of at least 15 dB at fs anywhere from 100 to 450 MHz, for example on a 433 MHz transmitter while the receiver listens at 402 to 405 MHz. Each path is a switch, a 20 pF MIM capacitor and a second switch in series between RFIN and RFOUT. A self-recovering one-hot ring counter and eight tapered phase drivers close one path per clock period. A test mode measures every switch four-wire through a transmission-gate mux. The block diagram is in the README.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V)
   * - RFIN, RFOUT
     - analog
     - 50 Ohm ports, AC-coupled off chip (1 nF in every bench), DC level 0.075·VDD set on chip
   * - CLK
     - input
     - CMOS clock at 8·fs, 0.8 to 3.6 GHz
   * - RESET_N
     - input
     - asynchronous reset, active low
   * - TEST
     - input
     - high selects test mode
   * - STROBE
     - input
     - steps the switch under test on its rising edge, at most one edge per 5 ns
   * - FORCE_P, FORCE_N, SENSE_P, SENSE_N
     - analog
     - four-wire force (about 1 mA) and sense pins

Operating conditions are 1.08 to 1.32 V and -20 to 85 °C.

Operation
---------

Release RESET_N with TEST low and CLK running. The ring loads one hot stage and the notch settles within about seven envelope time constants (14 to 24 ns each), about 160 ns. CLK must run whenever RUN is high (RESET_N high and TEST low), because the counter's dynamic state leaks away within microseconds when the clock stops. If the ring ever holds no hot stage or two, it returns to one within 16 clock cycles.

For test mode, stop CLK and raise TEST. Switch 0 (S1 of path 0) is selected at once, and each STROBE edge steps to the next in the order S1 of paths 0 to 7, then S2 of paths 0 to 7. Force about 1 mA into FORCE_P with FORCE_N at the port level and read SENSE_P minus SENSE_N. When TEST falls every select clears without a STROBE edge, and the ring restarts once CLK runs.

Performance
-----------

Every figure is the worst over the corners (tt, slow_cold, slow_hot, fast_hot), clock rates and mismatch samples of its row, from ``signoff run`` in the clean-clone CI run of commit 2c9e4f4 (``.ci/run``, 35.6 minutes). Whole-filter benches simulate the notch core from its extracted layout and the counter, drivers and wiring from schematics with estimated wire loads. Model figures come from the Python model built from block runs at the same corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Rejection at fs = 400 MHz, typical
     - ≥ 15 dB
     - 23.34 dB
     - tt
     - extracted core
   * - Rejection at fs = 400 MHz
     - ≥ 15 dB
     - 19.82 dB
     - fast_hot
     - extracted core
   * - Rejection at fs = 100 and 450 MHz
     - ≥ 12 dB
     - 19.58 dB
     - fast_hot, 450 MHz
     - extracted core
   * - Insertion loss at fs ± 60 MHz
     - ≤ 3.5 dB
     - 2.78 dB
     - slow_hot, 400 MHz
     - extracted core
   * - S11 at fs ± 60 MHz
     - ≤ -8 dB
     - -9.22 dB
     - slow_hot, 450 MHz
     - extracted core
   * - IIP3, tones at fs + 60 and fs + 80 MHz
     - ≥ +8 dBm
     - +9.95 dBm
     - slow_cold, 450 MHz
     - extracted core
   * - Four-wire switch match, 8 samples
     - ≤ 15 %
     - 2.41 %
     - fast_hot
     - extracted core
   * - Power at fs = 400 MHz
     - ≤ 10 mW
     - 9.55 mW
     - tt
     - extracted core
   * - Rejection with mismatch, 4 samples
     - ≥ 15 dB
     - 23.14 dB
     - tt
     - extracted core
   * - Phase errors after reset and after test mode
     - 0
     - 0
     - every corner
     - extracted core, routed controller
   * - Model notch depth against the transistors
     - ≤ 2 dB
     - 1.00 dB
     - tt and slow_cold
     - model and extracted core
   * - Controller bench failures
     - 0
     - 0
     - RTL
     - cocotb in Icarus
   * - Controller setup and hold slack, 5 % derate
     - ≥ 0 ns
     - 0.020 and 0.267 ns
     - slow and fast Liberty
     - routed controller
   * - Controller routing violations
     - 0
     - 0
     -
     - routed controller
   * - Noise figure (stretch, estimate)
     - ≤ 4 dB
     - 1.58 dB
     - tt, 400 MHz
     - model

.. image:: datasheet_s21.png
.. image:: datasheet_rejection.png
.. image:: datasheet_fourwire.png
.. image:: notch_core_layout.png

The plots are written by ``doc/plots.py`` (``make plots``) from the same CI run: the model curve at tt with the transistor points at fs and fs ± 60 MHz, rejection against fs with the transistor points of every corner, and the four-wire resistances of mismatch sample 1.

Blocker, noise, harmonics and wiring
------------------------------------

The largest blocker at fs = 433 MHz for 1 dB of compression of a -40 dBm wanted tone at 403 MHz is -3.9 dBm at slow_cold. At fast_hot the wanted tone keeps within 1 dB up to 0 dBm, but the notch itself gives way above about -4 dBm (``make blocker``, schematic core, design note on the blocker).

The noise figure is an estimate from the model, not a simulation: thermal noise of the source and of the switches (from the measured switch resistance, not from ``.noise``) folded over 1024 harmonics. It is 1.27 to 2.38 dB over the corners at fs = 400 MHz, the worse of fs ± 60 MHz, and 1.56 dB at 403.5 MHz with fs = 433 MHz (tt).

The single-ended filter also notches near 2·fs and 3·fs (model at tt: 15.6 and 10.6 dB at fs = 400 MHz), and inputs near 7·fs and 9·fs fold onto fs at -20.3 and -21.5 dB. Avoid these clock rates for the 402 to 405 MHz band (model records, ``make model-records``):

.. list-table::
   :header-rows: 1

   * - fs (MHz)
     - Cause
   * - 100.0 to 103.8
     - notch near 4·fs costs more than 1 dB in the band (clock spur at 4·fs from 100.5 to 101.25)
   * - 128.8 to 139.3
     - notch near 3·fs (clock spur at 3·fs from 134 to 135)
   * - 192.8 to 209.8
     - notch near 2·fs (clock spur at 2·fs from 201 to 202.5)
   * - 402 to 405
     - the clock at fs itself in the band

The extraction holds capacitance only. The layout script's hand estimate of wire resistance is 0.482 to 0.492 Ohm per path (0.77 to 0.78 Ohm with the switches' finger metal), and each phase line has 2.88 Ohm to S1 and 3.63 Ohm to S2 inside the core.

Not measured
------------

Wire resistance is not simulated. The counter, drivers and controller are not drawn. Noise is not simulated. Blocker compression longer than 180 ns and the blocker on the drawn core were not run. The four-wire bench in CI uses the controller's RTL; the routed controller ran in a four-wire record once per corner. Open items are listed in ``signoff/pending``.

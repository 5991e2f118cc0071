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
     - CMOS clock at 8·fs, 0.8 to 3.6 GHz, 0 to VDD with 50 % duty and edges of about 30 ps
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

Operating conditions are 1.08 to 1.32 V and -20 to 85 °C. Every figure below is judged at these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 °C
     - typical
   * - slow_cold
     - slow (ss)
     - 1.08 V
     - -20 °C
     - worst case (wcs)
   * - slow_hot
     - slow (ss)
     - 1.08 V
     - 85 °C
     - worst case (wcs)
   * - fast_hot
     - fast (ff)
     - 1.32 V
     - 85 °C
     - best case (bcs)

Operation
---------

Release RESET_N with TEST low and CLK running. The ring loads one hot stage and the notch settles within about seven envelope time constants (14 to 24 ns each), about 160 ns. CLK must run whenever RUN is high (RESET_N high and TEST low), because the counter's dynamic state leaks away within microseconds when the clock stops. If the ring ever holds no hot stage or two, it returns to one within 16 clock cycles.

For test mode, stop CLK and raise TEST. Switch 0 (S1 of path 0) is selected at once, and each STROBE edge steps to the next in the order S1 of paths 0 to 7, then S2 of paths 0 to 7. Force about 1 mA into FORCE_P with FORCE_N at the port level and read SENSE_P minus SENSE_N. When TEST falls every select clears without a STROBE edge, and the ring restarts once CLK runs.

Performance
-----------

Every figure is the worst over the corners, clock rates and mismatch samples of its row. Whole-filter benches simulate the notch core from its extracted layout (Magic's capacitance, fingers merged), and the counter, the drivers, the decoupling and the wiring between them from schematics with estimated wire loads, so ``signoff`` labels these figures as schematic ones. Every whole-filter bench feeds the filter through the package model below. Model figures come from the Python model built from block runs at the same corner.

.. results begin
.. results end

.. image:: datasheet_s21.png
.. image:: datasheet_rejection.png
.. image:: datasheet_power.png
.. image:: datasheet_fourwire.png
.. image:: notch_core_layout.png

The plots are written by ``doc/plots.py`` (``make plots``) from the same CI run and the model records: the model curve at tt with the transistor points at fs and fs ± 60 MHz, rejection against fs from models built from block runs at each plotted fs with the transistor points of every corner, power against fs at every corner, and the four-wire resistances of mismatch sample 1.

Power, supply and clock lines
-----------------------------

.. grids begin
.. grids end

The clock lines are read at RFIN across the 50 Ohm source (the antenna side of the board's coupling capacitor) and at RFOUT across the 50 Ohm load, with every tone off. Every 1/(8·fs) one path's switches open and the next path's close, and the channel charge of that exchange reaches both ports, so the lines at 8·fs and 16·fs are the largest. The non-overlap gap that the notch needs keeps the two edges apart, so the single-ended filter cannot cancel them. Against the receiver spurious limits of short-range devices (-57 dBm below 1 GHz, -47 dBm above), the board must add the difference between the line in these tables and the limit, between RFIN and the antenna: up to about 22 dB above 1 GHz, and about 12 dB below 1 GHz at fs = 100 MHz, where 8·fs lies below 1 GHz.


Integration
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Core area (switches, capacitor array, bias, test mux)
     - 614.4 × 501.7 um (0.308 mm²)
     - drawn core
   * - Decoupling (``spice/decap.spice``)
     - 39 pF across the supply and two sections of 23.4 pF behind 10.2 Ohm, 0.057 mm² of MIM, not drawn
     - schematic
   * - Port capacitance, each of RFIN and RFOUT, with the conducting path's plates
     - 1.29 pF at tt
     - ``port_capacitance`` record on the extracted core
   * - CLK input capacitance, with 200 um of input wiring
     - 58 fF at tt
     - ``clock_input`` record, schematic counter
   * - Package model in every whole-filter bench
     - VDD through 1 nH and 0.1 Ohm, VSS through 0.3 nH and 0.05 Ohm to the board ground that the RF source and load share
     - bench
   * - Supply impedance seen by the die through the package
     - peak 11.1 Ohm at 0.50 GHz, 5.0 Ohm at 0.8 GHz, 1.0 Ohm at 3.6 GHz (tt)
     - ``supply_impedance`` record, schematic
   * - Largest blocker at fs = 433 MHz for 1 dB compression of a -40 dBm wanted tone at 403 MHz
     - -3.9 dBm at slow_cold, on the one-column core before the package model (not rerun on this design)
     - ``make blocker`` record
   * - Touchstone files of the model at fs = 100, 400 and 450 MHz
     - ``doc/touchstone/``, 50 MHz to 4 GHz, tt
     - model built from block runs at each fs (``make model-records``)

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

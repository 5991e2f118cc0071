stopnotch datasheet
===================

stopnotch is a clock-tunable eight-path passive notch filter for a 50 Ohm single-ended RF input on IHP SG13G2. A clock at 8·fs places a notch of at least 15 dB at fs anywhere from 100 to 450 MHz, for example on a 433 MHz transmitter while the receiver listens at 402 to 405 MHz. Each path is a switch, a 20 pF MIM capacitor and a second switch in series between RFIN and RFOUT. A one-hot ring counter and eight tapered phase drivers close one path per clock period. A test mode measures every switch four-wire through a transmission-gate mux. The block diagram is in the README.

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
     - asynchronous reset, active low; hold it low until VDD is up and CLK runs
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

Release RESET_N with TEST low and CLK running. The ring loads one hot stage and the notch settles within about seven envelope time constants (14 to 24 ns each), about 160 ns. CLK must run whenever RUN is high (RESET_N high and TEST low), because the counter's dynamic state leaks away within microseconds when the clock stops. An empty ring, or two ones four stages apart, returns to one hot stage within 16 clock cycles. Two ones in adjacent stages stay at the slow corners, so hold RESET_N low until VDD is up and CLK runs, and pulse it low to restart the ring.

For test mode, stop CLK and raise TEST. Switch 0 (S1 of path 0) is selected at once, and each STROBE edge steps to the next in the order S1 of paths 0 to 7, then S2 of paths 0 to 7. Force about 1 mA into FORCE_P with FORCE_N at the port level and read SENSE_P minus SENSE_N. When TEST falls every select clears without a STROBE edge, and the ring restarts once CLK runs.

Performance
-----------

Every figure is the worst over the corners, clock rates and mismatch samples of its row. Whole-filter benches simulate the notch core from its extracted layout (Magic's capacitance, fingers merged, the layout script's wire resistances at the switch terminals), and the counter, the drivers, the decoupling and the wiring between them from schematics with estimated wire loads, so ``signoff`` labels these figures as schematic ones. Every whole-filter bench feeds the filter through the package model below. Model figures come from the Python model built from block runs at the same corner.

.. results begin

From the clean-clone CI run of commit 489bd34 (.ci/run on 8 cores) (``spec/values.csv``), written by ``doc/results.py``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Kind
   * - Notch rejection at fs = 400 MHz against fs + 60 MHz, typical
     - ≥ 15 dB
     - 24.22 dB
     - tt, 400 MHz
     - limit, schematic
   * - Notch rejection at fs = 400 MHz against fs + 60 MHz
     - ≥ 15 dB
     - 22.18 dB
     - fast_hot, 400 MHz
     - limit, schematic
   * - Notch rejection at fs = 100 MHz and 450 MHz against fs + 60 MHz
     - ≥ 12 dB
     - 21.83 dB
     - fast_hot, 450 MHz
     - limit, schematic
   * - Insertion loss at fs - 60 MHz and fs + 60 MHz, worse of the two
     - ≤ 3.5 dB
     - 3.08 dB
     - slow_hot, 450 MHz
     - limit, schematic
   * - S11 at fs - 60 MHz and fs + 60 MHz, worse of the two
     - ≤ -8 dB
     - -8.903 dB
     - slow_hot, 450 MHz
     - limit, schematic
   * - Two-tone IIP3, tones at fs + 60 and fs + 80 MHz, product at fs + 100 MHz
     - ≥ 8 dBm
     - 10.04 dBm
     - slow_cold, 450 MHz
     - limit, schematic
   * - Four-wire switch resistance in test mode, worst deviation from the mean of its eight, untrimmed
     - ≤ 15 %
     - 2.831 %
     - fast_hot, sample, 1
     - limit, schematic
   * - Supply power at fs = 400 MHz, typical
     - ≤ 10 mW
     - 8.751 mW
     - tt, 400 MHz
     - limit, schematic
   * - Notch rejection at fs = 400 MHz with device mismatch
     - ≥ 15 dB
     - 24.05 dB
     - tt, 400 MHz, sample, 2
     - limit, schematic
   * - Phase errors after reset release, clock at 3.6 GHz
     - ≤ 0
     - 0
     - tt, 450 MHz
     - limit, schematic
   * - Model notch depth against the transistors at fs = 400 MHz
     - ≤ 2 dB
     - 1.071 dB
     - fast_hot, 400 MHz
     - limit, schematic
   * - Controller bench failures, reset test included
     - ≤ 0
     - 0
     - tt
     - limit, configured
   * - Controller worst setup slack, slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.0201 ns
     - tt
     - limit, configured
   * - Controller worst hold slack, slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.2673 ns
     - tt
     - limit, configured
   * - Controller routing violations
     - ≤ 0
     - 0
     - tt
     - limit, configured
   * - Notch rejection at fs = 400 MHz, typical
     - ≥ 20 dB
     - 24.22 dB
     - tt, 400 MHz
     - stretch, schematic
   * - Model noise-figure estimate in the passband
     - ≤ 4 dB
     - 1.758 dB
     - tt, 400 MHz
     - stretch, schematic
   * - Insertion loss at fs - 60 and fs + 60 MHz in the model built from the block runs, worse of the two
     - ≤ 3.5 dB
     - 2.919 dB
     - slow_hot, 400 MHz
     - limit, schematic
   * - Notch rejection at fs = 400 MHz against fs + 60 MHz in the model built from the block runs
     - ≥ 15 dB
     - 23.37 dB
     - fast_hot, 400 MHz
     - limit, schematic
   * - Controller outputs on transistors in test mode: the held path, the selects and RUN after each strobe and after TEST falls
     - ≤ 0
     - 0
     - tt, 450 MHz
     - limit, schematic
   * - Supply power at fs = 400 MHz, typical, against the 8 mW design target
     - ≤ 8 mW
     - 8.751 mW
     - tt, 400 MHz
     - limit, schematic
   * - Supply power at fs = 450 MHz, typical, against the 9 mW design target
     - ≤ 9 mW
     - 9.78 mW
     - tt, 450 MHz
     - limit, schematic
   * - Supply power at every fs and corner of the notch rows, against the typical row's 10 mW
     - ≤ 10 mW
     - 12.6 mW
     - fast_hot, 450 MHz
     - stretch, schematic
   * - Four-wire switch resistance in test mode, worst deviation from the mean of its eight, nominal devices
     - ≤ 15 %
     - 0.4036 %
     - slow_hot
     - limit, schematic
   * - Periods without exactly one hot phase, from 16 clock cycles after a start with no one in the ring
     - ≤ 0
     - 0
     - tt, case=1
     - limit, schematic
   * - Periods without exactly one hot phase, from 16 clock cycles after a start with two ones in the ring
     - ≤ 0
     - 0
     - tt, case=2
     - limit, schematic
   * - Periods without exactly one hot phase, from 16 clock cycles after a start with the first synchroniser node at mid-rail
     - ≤ 0
     - 0
     - tt, case=3
     - limit, schematic
   * - Periods without exactly one hot phase, from 16 clock cycles after the start and after a 1 us clock stop
     - ≤ 0
     - 0
     - tt, case=4
     - limit, schematic
   * - On-die VDD less VSS at the drivers through the package model, peak to peak from 70 ns after the clock starts to the end of the run
     - ≤ 60 mV
     - 46.74 mV
     - fast_hot, 100 MHz
     - limit, schematic
   * - Worst line at a multiple of fs below 1 GHz at RFIN, into the 50 Ohm source, every tone off
     - ≤ -57 dBm
     - -46.15 dBm
     - slow_hot, 100 MHz
     - stretch, schematic
   * - Worst line at a multiple of fs below 1 GHz at RFIN, into the 50 Ohm source, every tone off, with device mismatch
     - ≤ -57 dBm
     - -58.54 dBm
     - tt, 400 MHz, sample, 2
     - stretch, schematic
   * - Worst line at a multiple of fs from 1 GHz to 16 fs at RFIN, into the 50 Ohm source, every tone off
     - ≤ -47 dBm
     - -24.45 dBm
     - tt, 450 MHz
     - stretch, schematic
   * - Worst line at a multiple of fs from 1 GHz to 16 fs at RFIN, into the 50 Ohm source, every tone off, with device mismatch
     - ≤ -47 dBm
     - -27.54 dBm
     - tt, 400 MHz, sample, 3
     - stretch, schematic
   * - Worst line at a multiple of fs below 1 GHz at RFOUT, into the 50 Ohm load, every tone off
     - ≤ -57 dBm
     - -46.09 dBm
     - slow_hot, 100 MHz
     - stretch, schematic
   * - Worst line at a multiple of fs below 1 GHz at RFOUT, into the 50 Ohm load, every tone off, with device mismatch
     - ≤ -57 dBm
     - -58.11 dBm
     - tt, 400 MHz, sample, 2
     - stretch, schematic
   * - Worst line at a multiple of fs from 1 GHz to 16 fs at RFOUT, into the 50 Ohm load, every tone off
     - ≤ -47 dBm
     - -24.42 dBm
     - tt, 450 MHz
     - stretch, schematic
   * - Worst line at a multiple of fs from 1 GHz to 16 fs at RFOUT, into the 50 Ohm load, every tone off, with device mismatch
     - ≤ -47 dBm
     - -27.57 dBm
     - tt, 400 MHz, sample, 3
     - stretch, schematic

.. results end

.. image:: datasheet_s21.png
.. image:: datasheet_rejection.png
.. image:: datasheet_power.png
.. image:: datasheet_fourwire.png
.. image:: notch_core_layout.png

The plots below were not yet redrawn for this design: they still show the earlier one-column core and counter (CI run of commit 2c9e4f4), apart from the layout picture. ``doc/plots.py`` (``make plots``) redraws them from a CI run and the model records: the model curve at tt with the transistor points at fs and fs ± 60 MHz, rejection against fs from models built from block runs at each plotted fs with the transistor points of every corner, power against fs at every corner, and the four-wire resistances of mismatch sample 1.

Power, supply and clock lines
-----------------------------

.. grids begin

From the clean-clone CI run of commit 489bd34 (.ci/run on 8 cores), written by ``doc/results.py``. Each figure is the nominal run's, from the extracted core with the counter and drivers from schematics.

Supply power (mW)

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz
     - 400 MHz
     - 450 MHz
   * - tt
     - 2.23
     - 8.75
     - 9.78
   * - slow_cold
     - 1.74
     - 6.74
     - 7.51
   * - slow_hot
     - 1.73
     - 6.69
     - 7.44
   * - fast_hot
     - 2.87
     - 11.23
     - 12.60

Supply bounce at the drivers, peak to peak (mV)

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz
     - 400 MHz
     - 450 MHz
   * - tt
     - 34.56
     - 18.14
     - 17.48
   * - slow_cold
     - 25.29
     - 13.18
     - 11.37
   * - slow_hot
     - 24.93
     - 12.85
     - 10.94
   * - fast_hot
     - 46.74
     - 25.44
     - 26.39

Worst clock line at RFIN below 1 GHz (dBm)

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz
     - 400 MHz
     - 450 MHz
   * - tt
     - -56.04
     - -70.44
     - -71.34
   * - slow_cold
     - -46.43
     - -76.49
     - -71.30
   * - slow_hot
     - -46.15
     - -76.92
     - -76.58
   * - fast_hot
     - -62.08
     - -65.42
     - -63.93

Worst clock line at RFIN from 1 GHz to 16 fs (dBm)

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz
     - 400 MHz
     - 450 MHz
   * - tt
     - -44.29
     - -27.52
     - -24.45
   * - slow_cold
     - -42.62
     - -26.15
     - -26.27
   * - slow_hot
     - -42.30
     - -26.36
     - -25.08
   * - fast_hot
     - -47.86
     - -29.84
     - -29.37

Worst clock line at RFOUT below 1 GHz (dBm)

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz
     - 400 MHz
     - 450 MHz
   * - tt
     - -55.93
     - -71.78
     - -73.88
   * - slow_cold
     - -46.34
     - -73.52
     - -71.60
   * - slow_hot
     - -46.09
     - -73.14
     - -70.05
   * - fast_hot
     - -61.86
     - -66.37
     - -64.07

Worst clock line at RFOUT from 1 GHz to 16 fs (dBm)

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz
     - 400 MHz
     - 450 MHz
   * - tt
     - -44.25
     - -27.51
     - -24.42
   * - slow_cold
     - -42.55
     - -26.10
     - -26.25
   * - slow_hot
     - -42.25
     - -26.32
     - -25.05
   * - fast_hot
     - -47.88
     - -29.85
     - -29.38

.. grids end

The clock lines are read at RFIN across the 50 Ohm source (the antenna side of the board's coupling capacitor) and at RFOUT across the 50 Ohm load, with every tone off. Every 1/(8·fs) one path's switches open and the next path's close, and the channel charge of that exchange reaches both ports, so the lines at 8·fs and 16·fs are the largest. The non-overlap gap that the notch needs keeps the two edges apart, so the single-ended filter cannot cancel them. Against the receiver spurious limits of short-range devices (-57 dBm below 1 GHz, -47 dBm above), the board must add the difference between the line in these tables and the limit, between RFIN and the antenna: up to about 22 dB above 1 GHz. The lines at fs = 100 MHz are read on a 39 ps grid, which reads the 8·fs line low, so they are lower bounds.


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

The extraction holds capacitance only. The layout script's hand estimate of wire resistance is 0.972 to 0.987 Ohm per path with the plate joins (1.262 to 1.277 Ohm with the switches' finger metal), and each phase line has 2.84 Ohm to S1 and 3.59 Ohm to S2 inside the core. Every whole-filter bench and the core's own four-wire bench simulate these resistances, half of each path's at each of its two port terminals and the phase lines at the switch gates, scaled to the corner's temperature with the metal coefficient of the kit's parasitic resistor model (0.353 % per K).

Not measured
------------

Wire resistance is a hand estimate at typical sheet values, lumped at the switch terminals, not an extraction. The counter, drivers and controller are not drawn. Noise is not simulated. Blocker compression longer than 180 ns and the blocker on the drawn core were not run. The four-wire bench in CI uses the controller's RTL; the routed controller ran in a four-wire record once per corner. Open items are listed in ``signoff/pending``.

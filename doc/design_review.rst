Design review
=============

The plan of stopnotch was reviewed before design work by reading and hand calculation against the specification, looking for concrete failing cases in ordinary operation, at the limits of the ranges and across mode changes, and in the budgets. The findings below were accepted and the plan was changed as each fix says. A second reading of the plan against the specification found the case listed as V1, a review of the first cut's netlists and of the waveforms of a clean-clone CI run found V2 to V7, and a review of the drawn core, the model and the datasheet, with short runs through a package model and a fresh-clone trial, found W1 to W10. Reviews of clean-checkout runs of the drawn core found X1 and X2. This table keeps the result and names the test or run that covers each finding. Where the part that covers a finding is not built yet, the finding is open and is listed on the pending list (``signoff/pending``) under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At a port level of 0.25 VDD the on switch has about 0.19 V of overdrive at slow_cold, so Ron modulation gives an IIP3 near +5 dBm and the switch threshold sits late in the gate swing.
     - serious
     - Port level near 0.1 VDD from the bias divider, switches sized at that level.
     - ``iip3`` at every corner (row iip3), and a second tone level at both slow corners in the design notes (IIP3 slope). The margin at slow_cold is 0.5 dB (``budget_iip3``).
   * - R2
     - A 0 dBm blocker at fs puts about 0.6 V peak on RFIN, which cuts off the on switch or turns on the off switches at 1.08 V.
     - serious
     - The 0 dBm claim is dropped. The largest blocker for 1 dB compression of a wanted tone is to be measured and stated.
     - ``make blocker`` (records/blocker.toml), recorded in the design note on the blocker at slow_cold and fast_hot.
   * - R3
     - With 1.0 pF on each port, S11 at 510 MHz (fs = 450 MHz) is about -8.3 dB after extraction, at the limit.
     - serious
     - At most 0.8 pF per port including the conducting path's plates, narrower switches, C up to 20 pF if needed.
     - ``port_capacitance`` on the extracted core (design note on the extracted port capacitance) and ``notch`` at 450 MHz at every corner on the extracted core (row input_match). The port capacitance is 1.292 and 1.291 pF on the common-centroid core, over the 0.8 pF plan figure (``budget_port_capacitance``) and within the architecture's 1.3 pF, and S11 misses its -10 dB target at the worst corner (``budget_input_match``).
   * - R4
     - A TSPC hop with the driver's NAND on Q takes 210 to 240 ps at slow_hot, against a 278 ps period at 3.6 GHz, and a start-load gate in the Q7 to D0 hop would exceed it.
     - serious
     - The one is loaded through an override device inside stage 0, Q is buffered before the NAND, and the hop is budgeted at 220 ps with the ring sized to count at 4.3 GHz at slow_hot.
     - ``startup`` at every corner (row startup) and the ``counter_hop`` record at both slow corners from 3.6 to 5.5 GHz (phase retimer records). The ring counts at 3.6 GHz with 45 ps of slack but not at 4.3 GHz (``budget_hop``).
   * - R5
     - The ring cannot recover from zero or two ones, which a metastable synchroniser, a runt clock pulse or a stopped clock can leave.
     - serious
     - A static regenerative synchroniser for RUN, and a recovery check outside the flip-flop loop that restores one hot stage within 16 cycles.
     - ``ring`` at every corner, from no one, from two ones, from a synchroniser node at mid-rail and after a 1 us clock stop (rows ring_from_zero, ring_from_two, ring_sync_midrail, ring_clock_stop), and ``make startup-mismatch`` with 16 samples at slow_hot and fast_hot.
   * - R6
     - A 15 ps phase overlap joins neighbouring capacitors and costs about 3 dB of notch at fast_hot, and the ideal model ignores the conduction window.
     - serious
     - No overlap at any corner and at most 20 ps of gap at the slow corners, and the model takes the measured window.
     - ``phase_window`` at every corner at 3.6 GHz (phase retimer records) and ``notch`` at every corner. The retimed phases leave a 3.9 ps overlap at fast_hot and 24 to 28 ps of gap at the slow corners (``budget_phase_gap``). The model takes each switch's measured conductance through its edges from a block run of the counter and drivers on the drawn core (``model`` and ``model_blocks``), and matches the transistors' notch depth within 1.0 dB at every corner (row model_agreement, design note on the model against the transistors).
   * - R7
     - A 6 Ohm switch at the old bias makes the drivers take 6.2 to 6.8 mW, leaving 5% of the power limit.
     - moderate
     - Narrower switches from R1, budgets of 6 mW for the drivers and 2 mW for the counter, power reported per block.
     - ``notch`` (row power) and the power-by-block record (phase retimer records). With the retimer the drivers take 5.89 mW and the counter 3.50 mW, over its 2 mW share (``budget_power``).
   * - R8
     - A Metal5 port bus inside the four-wire loop adds up to 3.3 Ohm along the spine, which a capacitance-only extraction hides.
     - serious
     - A sense pair at each switch's own terminals, buses and plates on top metal, at most 0.5 Ohm per path.
     - The layout script's resistance table (0.972 to 0.987 Ohm a path with the common-centroid joins, against the later 1.0 Ohm budget), ``fourwire`` on the extracted core (row switch_match) and ``core_fourwire`` on the drawn core alone (row core_switch_match).
   * - R9
     - With the selects registered on STROBE, dropping TEST at index 15 leaves one path held and the force pins attached, and a binary index glitches other plates onto the force pin.
     - moderate
     - Every output gated by TEST without a clock, the index cleared asynchronously while TEST is low, one bit changing per step.
     - ``controller`` cocotb bench with TEST falling at every index with STROBE idle, TEST rising with STROBE high, STROBE while TEST is low, and a reset test (row controller_bench), the flow's recovery and removal of TEST and RESET_N against STROBE at slow and fast corners (``controller_flow``, at least 1.2 ns), and ``startup`` with the routed controller in standard cells, which leaves test mode at every corner and checks the held path, the selects and RUN (rows startup and startup_test_mode).
   * - R10
     - With the controller as routed transistors in every bench, CI would need 90 to 130 minutes.
     - serious
     - The controller runs as RTL through d_cosim in the whole-filter benches, at most 5 CPU minutes per whole-filter run.
     - The CPU minutes of each bench, from a clean-clone CI run, in the README (``budget_cpu_minutes`` while over budget).
   * - V1
     - Clock feedthrough at fs falls in the same bin as the notch tone. With 0.2 mV of leakage against a 0.9 mV residue, a 13.8 dB notch reads as 16 dB, or a good filter fails, depending on the phase of the leakage.
     - serious
     - The fs tone is set to -20 dBm. Every tone starts at 40 ns, the fs component of the output before that (tones off, same run, corner and seed) is subtracted as a complex value from the fs component after settling.
     - ``notch``, which prints the leakage beside the notch (``feedthrough_to_notch_db``), and the measurement test that plants feedthrough in a synthetic run. In the first whole-filter run at tt the feedthrough was only 3.2 dB below the residue (design note on clock feedthrough).
   * - V2
     - The notch was read 60 ns after the tones started, three to four envelope time constants, while the residue was still falling (20.7 to 21.6 dB at tt between windows at 95 and 125 ns), and the feedthrough subtracted from it was read while it was still building up.
     - serious
     - The feedthrough is read from 70 to 90 ns with every tone off, after about three time constants of ring running, and the notch from 160 ns after the tones start (about seven time constants with 20 pF paths).
     - ``notch`` at every corner, the record of rejection against settling time at tt and slow_hot (design note on notch settling), and the measurement tests with a synthetic decaying notch and a synthetic settling feedthrough.
   * - V3
     - At 3.6 GHz neighbouring phases overlapped by 17 ps (tt) and 25 ps (fast_hot) and left gaps at the slow corners, because the falling phase passes one gate of its TSPC stage and the rising phase two, and stage 0 released its pairs off the others.
     - serious
     - A clocked retimer on every stage takes the phase from the ring on the clock, so both edges of neighbouring phases leave on the same clock edge through the same gates, and every stage carries the same start and recovery devices (phase retimer records).
     - ``phase_window`` and ``counter_hop`` records at every corner at 3.6 GHz, ``notch`` at every corner at 400 and 450 MHz, row power.
   * - V4
     - Loss 3.14 dB and S11 -9.1 dB at slow_hot, 450 MHz, and IIP3 +8.5 dBm at slow_cold left little margin for the drawn wiring.
     - serious
     - Path capacitors raised to 20 pF, port level moved to 0.075 VDD, switch width kept at 120 um after trials at 140 to 200 um (design note on margins at the slow corners).
     - Every row of ``notch`` and ``iip3`` at every corner on the extracted core. Targets missed are listed (``budget_iip3``, ``budget_input_match``, ``budget_port_capacitance``).
   * - V5
     - QB, CK and the phase lines had no resistance and QB and CK no capacitance in any netlist, though 10 fF on a skewed QB node or a 26 Ohm phase line moves an edge by tens of ps.
     - serious
     - A floorplan with the drivers' last stages at the switches, equal QB and CK runs and phase lines on top metal, its R and C estimates in the top, and the phase lines in the layout script's resistance table.
     - ``phase_window`` with the estimates and with 50 % more on one QB wire and one phase line (design note on QB wire sensitivity).
   * - V6
     - The extracted core lists each ng=30 switch as 30 one-finger devices, which roughly doubles a whole-filter run, and settling adds more, so CI would pass 160 CPU minutes.
     - serious
     - A 50 ps maximum time step in the notch bench (figures moved by 0.1 dB or less), a 50 ns iip3 window at 400 MHz, and a project-made extracted view with the fingers merged back (``layout/merge_fingers.py``), which keeps every one of Magic's capacitors.
     - The CPU table of a clean-clone CI run in the README; the merged view's test in ``tests/test_merge_fingers.py``.
   * - V7
     - The comment on the VB decoupling claimed a few ohms at fs, where 6 pF is about 66 Ohm at 400 MHz.
     - minor
     - The comment now gives 66 Ohm and says that the two 6 kOhm feeds dominate.
     - Read in ``spice/bias.spice``.
   * - W1
     - Every tone off, RFIN and RFOUT carry -29 dBm at 8·fs and -28 dBm at 16·fs (tt, 400 MHz), 18 dB over the receiver spurious limit of short-range devices, and nothing measured them.
     - serious
     - The notch bench reads the worst line at each port below 1 GHz and from 1 GHz to 16·fs from its tone-off window, at every corner, fs and mismatch sample of the notch rows. The single-ended exchange of channel charge cannot cancel without the overlap that the notch forbids, so the lines are stretch targets, the datasheet states the board attenuation they need, and the differential version is the fix.
     - Stretch rows clock_lines_* (-57 dBm below 1 GHz, -47 dBm above) and the datasheet's clock-line tables, from the CI run (design note on the clock lines). Missed and listed (``clock_lines``).
   * - W2
     - The 4.5% power margin at tt rested on a counter clock tree with no wiring, and the counter took 3.5 mW against its 2 mW share.
     - serious
     - Wire estimates on CK, both retimer clocks and the synchroniser clock, and a counter rebuilt to 277 transistors with the start and recovery devices in stage 0 only and a shared evaluation foot.
     - Rows power_target_400 (8 mW) and power_target_450 (9 mW) at tt, the stretch row power_every_corner and the datasheet's power table, the power-by-block record (``records/counter_power.md``), ``phase_window`` and ``counter_hop`` at every corner at 3.6 GHz. The counter and the whole filter miss their targets and are listed (``budget_power``).
   * - W3
     - No decoupling and an ideal supply, though the counter and drivers draw 22.6 mA spikes at 0.68 A/ns (tt), which through 1 nH swing the die's supply by 243 mV.
     - serious
     - A decoupling block (``spice/decap.spice``) of 39 pF plus two 23.4 pF sections behind 10.2 Ohm rppd, which damps the package resonance, and the architecture's package model in every whole-filter bench. The startup bench ramps the supply over 20 ns.
     - Row supply_bounce (60 mV at every fs and corner of the notch rows), every locked row through the package, the ``supply_impedance`` record (peak 11.1 Ohm at 0.50 GHz at tt) and the design note on the decoupling.
   * - W4
     - The model read the idle plates' leakage through FORCE_P, which also reaches the other 15 plates' off force gates, so it carried about twice the leakage, and put it to ground.
     - serious
     - The switch block run holds the eight plates of a side together on FORCE_P and reads that side's port current on FORCE_N, so the reading is the plate's own switch, and the model connects the leakage from plate to port.
     - ``model_blocks`` and ``model`` (row model_agreement), the model test of leakage from plate to port, and the record at 100 and 450 MHz (``make model-agreement``).
   * - W5
     - The datasheet's rejection against fs and the fs ranges to avoid came from the 400 MHz parameters scaled to other fs, which misses by up to 4.4 dB, and the model left out the board capacitors and the bias feeds and held the switches at 290 K.
     - serious
     - The board capacitors and the feeds (read from the capacitance block run) are in the model, the switch noise is taken at the corner's temperature, and every curve and fs range comes from a model built from block runs at its own fs (``make model-records``). A scaled model is marked and refused by the plots and the fs ranges.
     - Row model_agreement, the record at 100 and 450 MHz at every corner, the model tests of the board parts and of the refusal of a scaled model.
   * - W6
     - The clean-clone run took 286 CPU minutes (266 of analysis), about 140 minutes on a 2-core machine.
     - serious
     - A counter of 277 transistors (from 372), the circuit fault aimed at one nominal four-wire run a corner (row switch_match_nominal), KLU in every simulation.
     - The README's CPU table from the named clean-clone run. Still over the 150 CPU minute budget and listed (``budget_cpu_minutes``).
   * - W7
     - On a fresh clone ``make typical`` stopped for want of the extracted core, the system Python lacked the packages, and the README named neither FLOW_HOME nor OpenROAD.
     - serious
     - ``make typical`` and ``make test`` build the environment, the layout, the extraction and the RTL themselves, ``make typical`` judges its own typical rows (``records/typical.toml``), and the README opens its use with the two commands, their times and every tool and variable.
     - The fresh clone with an empty HOME that ``.ci/run`` runs in, and ``make typical`` run on a fresh build tree.
   * - W8
     - The notch post script accepted a gain from swapped nodes, a supply of 12 V and a binary table without naming the file, and a missing column or PDK_ROOT gave a traceback.
     - moderate
     - |S21| and |S11| above 1 and a supply outside the corners' range are refused, every post script goes through one entry point that names the file, and the layout scripts and make name the kit plainly.
     - The measurement tests in ``tests/test_bench_figures.py``, ``tests/test_spectra.py``, ``tests/test_post.py`` and ``tests/test_kit_errors.py``.
   * - W9
     - The datasheet gave the tt noise figure as the worst, labelled schematic figures as extracted, named no run for several figures and lacked what an integrator needs.
     - moderate
     - The result tables are written by ``doc/results.py`` from a named run's values, with the kind that signoff gives, and the datasheet adds the corners, port capacitance, clock lines, area, clock input, power against fs and corner, the package model and Touchstone files of the model.
     - ``doc/results.py`` on the named CI run, and its tests.
   * - W10
     - The capacitor array was not common-centroid.
     - serious
     - Path k's upper pair in column k and its lower pair in column 7 - k, each switch and mux tile whole in its column, the plates of a path's two columns joined on TopMetal2.
     - DRC, LVS and core_switch_match (``signoff/notch_core.toml``), the layout script's resistance table (0.972 to 0.987 Ohm a path) and plate table (within 4.4 and 6.6%), ``port_capacitance`` (1.292 and 1.291 pF) and every row of ``signoff/stopnotch.toml`` on the new core (design note on the common-centroid core).
   * - X1
     - Loss at slow_hot, 450 MHz passed only because the view held no wire resistance. With it, the notch run read 3.57 dB.
     - serious
     - Wire resistances in the merged view, and a 40 um driver pull-down that widens the conduction window.
     - Row insertion_loss at every corner on the wired view.
   * - X2
     - The far ends of all 16 switches lay 21.86 um from the nearest substrate tie, against the kit's latch-up distance of 20 um (LU.b) for every part of an N+ active; the kit's deck passes a region once any part of it is near a tie.
     - serious
     - Each mux tile's tie is a 0.78 x 4.0 um strip that runs up to 2.9 um below its switch, 18.66 um from the switch's far end (design note on the switch's substrate tie).
     - The layout script's switch-to-tie distance, which stops the drawing within 1 um of the rule, and DRC and LVS in ``signoff/notch_core.toml``.

Design review
=============

The architecture (Pudvane slicer architecture) was reviewed twice by reading, against the
specification, its update for the corners and the drawn core once more, and its update for
the macro, the tuned load, the peaking mode and 1 Gb/s a fourth time. The drawn macro was
read against the plan a fifth time. The first review found R1 to R10, the second the cases C1
to C5, the third Q1 to Q5, the fourth S1 to S7 and the fifth M1 to M4. The redesigned latch's
netlist for 1 Gb/s was reviewed on its own, and that review found L1 to L7. Each finding
below has its failing case, its severity, what was done about it and the run or test that
covers it. Runs named ``make X`` keep their output in ``doc/records``, and "signoff run"
means ``signoff run signoff/pudvane.toml``, in which the preamp and the latch are their
extracted layouts. Figures say whether they come from the schematic or the extracted
layout.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An NMOS-input stack with 0.7 V at vcm does not fit 1.62 V at ss_cold with PMOS
       thresholds near 1.1 V.
     - serious
     - Complementary preamp: PMOS gate network from vdd with weak-inversion sinks, so the
       output common mode is vdd - (Vov5 - Vov4). vcm comes from a replica, vdd - 0.26 V -
       Vsg1.
     - ``make op-table``: every saturated device at least 50 mV over Vdsat at tt, ss_cold,
       ff_hot and the crossings.
   * - R2
     - A boost pair with grounded sources follows the output common mode, latching at
       ss_cold and losing gain at ff_hot.
     - serious
     - M1L and M2L have their own tail M12 from the reference.
     - preamp_ratio at every corner and over 20 samples, preamp_ac at every corner.
   * - R3
     - Above the load zero the follower's conductance falls below gm2L, so the output can
       ring or oscillate while the DC ratio reads 0.65.
     - serious
     - Cg is the gate network's own device capacitance (the gates of M5 and M8 and the
       sink drains). An added 100 fF gate capacitor lowered the gain at 250 MHz and was
       left out (see the design failures).
     - preamp_kick at every corner and over 20 samples, preamp_ac peaking.
   * - R4
     - A 0.6 ns tt latch scales to 1.3 ns at ss_cold.
     - serious
     - The latch has its own clock buffer. It first reached 0.46 ns at ss_cold on its
       schematic and 0.89 ns on its extracted layout, with the preamp's own output common
       mode. The latch redrawn for 1 Gb/s reaches 0.39 ns and 0.55 ns.
     - latch_tcq at every corner on the extracted latch (``signoff run
       signoff/latch.toml``), ``make tcq-ss-cold``, ``make crossings``. Mismatch is run
       in ``make tcq-ss-cold`` but is not a row: 8 of 20 samples never toggle at 10 mV,
       and ``make latch-ramp`` gives the latch's own offset (sigma 9.9 mV).
   * - R5
     - A code chosen from the preamp alone ignores the latch offset.
     - serious
     - The trim bench adds the latch's share from a chain bisection at mid code and
       confirms the code and its neighbours by bisection.
     - trim over 20 samples, selftest over 8, and the unit test
       ``test_latch_offset_moves_the_best_code``.
   * - R6
     - The gate network's mismatch reaches the input through (gm4/gm1)/(1 - gm7/gm5) and was
       left out of the offset budget.
     - serious
     - M5 to M8 are 13 to 20 um2, the sinks 160 um2 (see C1).
     - ``make offset-table``, offset_untrimmed over 20 samples.
   * - R7
     - The step 2 Iu/gm1 follows gm1/Id, so a span sized at tt shrinks at ss_cold.
     - moderate
     - Iu is sized at ss_cold. The DAC now steers its units between the gate nodes, where
       a unit of about 0.28 uA gives a step of 1.43 mV at tt and 0.85 mV at ss_cold. The
       span at ss_cold is +/-13 mV, limited by the boost loop rather than by the DAC
       (see the notes on the other blocks).
     - trim prints step_mv and span_mv at every corner.
   * - R8
     - A .dc sweep follows the symmetric solution of a bistable preamp both ways.
     - moderate
     - Slow transient triangle of +/-25 mV at the preamp input, 5 us each way, the range
       that test mode reaches, taking the crossings at five output levels each way.
     - preamp_sweep at every corner.
   * - R9
     - vcm cannot charge large coupling capacitors quickly.
     - moderate
     - startup runs with the pads open, and the PRBS bench lets the operating point charge
       its 10 nF.
     - startup at every corner. The wake-up time with a given coupling capacitor belongs to
       the datasheet and is not run yet.
   * - R10
     - Transient searches over many samples exceed the CI time aim.
     - moderate
     - Code sweeps use operating points, transients are used only for bisections and the
       search.
     - ``make tests`` (the three sign-off runs and the unit tests) took 949 s on eight
       cores at ef9fb97, with the preamp and the latch extracted. The run pinned to two
       cores has not been made.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The sinks M10, M11 reach the input with a gain of gm10/(gm5 - gm7) x gm4/gm1, so
       small sinks can push parts out of the trim span. The case held: the offset table
       reads a sensitivity of about 3 mV per mV at each sink.
     - serious
     - The sinks are 160 um2 each, and their share is in the offset table. 3 sigma of the
       untrimmed offset fits the span at tt, ss_cold and ff_hot.
     - ``make offset-table`` (about 1.9 mV per mV at each sink now), trim over 20 samples,
       and ``make mismatch-corners``: 3 sigma of the untrimmed offset is 6.2 mV at ss_cold
       and 7.1 mV at ff_hot against a least span of +/-11.9 and +/-26.4 mV (all five
       blocks extracted, at e650bf9).
   * - C2
     - A second rise of test_en after a finished search keeps done high and the old code.
     - serious
     - test_en is synchronised, and the search is held in reset while it is low, so each
       rise starts afresh.
     - The two-run case belongs to the logic testbench, which is not built yet.
   * - C3
     - The conductance ratio counts gds1 as follower conductance and reads low. The case
       held: 0.50 against 0.68 from device gm at tt.
     - serious
     - load_ratio is the larger of the conductance reading and the device reading. The
       device reading is the square root of the loop gain (gm1L/gm3)(gm2L/gm4), which is
       the ratio itself when the halves match.
     - preamp_ratio at every corner and over 20 samples.
   * - C4
     - psrr at mid code misses the supply term of a DAC that cancels a large offset.
     - serious
     - psrr is a command that first finds the code that zeroes the sample's preamp output,
       then runs the AC analyses at that code. The latch is left out of that choice
       because its offset does not change the DAC current by more than a step.
     - psrr at every corner and over 20 samples.
   * - C5
     - ff at 105 C and 1.62 V is simulated nowhere. The case held: the first cut made
       14.3 dB of gain there, with the boost tail out of saturation.
     - serious
     - The followers were narrowed and the gate diodes widened, which gives 16.0 dB there.
       The case stays as the row preamp_gain_ff_low_supply.
     - signoff run (preamp_gain_ff_low_supply), ``make crossings``.

Third review
------------

The update of the architecture for the corners, the drawn core, the model and the logic was
reviewed once more by reading, against the specification and the first cut's netlists and
records. Its findings Q1 to Q5 follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - The least gain to 250 MHz can never pass the 1 MHz gain, which was 17.4 dB at ss,
       105 C, 1.62 V, so a gate-to-output shelf alone cannot reach 17.5 dB there.
     - serious
     - The DC gain was raised first: a 476 uA tail with a 180 um input pair, the DAC moved
       off the outputs, and the boost tail fed from vbg. A gate-to-output capacitor was
       tried and lowered the gain at 250 MHz, so the design has none (see the preamp
       notes).
     - preamp_ac at every corner and crossing on the schematic and on the extracted
       preamp (``make gain-table``: 17.89 dB least on the schematic and 16.42 dB extracted,
       both at ss, 105 C, 1.62 V), the passive crossings (``make crossings``), and the gain
       row on the extracted preamp (``signoff run signoff/preamp.toml``).
   * - Q2
     - The model's A0 = gm1/(gm4 - gm2L) leaves out gds and the gate-node capacitance and
       reads 5 to 7 dB high.
     - serious
     - The model takes its DC gain from the slope of a small DC transfer at mid code, and its
       shelf and output pole from the load admittance Y(s) with gds, the gate-node
       conductance and the capacitances of the devices found by their nets plus the extracted
       wiring. The bench prints gm1/(gm4 - gm2L + gds) for comparison only, and with gds
       included it lands within 0.1 dB of the DC slope at every corner.
     - The row model_gain (bench model, every corner): the model's gain at 100 MHz, measured
       in Icarus, against the extracted preamp's .ac.
   * - Q3
     - One half's boost ratio at codes 0 and 31 reads above one while the loop gain, the
       product of the halves, falls to about 0.1.
     - serious
     - Each code is judged by the loop gain (gm1L/gm3)(gm2L/gm4) at its own operating
       point with the inputs at vcm. The DAC now trims at the gate nodes, which moves the
       follower currents about four times less than trimming at the outputs.
     - The rows loop_gain_codes and loop_gain_codes_mismatch (bench loop_gain, every
       corner and 20 samples), trim_bistable_codes over 20 samples, and preamp_sweep
       over the input range that test mode reaches.
   * - Q4
     - With trim unknown, the reset test reads five unknown dac_code bits by construction.
     - serious
     - trim is a static strap in the product, so the reset test holds it at a known code
       (10110) and says so, with dout and test_en unknown. With trim unknown the test reads
       5, as the finding predicts.
     - The row logic_reset (bench logic_tb, the reset test in Icarus).
   * - Q5
     - The boost-pair fault patched the schematic alone, which is no longer simulated once
       the preamp is drawn.
     - serious
     - The fault now makes the same slip in the schematic and in the layout script, so
       LVS still matches and the extracted gain row must catch it. A second circuit fault
       sits in the bias block, which stays schematic: the vcm replica resistor drawn a
       digit short, which crushes the preamp tail.
     - The faults check of ``signoff run signoff/preamp.toml`` (boost pair, and the
       broken input-pair finger in the layout) and of ``signoff run
       signoff/pudvane.toml`` (vcm replica, caught by load_ratio).

Fourth review
-------------

The update of the architecture for the whole macro, the tuned load with its peaking mode
and the 1 Gb/s latch was reviewed by reading, against the specification and the as-built
netlists, layout scripts and records. Nothing was simulated in the review. S1, S2, S6 and S7
belong to the macro and S5 to the 1 Gb/s latch, and they have their runs. S3 and S4 belong
to the tuned load, which is not built yet, so they have no run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 34 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Raising the preamp tail from the bias block lowers the gain that it is meant to
       restore. The bleeds hang on vbn, so 10 % more tail goes wholly into the followers,
       gm2L/gm4 falls from 0.70 to about 0.6 and the DC gain by 2 to 3.5 dB at ss, 105 C,
       1.62 V.
     - serious
     - The bias block was drawn with its currents as they were. The macro keeps the gain
       row at mid code at every corner and at ss, 105 C, 1.62 V (16.14 dB), so no margin
       was sought from the bias. The margin belongs to the tuned load.
     - ``make macro-table`` (gain at the corners and ss_hot, extracted macro); signoff run
       (preamp_gain_ss_hot).
   * - S2
     - The trim DAC loads the gate nodes by code, about 88 fF against 13 fF at the end
       codes, while peaking and ring-down ran only at mid code.
     - serious
     - The gain, peaking and ring-down now also run at codes 0 and 31 on the macro. The
       ring-down reads 0 at both codes and every corner, and peaking stays at or below
       0.12 dB. The gain there is 4 to 7 dB lower, because with the inputs at vcm the end
       codes pull the outputs 120 to 220 mV apart, which is a DC compression and not the
       gate nodes' load (see the notes on the macro). Isolating the DAC from the gate nodes
       is left to the tuned load, as the finding says.
     - ``make macro-table`` (preamp_ac at codes 0, 16, 31, preamp_kick at codes 0 and 31);
       signoff run (loop_gain_codes at every code).
   * - S3
     - A peaking mode that switches the gate network's conductance moves the trim step and
       the gate network's offset gain, by up to 3.4 mV at ff_hot against the 2 mV row.
     - serious
     - Not built yet. The peaking mode belongs to the tuned load.
     - none yet
   * - S4
     - The offset price of a small gate node left out the sinks, whose offset reaches the
       input at 1.8 to 1.9 mV per mV. 3 sigma would pass the trim span at ss_cold.
     - serious
     - Not built yet. The sinks keep their 160 um2 today.
     - none yet
   * - S5
     - At 1 Gb/s the latch fails on its half-phases (precharge about 0.55 ns at ss_cold),
       which the delay to the SR output does not bound.
     - serious
     - The latch was redesigned for 1 GHz: its clock buffer drives both edges, its precharge
       devices are twice as wide, its output stage is buffered and it is drawn compact. On
       the extracted latch at ss_cold a decision at 30 mV brings setb or resetb to vdd/2
       0.239 ns after the clk pin, and the precharge is within 50 mV of vdd 0.391 ns after
       the falling edge. The kick at 1 GHz is -5.9 mV against -10.4 mV for the old latch at
       500 MHz, and the ramp's hysteresis at 500 MHz 0.30 mV against 1.8 mV. The delay in the
       slicer is 0.544 ns against a row of the project's own at 0.7 ns, and PRBS7 at 1 Gb/s
       decides every bit at every corner on the macro.
     - latch_phases, latch_kick and the mismatch run in ``make tcq-ss-cold``; ``make
       latch-ramp``; signoff run (tcq_margin); ``signoff run signoff/slicer.toml``
       (prbs_1g_errors).
   * - S6
     - The termination window of 85 to 115 ohm ignored the resistor's temperature
       coefficient. The crossings read 124.2 ohm at ss, 105 C and 81.5 ohm at ff, -40 C.
     - moderate
     - The window is 80 to 127 ohm, the kit's own spread, in the termination's
       configuration, and the legs' balance is a row of its own at 3 %. The planted fault
       draws one leg at half its length. Sign-off's LVS compares the resistor's length and
       reports it too, although the architecture expected LVS to pass over it. The
       window row still fails at tt and ff_hot, and the balance row at every corner.
     - ``signoff run signoff/rxterm.toml`` (rxterm_zdiff and the fault); signoff run
       (rxterm_balance and the fault).
   * - S7
     - A macro configuration that lists only the top cell gives LVS a schematic whose
       leaves it cannot find, and the top wiring reached only the PRBS row.
     - moderate
     - ``signoff/slicer.toml`` lists the five blocks beside the macro, and the macro was
       tried with ``signoff extract`` first. The gain, the delay and the supply rejection run
       on the whole macro at the corners and at ss, 105 C, 1.62 V.
     - ``signoff run signoff/slicer.toml`` (drc, lvs, pex, lef, prbs_errors);
       ``make macro-table``; ``make wiring``.

Fifth review
------------

The drawn macro (its layout picture, LEF, top-level wiring, macro table and two PRBS runs of
the whole extracted macro that saved the latch's inputs) was read against the plan. M1 has
its run. M2 belongs to the tuned load and M3 and M4 to the integrator's views, which are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 34 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The macro's LEF gives no pin a DIRECTION or a USE. OpenROAD's power-grid generator
       finds no supply pin on the macro, and padp, padn and ibias are not marked analog.
     - serious
     - The macro script sets each port's class and use before ``lef write``: vdd and vss
       INOUT with USE POWER and GROUND, padp, padn and ibias INPUT ANALOG, clk INPUT CLOCK,
       test_en and dac_code INPUT SIGNAL, dout and doutb OUTPUT SIGNAL. OpenROAD reads a pin
       with no USE as a signal and with no DIRECTION as an input, so the test also reads the
       LEF's own text.
     - ``make lef-pins`` (OpenROAD reads the built LEF beside the kit's technology LEF and
       prints each pin's use and direction); ``tests/test_lef_pins.py`` in ``make unit``.
   * - M2
     - At codes 0 and 31 the gain is taken with the inputs at vcm, where the DAC pulls the
       outputs 120 to 220 mV apart and the boost pair compresses (13.0 to 14.7 dB), a figure
       that no trimmed part shows.
     - moderate
     - Not built yet. It belongs to the tuned load, whose gain runs at the end codes with the
       input that balances the outputs.
     - none yet
   * - M3
     - A third of the macro holds blocks, it has no supply decoupling of its own, and every
       bench feeds vdd as an ideal source at the pins, so no run sees the latch's charge at
       each edge on the preamp's supply.
     - moderate
     - Not built yet. It belongs to the integrator's views (package feed and decoupling).
       The compact latch took the macro from 165.1 to 118.3 um wide in the meantime.
     - none yet
   * - M4
     - The macro and the self-test logic are never placed together, so nothing shows that an
       integrator's tools can read the macro's views, power it and time dout into the logic.
     - moderate
     - Not built yet. It belongs to the integrator's views (the macro placed with its logic).
     - none yet

Review of the 1 Gb/s latch
--------------------------

The redesigned latch's netlist was reviewed against the specification and the plan, before
it was drawn, from a netlist that drove each output's pull-up directly from setb or
resetb. The review rebuilt the latch from the stated sizes and simulated single corners
with lumped wiring. Its figures are its own and were not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 34 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The pull-up gated by setb has its drain on dout, which swings only when the decision
       changes, so its Miller charge makes the latch favour its last decision: 5.5 to 7.0 mV
       of ramp hysteresis at ff_hot in the review's rebuild, worse with less wiring.
     - moderate
     - The output stage is buffered. setb and resetb each drive one inverter, and a second
       inverter drives the pull-up. On the extracted latch the ramp's hysteresis at 500 MHz is 0.02, 0.30 and 0.03 mV
       at tt, ss_cold and ff_hot, where the old latch read 2.0, 1.8 and 3.2 mV.
     - ``make latch-ramp`` at 500 MHz and 1 GHz.
   * - L2
     - At 1 GHz a small decision is not captured before the precharge: setb crosses vdd/2
       within 0.4 ns but dout keeps the old value, and the aims as first written do not see
       it.
     - serious
     - The falling edge of ck is slowed a little (3 um for the second stage's NMOS and the
       first stage's PMOS), which gives back evaluation time and still precharges in time.
       The ramp's hysteresis at 1 GHz measures capture. On the extracted latch it reads 0.37, 2.08 and 0.38 mV at tt, ss_cold and ff_hot,
       and what is left at ss_cold comes from setb's and resetb's wiring. The precharge
       takes 0.391 ns at ss_cold.
     - ``make latch-ramp`` (1 GHz); latch_phases in ``make tcq-ss-cold``.
   * - L3
     - The clk pin's load had grown to 9 um of gate, and a kit inv_2 with 20 fF of wire then
       gives a 410 ps rise at ss_cold, which takes the high phase at 1 GHz to under 0.3 ns.
     - serious for 1 Gb/s
     - The pin is back to 6 um of gate (3 um NMOS and 3 um PMOS). Every latch bench and the
       1 Gb/s PRBS run on the macro drive clk from an inv_2 through the macro's own clk
       wiring. The datasheet states the clock edge for 1 Gb/s. The macro's own clk wiring is now 1.6 fF. No transition time was set as a number.
     - prbs_1g in ``signoff/slicer.toml``; latch_phases.
   * - L4
     - At ff_hot a repeated decision with a few millivolts dips dout for about 100 ps,
       because the losing StrongARM output falls far enough to trip its inverter.
     - minor
     - Kept, with the figure printed. A lower trip point of the first inverters halved the
       dip but cost 56 ps at ss_cold on the schematic. The dip ends long before the next edge
       and before the self-test logic's sample. At 30 mV the dip is 33 to 61 mV. At 1 mV it is 478 mV at ff_hot, and at
       ss_cold 1 mV lies inside the band that the latch cannot resolve at 1 GHz, so the
       output is half driven there.
     - latch_phases (glitch_mv) at 1 mV in ``make tcq-ss-cold``.
   * - L5
     - A kick bench fed from 5 kohm and 30 fF recovers in 150 ps and cannot show the kick
       that the preamp's slow gate nodes keep, so "no worse than today" passes whatever the
       design does.
     - moderate
     - latch_kick has the whole slicer in front and takes the difference against the same
       run with the clock held low. The old latch reads -6.8 to -10.4 mV there at 500 MHz.
     - latch_kick in ``make tcq-ss-cold``; the old latch's record in ``doc/records``.
   * - L6
     - With a pull-up on setb, dout rises only once setb falls below 0.29 V at ss_cold against
       the keeper, so the rising path runs through doutb and the keeper.
     - minor
     - The pull-up is driven by the full-swing setd, and latch_tcq times both outputs' edges
       and takes the worst.
     - latch_tcq (eight delays).
   * - L7
     - The delay evidence was not like for like: lumped wiring against an extracted old
       latch.
     - minor
     - The lumped old wiring was checked against extraction on the old latch (0.71 ns
       against 0.89 ns at ss_cold, a single run, not kept), and the new latch is judged
       extracted.
     - latch_tcq in ``signoff/latch.toml`` and the tcq_margin row.


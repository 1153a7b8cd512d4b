Pudvane data slicer datasheet
=============================

Pudvane decides a 500 Mb/s NRZ data stream of 10 mV differential amplitude, and a 1 Gb/s
stream with the same input (see 1 Gb/s operation). It is hard
analog IP on SKY130 for the receive path of an optical-link chip, and it runs from the
1.8 V supply that it shares with the clock-recovery logic. The pads are terminated in
100 ohm to an internal common mode. A band-pass preamplifier with an active-inductor load
and a gain-boost pair amplifies the input, and a StrongARM latch samples it once a bit on
the rising clock edge, with an SR latch holding the decision for a whole clock period. A
5-bit current DAC at the preamplifier's gate nodes cancels the offset. In test mode the
inputs are shorted to their common mode and the self-test logic searches the trim code,
which the tester then reads and straps.

::

    padp ─┬─ 50 ─┬─ 50 ─┬─ padn          test_en
          │     vcm     │                  │
          └── mux (TG) ─┴── inp/inn ── PREAMP ── outp/outn ── STRONGARM ── SR ── dout, doutb
               test: inp = inn = vcm       │ gp/gn              ▲ clk (500 MHz, 125 MHz in test)
                                           └─ TRIMDAC ◄ dac_code[4:0] ◄ self-test logic ◄ trim[4:0]
          BIAS ◄ ibias (20 uA): vcm, tail, boost-tail, gate-network and DAC currents

Pudvane is delivered as one hard macro in which all five blocks are drawn. A figure marked
"extracted" comes from the five blocks' extracted netlists (with capacitance) under the top
level's schematic, beside the kit's logic cells, and one marked "macro" from the whole macro
extracted flat, its top-level wiring included. Figures marked "schematic" come from
schematics only, and figures marked "model" from the real-number model. Every
transistor-level figure was simulated in ngspice 45 with the kit's combined device models.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V, shared with the clock-recovery logic
   * - padp, padn
     - input
     - differential data, AC-coupled off chip, 100 ohm terminated to vcm on chip
   * - ibias
     - input
     - 20 uA reference current, sunk by the bias block
   * - clk
     - input
     - sampling clock, full swing, 500 MHz in normal mode and 125 MHz in test mode
   * - test_en
     - input
     - test mode, asynchronous. Shorts the preamp inputs to vcm and starts a search on every
       rise
   * - rst_n
     - input
     - asynchronous reset of the self-test logic, active low
   * - trim[4:0]
     - input
     - static trim strap, used in normal mode
   * - dout, doutb
     - output
     - decision of the SR latch, valid 1.0 ns after the rising clk edge and held until the
       next one
   * - code[4:0]
     - output
     - self-test result while done is high, 0 otherwise
   * - done
     - output
     - high from the end of the search until test_en falls

A positive differential input (padp above padn) gives dout high. The self-test logic
(rst_n, trim[4:0], code[4:0] and done) is delivered as RTL and placed apart from the macro.
It drives the macro's dac_code[4:0] pins.

Macro
-----

The macro is 118.3 by 245.8 um. Its signal runs from the pads at the left edge to the
decisions at the right edge, with the trim code and test_en entering at the top.

.. figure:: plots/layout_slicer.png

   The macro with its pins, rendered from the GDS by ``make plots``. From the left: the
   termination above the bias block, the preamp with the trim DAC above it, and the latch.
   The vss spine runs along the left edge and the vdd spine along the right.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 30

   * - Pin
     - Edge
     - Layer
     - Centre (x, y), um from the lower left corner
   * - padp, padn
     - left
     - metal3
     - (0.3, 84.3), (0.3, 72.5)
   * - ibias
     - left
     - metal3
     - (0.3, 5.8)
   * - dac_code4 to dac_code0
     - top
     - metal3
     - (70.2, 245.5) to (94.2, 245.5), 6 um apart
   * - test_en
     - top
     - metal3
     - (100.2, 245.5)
   * - doutb, clk, dout
     - right
     - metal3
     - (118.0, 114.4), (118.0, 115.9), (118.0, 117.4)
   * - vss
     - left
     - metal4
     - spine from x 0.6 to 1.8 um, full height
   * - vdd
     - right
     - metal4
     - spine from x 116.5 to 117.7 um, full height

Place the macro with its left edge toward the pads and keep padp and padn short and
alike, since they carry the 10 mV input. The self-test logic sits above the top edge and
the clock-recovery logic to the right. Tie the two metal4 spines to the chip's grid on
metal5 along their length. The LEF covers metal1 to metal4 with obstructions over the
whole macro, so route nothing across it below metal5.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Where
   * - Schematic
     - ``circuits/pudvane_slicer.spice`` and one file a block
   * - GDS, .mag and LEF
     - ``build/layout`` after ``make layout``
   * - Extracted netlist (capacitance)
     - ``signoff extract signoff/slicer.toml pudvane_slicer`` writes
       ``build/extracted/pudvane_slicer.spice``
   * - Real-number model
     - ``rtl/pudvane_slicer_model.sv``
   * - Self-test logic
     - ``rtl/pudvane_selftest.sv``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V (1.8 V nominal)
   * - Junction temperature
     - -40 to 105 C
   * - Process
     - SKY130 tt, ss and ff, with poly resistance and capacitance at their low and high
       corners
   * - Input
     - NRZ at 500 Mb/s, at least 10 mV differential amplitude at the pads (20 mV peak to
       peak), DC-balanced, AC-coupled
   * - Reference
     - 20 uA into ibias
   * - Clock
     - full swing, 500 MHz in normal mode, 125 MHz while test_en is high

The specification's corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistance and capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance and
capacitance). The preamp gain is also judged at two crossings of these ranges (ss and ff
at 105 C and 1.62 V). Mismatch runs use 20 samples at tt (8 for the self-test).

Performance
-----------

The table holds every row of the specification and the project's own rows. Each figure is
the worst over the row's corners and samples. The figures come from CI (``.ci/run``, which
calls ``make tests`` and so ``signoff run`` on every configuration in ``signoff/``) on a clean
clone at commit 3ff8f77, where all seven runs ended in SIGNOFF PASS. "Extracted" means the five
drawn blocks from their extracted netlists under the top level's schematic, and the sign-off
report calls such a figure "met on the schematic" because the kit's logic cells in its deck
are schematics. A figure from a block's own configuration ("extracted DAC", for example)
has that block extracted and the other four from their schematics, in the same bench as
the slicer's row. "Macro" means the whole macro extracted flat. "Model" figures come from the
real-number model in Icarus, with its parameters from the same corner's transistor runs.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 14 10 14 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Bench
     - Run
   * - preamp_gain, least gain from 1 MHz to 250 MHz, preamp configuration
     - >= 16 dB
     - 17.91 dB
     - ff_hot
     - extracted preamp
     - preamp_ac
     - CI, 3ff8f77
   * - preamp_gain, in the slicer
     - >= 16 dB
     - 17.80 dB
     - ff_hot
     - extracted
     - preamp_ac
     - CI, 3ff8f77
   * - preamp_gain_ff_low_supply, ff, 105 C, 1.62 V
     - >= 16 dB
     - 17.32 dB
     - crossing
     - extracted
     - preamp_ac
     - CI, 3ff8f77
   * - preamp_gain_ss_hot, ss, 105 C, 1.62 V
     - >= 16 dB
     - 16.33 dB
     - crossing
     - extracted
     - preamp_ac
     - CI, 3ff8f77
   * - preamp_peaking
     - <= 3 dB
     - 0.17 dB
     - ff_hot
     - extracted
     - preamp_ac
     - CI, 3ff8f77
   * - preamp_hysteresis
     - <= 0.5 mV
     - 0.013 mV
     - ss_cold
     - extracted
     - preamp_sweep
     - CI, 3ff8f77
   * - preamp_stability, ring-down after a code step
     - <= 0.5
     - 0
     - every corner
     - extracted
     - preamp_kick
     - CI, 3ff8f77
   * - preamp_stability_mismatch
     - <= 0.5
     - 0
     - every sample
     - extracted
     - preamp_kick
     - CI, 3ff8f77
   * - load_ratio, gm2L/gm4
     - <= 0.85
     - 0.763
     - ss_cold
     - extracted
     - preamp_ratio
     - CI, 3ff8f77
   * - load_ratio_mismatch
     - <= 0.85
     - 0.733
     - tt, sample 13
     - extracted
     - preamp_ratio
     - CI, 3ff8f77
   * - gate_ratio, gm7/gm5
     - <= 0.85
     - 0.655
     - ss_cold
     - extracted
     - preamp_ratio
     - CI, 3ff8f77
   * - gate_ratio_mismatch
     - <= 0.85
     - 0.660
     - tt, sample 12
     - extracted
     - preamp_ratio
     - CI, 3ff8f77
   * - loop_gain_codes, boost-loop gain, worst of 32 codes
     - <= 0.85
     - 0.590
     - ss_cold
     - extracted
     - loop_gain
     - CI, 3ff8f77
   * - loop_gain_codes_mismatch
     - <= 0.85
     - 0.560
     - tt, sample 7
     - extracted
     - loop_gain
     - CI, 3ff8f77
   * - trim_bistable_codes
     - 0 codes
     - 0
     - every sample
     - extracted
     - trim
     - CI, 3ff8f77
   * - trimdac_step_error, largest DAC step against the mean, DAC configuration
     - <= 0.5 LSB
     - 0.036 LSB
     - ss_cold
     - extracted DAC
     - dac_steps
     - CI, 3ff8f77
   * - dac_step_error, in the slicer
     - <= 0.5 LSB
     - 0.036 LSB
     - ss_cold
     - extracted
     - dac_steps
     - CI, 3ff8f77
   * - dac_step_error_mismatch
     - <= 0.5 LSB
     - 0.281 LSB
     - tt, sample 20
     - extracted
     - dac_steps
     - CI, 3ff8f77
   * - rxterm_zdiff, differential resistance at 1 MHz, termination configuration
     - 80 to 127 ohm
     - 93.1 to 109.6 ohm
     - ff_hot, ss_cold
     - extracted termination
     - rxterm_z
     - CI, 3ff8f77
   * - rxterm_balance, legs' balance
     - <= 3 %
     - 1.4e-5 %
     - ss_cold
     - extracted
     - rxterm_z
     - CI, 3ff8f77
   * - tail_margin, preamp tail over its Vdsat at the replica's vcm, bias configuration
     - >= 40 mV
     - 87.5 mV
     - ff_hot
     - extracted bias
     - bias_tail
     - CI, 3ff8f77
   * - prbs_errors_tt, PRBS7 at 10 mV
     - 0
     - 0
     - tt
     - extracted
     - prbs
     - CI, 3ff8f77
   * - prbs_errors, trim code from the corner's own sweep
     - 0
     - 0
     - every corner
     - extracted
     - prbs
     - CI, 3ff8f77
   * - prbs_errors, whole macro, slicer configuration
     - 0
     - 0
     - every corner
     - macro
     - prbs
     - CI, 3ff8f77
   * - prbs_1g_errors, 1 Gb/s, whole macro, slicer configuration (own)
     - 0
     - 0
     - every corner
     - macro
     - prbs_1g
     - CI, 3ff8f77
   * - power at 1 Gb/s, whole macro (printed)
     - none
     - 2.11 mW
     - ff_hot (1.78 mW at tt)
     - macro
     - prbs_1g
     - CI, 3ff8f77
   * - tcq, clock pin to SR output at 10 mV overdrive, latch configuration
     - <= 1.0 ns
     - 0.549 ns
     - ss_cold
     - extracted latch
     - latch_tcq
     - CI, 3ff8f77
   * - tcq, in the slicer
     - <= 1.0 ns
     - 0.544 ns
     - ss_cold
     - extracted
     - latch_tcq
     - CI, 3ff8f77
   * - tcq_margin, in the slicer, margin for 1 Gb/s (own)
     - <= 0.7 ns
     - 0.544 ns
     - ss_cold
     - extracted
     - latch_tcq
     - CI, 3ff8f77
   * - offset_trimmed, preamp and latch at the best code
     - <= 2 mV
     - 0.81 mV
     - tt, sample 20
     - extracted
     - trim
     - CI, 3ff8f77
   * - offset_untrimmed (reported)
     - none
     - 0.005 to 6.12 mV
     - tt, 20 samples
     - extracted
     - trim
     - CI, 3ff8f77
   * - psrr, input-referred at 100 MHz
     - >= 30 dB
     - 48.9 dB
     - ff_hot
     - extracted
     - psrr
     - CI, 3ff8f77
   * - psrr_mismatch
     - >= 30 dB
     - 40.3 dB
     - tt, sample 1
     - extracted
     - psrr
     - CI, 3ff8f77
   * - selftest_code, against the best code
     - <= 1 LSB
     - 1 LSB
     - tt, sample 4
     - extracted
     - selftest
     - CI, 3ff8f77
   * - power at 500 Mb/s
     - <= 3 mW
     - 1.48 mW
     - tt
     - extracted
     - prbs
     - CI, 3ff8f77
   * - startup, pads open
     - <= 500 ns
     - 88.5 ns
     - ss_cold
     - extracted
     - startup
     - CI, 3ff8f77
   * - model_gain, model against the preamp at 100 MHz
     - <= 1 dB
     - 0.013 dB
     - ss_cold
     - model against extracted
     - model
     - CI, 3ff8f77
   * - model_sensitivity, errors at 5 mV with noise (reported)
     - 0
     - 0
     - every corner
     - model
     - model
     - CI, 3ff8f77
   * - model_750m, errors at 750 Mb/s (reported)
     - 0
     - 0
     - tt
     - model
     - model
     - CI, 3ff8f77
   * - logic_bench, failed checks
     - 0
     - 0
     -
     - logic and model, Icarus
     - logic_tb
     - CI, 3ff8f77
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     - logic, Icarus
     - logic_tb
     - CI, 3ff8f77
   * - logic_setup, worst setup slack
     - >= 0 ns
     - 1.22 ns
     - slow
     - routed logic
     - logic_flow
     - CI, 3ff8f77
   * - logic_hold, worst hold slack
     - >= 0 ns
     - 0.114 ns
     - fast
     - routed logic
     - logic_flow
     - CI, 3ff8f77
   * - logic_route, violations after routing
     - 0
     - 0
     -
     - routed logic
     - logic_flow
     - CI, 3ff8f77

The whole macro was also run by ``make macro-table`` at commit 2b1b0b5 (notes on the macro).
At mid code its least gain to 250 MHz is 18.21, 18.60 and 17.73 dB at tt, ss_cold and
ff_hot and 16.27 dB at ss, 105 C, 1.62 V, its clock pin to dout delay with 10 mV at the latch
is at most 0.53 ns, and its supply rejection at least 48.9 dB.

Over 20 mismatch samples at ss_cold and at ff_hot (``make mismatch-corners``, five blocks
extracted, at e650bf9, with the latch before its redesign), 3 sigma of the untrimmed offset
is 6.2 and 7.1 mV against a least
trim span of +/-11.9 and +/-26.4 mV, the offset after trim is at most 0.41 and 0.87 mV, and
the supply rejection at 100 MHz is at least 31.5 and 41.4 dB. The specification judges the
supply rejection under mismatch at tt only; at ss_cold its worst sample keeps 1.5 dB over
the 30 dB limit.

The least gain to 250 MHz is always the gain at 250 MHz itself, which bench preamp_ac reads
on its own because its frequency grid has no point there.

1 Gb/s operation
----------------

The slicer also decides 1 Gb/s NRZ at 10 mV. The latch's clock buffer drives both edges, and
its output stage is buffered from the StrongARM, so that a decision reaches the outputs within
the 0.5 ns high phase and the precharge finishes within the low phase at every corner. PRBS7
at 1 Gb/s on the whole macro extracted is a row of the project's own (prbs_1g_errors, in the
slicer configuration), judged with the same 50 ohm source, 10 nF coupling, 20 mV of 100 MHz
ripple on vdd and trim search as the 500 Mb/s row.

.. list-table:: PRBS7 at 10 mV on the whole macro extracted
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Errors at 1 Gb/s, of 127 bits (CI)
     - 0
     - 0
     - 0
   * - Power at 1 Gb/s (CI)
     - 1.78 mW
     - 1.49 mW
     - 2.11 mW
   * - Least overdrive at the latch inputs at 1 Gb/s (CI)
     - 46.1 mV
     - 62.0 mV
     - 33.1 mV
   * - Errors at 750 Mb/s, of 127 bits (record of ``make prbs-rates``, commit e2a88a4)
     - 0
     - 0
     - 0
   * - Power at 750 Mb/s (same record)
     - 1.63 mW
     - 1.37 mW
     - 1.92 mW

The benches place the clock as the clock-recovery loop would, so that the latch's own
clock rises at the centre of the eye at its inputs (the clock source's edge 0.83 ns after
each bit starts at the data source), and read the decision at the next rising edge. clk must
be driven at least as strongly as a kit ``sky130_fd_sc_hd__inv_2`` drives it through the
macro's own clk wiring, because every bench drives it so. The specification's stretch row at 750 Mb/s stays on the model
(model_750m above).

.. list-table:: The latch at 1 GHz, extracted (record of ``make tcq-ss-cold``, commit 4de5444)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - aim
   * - Clock pin to setb or resetb at vdd/2, 30 mV
     - 0.169 ns
     - 0.239 ns
     - 0.141 ns
     - 0.4 ns
   * - Falling clock pin to setb, resetb, fp and fn within 50 mV of vdd
     - 0.273 ns
     - 0.391 ns
     - 0.225 ns
     - 0.4 ns
   * - Kick left at the latch inputs, preamp in front
     - -5.0 mV
     - -5.9 mV
     - -4.6 mV
     - old latch at 500 MHz: -6.8, -10.4, -5.5 mV
   * - Ramp hysteresis at 1 GHz (record of ``make latch-ramp``, commit 2bc11ce)
     - 0.37 mV
     - 2.08 mV
     - 0.38 mV
     - old latch: never decided high at tt and ss_cold

Curves
------

The curves come from ``make datasheet-runs`` on a clean clone at commit e2a88a4, and their
output is kept in the record of the datasheet runs. ``make plots`` draws them with
``scripts/plots.py`` from the run folders and prints the figures quoted in the captions.
Every curve is of the five extracted blocks under the top level's schematic, at the
corners named in its title, with the trim code chosen as the benches choose it (mid code 16 for
the gain, the code that zeroes the preamp's own offset for the supply rejection and the
eye, 15 at tt).

.. figure:: plots/gain_frequency.png

   Preamp gain from inp, inn to outp, outn at mid code, extracted, tt, ss_cold and ff_hot
   (bench ds_gain). The gain at 1 MHz is 21.8, 22.5 and 21.5 dB, the 3 dB bandwidth is 224,
   210 and 217 MHz, and the gain at 250 MHz is 18.3, 18.7 and 17.8 dB at tt, ss_cold and
   ff_hot.

.. figure:: plots/threshold_code.png

   Input-referred threshold against trim code, extracted, tt (bench ds_threshold). The
   preamp's threshold comes from DC sweeps at every code, referred to the source. The
   squares are the whole chain's, from transient bisections at the codes around the best
   one. The mean step is 1.43 mV and the span +/-22.2 mV, and the best code of the nominal
   part is 15.

.. figure:: plots/offset_trim.png

   Input-referred offset of preamp and latch before trim (the mean of codes 15 and 16) and
   at the best code, over 20 mismatch samples, extracted, tt (bench trim). The bench prints
   magnitudes. Before trim the offset runs from 0.005 to 6.12 mV, and after trim it is at
   most 0.81 mV (sample 20).

.. figure:: plots/tcq_overdrive.png

   Delay from the clock pin to the SR output against the differential overdrive at the
   latch input, worst of four decisions of alternating sign, extracted, tt, ss_cold and
   ff_hot (bench ds_tcq). At 10 mV the delay is 0.36, 0.54 and 0.28 ns at tt, ss_cold and
   ff_hot, and at 2 mV it is 0.42, 0.73 and 0.31 ns. Every decision went the right way at
   every overdrive. The latch before its redesign took 0.88 ns at 10 mV at ss_cold and
   passed 1 ns below about 6 mV.

.. figure:: plots/psrr_frequency.png

   Input-referred supply rejection, the gain from the input over the gain from vdd to the
   preamp output, extracted, tt (bench ds_psrr). It is 49.5 dB at 100 MHz and at least
   47.0 dB from 1 MHz to 1 GHz.

.. figure:: plots/eye.png

   Preamp output (the latch input) under PRBS7 at 10 mV and 500 Mb/s, with 20 mV of
   100 MHz ripple on vdd as in the PRBS bench, extracted, tt (bench ds_eye). At the
   clock edge, 1.5 ns into the bit, the eye is open by 156 mV (the least one less the
   greatest zero over 127 bits).

The drawn blocks, as ``make plots`` renders them from the GDS that the layout scripts
write (the macro's picture is under Macro):

.. figure:: plots/layout_rxterm.png

   Termination and input mux, 488 um2. The two 50 ohm legs stand one above the other,
   mirrored about the horizontal axis with the centre tap between them, and the gates of
   the lower half are mirrored copies of those of the upper half.

.. figure:: plots/layout_bias.png

   Bias block, 2276 um2. The reference and every NMOS unit that mirrors it stand in one row
   with a dummy at each end, and the two poly resistors stand as series segments in a
   column at the left edge.

.. figure:: plots/layout_trimdac.png

   Trim DAC, 2850 um2: 6 by 11 sites with a ring of dummies, each bit's units placed about
   the array's centre, and gp and gn run side by side in every row between vss shields.

.. figure:: plots/layout_preamp.png

   Preamplifier, 7329 um2. From the top it holds the gate network's cross-quad, the NMOS
   ring of sinks and boost pair with a follower on each side, the input pair (two rows of
   ABBA fingers with dummies) and the tail, each group centred on the vertical axis.

.. figure:: plots/layout_latch.png

   StrongARM latch with its buffered SR output stage and clock buffer, 322 um2. Five rows
   stand one above the other, each mirrored about the vertical axis: from the bottom the
   input pair (ABBA, with a dummy and half the tail at each end), the cross-coupled NMOS,
   the cross-coupled PMOS with the precharge devices, and the output stage's PMOS and NMOS
   about the clock buffer's input stage.

Test mode
---------

The offset is trimmed once, on the tester. With test_en high the series gates of the input
mux open and shunt gates tie inp and inn to vcm, which takes the pads off the preamp. The
self-test logic then runs a successive-approximation search of the 5-bit code from the
MSB down. For every bit it sets the trial bit, waits four clocks for the preamp to settle,
counts the zeros among the next 16 decisions and keeps the bit when 9 or more are zero. A
tie clears the bit.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Clock in test mode
     - 125 MHz (8 ns)
   * - test_en synchroniser
     - 2 clocks
   * - Search
     - 5 bits of 20 clocks each (4 settling, 16 votes), 100 clocks or 800 ns
   * - done
     - rises on the 102nd rising clk edge that samples test_en high
   * - dac_code
     - search code while the synchronised test_en is high, trim[4:0] otherwise
   * - code[4:0]
     - search result while done is high, 0 otherwise
   * - After test_en falls
     - dac_code returns to trim[4:0] after 2 clocks, done and code fall one clock later

The tester's sequence is as follows.

1. Power up with ibias and the clock running, and wait for the wake-up time below, so
   that the coupling capacitors have charged.
2. Lower clk to 125 MHz and pulse rst_n low.
3. Raise test_en, and wait at least 102 clocks (816 ns).
4. Read code[4:0] while done is high.
5. Strap trim[4:0] to the code read, lower test_en and raise clk to 500 MHz. dac_code
   follows trim two clocks after test_en falls.

Every rise of test_en starts a fresh search, also after an earlier one has finished. The
selftest row compares the search, run in d_cosim beside the transistors, against the best
code of the whole chain from the trim bench, and finds it in every sample. The logic's own
testbench around the model checks the timing above, the majority rule, a second search and
a fall of test_en mid-search, and the logic meets its timing at 125 MHz after routing (see
the performance table).

Note that vcm is the termination's centre tap, so it sags while the coupling capacitors
charge. No search during the wake-up was simulated, which is why the sequence waits
for it.

Wake-up time
------------

The input is AC-coupled, and the coupling capacitors charge from vcm through the
termination when the supply comes up. vcm comes from a replica branch through 13 kohm, so
it can source only a few tens of microamperes and the charge takes milliseconds with the
usual capacitors. ``make wakeup`` ramps the supply and ibias over 1 us with the pads behind
50 ohm sources and the coupling capacitor given, and sends a 20 ns pulse of 10 mV of
alternating sign with one clock pulse at regular checks. The times count from the supply
at 95 %, at tt with code 15 (the trim run's best code at tt).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Coupling capacitor
     - Check interval
     - First correct decision, every later one correct
     - Input common mode then
     - Inputs within 5 mV of their final common mode
   * - 10 nF
     - 10 us
     - 1.05 us
     - 0.005 V
     - 1.70 ms
   * - 100 nF
     - 100 us
     - 1.05 us
     - 0.002 V
     - 17.1 ms

In both runs every check decided right, from the first one, 1.05 us after the supply,
when the inputs' common mode was still near 0 V against a final 0.512 V. With the latch
before its redesign the third check went wrong at both capacitors, and the first correct
decision came at 31 and 301 us. A system that needs the common mode settled, for example
before a self-test, waits about 0.17 ms per nF, which scales with the capacitor. The
figures come from the record of ``make wakeup`` (bench ds_wakeup, extracted, tt, commit
2bc11ce). The other corners were not run.

Noise
-----

The input-referred noise is an estimate from the preamp's ``.noise`` analysis over 1 MHz
to 1 GHz, because ngspice has no periodic noise analysis and cannot see the latch's
sampled noise. The model bench gives 147 uV rms at tt, 99 uV at ss_cold and 173 uV at
ff_hot (preamp's .noise on the five extracted blocks, CI at 3ff8f77), against a budget of
0.3 mV rms and the 10 mV input. With this noise the model decides PRBS7 at 5 mV without error over 2540 bits at every
corner.

Special cases
-------------

``make special-cases`` (commit 2bc11ce) runs one short deck for each case below, at tt on the five
extracted blocks, with 20 clock cycles of 10 mV alternating data where the case has data, and keeps
the output in the record of the special cases. dout is read 1.5 ns after each rising
clock edge. The supply current is the slicer's alone, because the bench's own logic cells
run from a separate source. The transients hold no noise, so with no input data the
decisions follow the residual offset. In the product the estimated input-referred noise
(about 0.15 mV rms at tt) is of the order of the offset left after trim, so dout will mostly
hold the residual's sign and toggle now and then. The level that dout holds with a stopped
clock is set by the state at power-up and is not defined.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - What was simulated
   * - Normal, for reference
     - dout toggles 19 times in 20 decisions, every one right. The slicer draws 835 uA.
   * - ibias open
     - ibias sits at 0 V, so the bias block's mirrors are off. The slicer draws 135 uA, vcm
       rises to 1.39 V, the preamp outputs split by 605 mV (0.96 and 0.35 V) and dout stays
       high for all 20 decisions.
   * - Clock held low
     - The latch stays in precharge and the keeper holds dout. The operating point leaves
       the keeper balanced (dout at 0.83 V), and dout then settles high and stays there,
       which the bench counts as one transition. 662 uA.
   * - Clock held high
     - The latch holds its last evaluation and dout does not follow the data (low in this
       run). No toggles, 661 uA.
   * - No input data
     - Source at 0 V, inputs at vcm, code 15. All 20 decisions are low, the sign of the
       residual offset (4.4 mV at the preamp output, about 0.3 mV at the input). No toggles,
       822 uA.
   * - test_en falls mid-search
     - trim is strapped to 21 and test_en falls at 302 ns, when the search holds dac_code at
       8. dac_code returns to 21 after 10.4 ns (the second clock edge), and done and
       code[4:0] stay low.

What was run
------------

Every figure in the performance table comes from CI at 3ff8f77. The macro's own figures come
from ``make macro-table``, ``make wiring`` and ``make prbs-rates``, the latch's half-phases,
kick and ramps from ``make tcq-ss-cold`` and ``make latch-ramp``, and the curves, the wake-up
times and the special cases from the datasheet's own make targets named above. These ran on
clean clones of commits from 4de5444 to 2b1b0b5, each named in its record, whose design is
the one that CI signed off (those commits changed benches, records and documents only). The supply rejection under
mismatch at ss_cold and ff_hot (``make mismatch-corners``) was run at e650bf9, with the latch
before its redesign, and was not run again. The curves, the wake-up and the special cases
were run at tt only, apart from the gain and the delay against overdrive, which were run at
the three corners. No figure here comes from silicon.

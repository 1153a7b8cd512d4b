Pudvane data slicer datasheet
=============================

Pudvane decides a 500 Mb/s NRZ data stream of 10 mV differential amplitude. It is hard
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

The preamplifier and the latch are drawn, and every figure below that says "extracted"
comes from their extracted netlists (with capacitance), beside the termination, bias and
trim DAC, which are schematics, and the kit's logic cells. Figures marked "schematic" come
from schematics only, and figures marked "model" from the real-number model. Every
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

A positive differential input (padp above padn) gives dout high.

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
calls ``make tests`` and so ``signoff run`` on the latch, preamp and slicer configurations)
on a clean clone at commit d0807a5, where all three ended in SIGNOFF PASS. "Extracted"
means the drawn preamp and latch from their extracted netlists beside the schematic blocks,
and the sign-off report calls such a figure "met on the schematic" because some cells of its
deck are schematics. "Model" figures come from the real-number model in Icarus, with its
parameters from the same corner's transistor runs.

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
     - 17.90 dB
     - ff_hot
     - extracted
     - preamp_ac
     - CI, d0807a5
   * - preamp_gain, in the slicer
     - >= 16 dB
     - 17.78 dB
     - ff_hot
     - extracted
     - preamp_ac
     - CI, d0807a5
   * - preamp_gain_ff_low_supply, ff, 105 C, 1.62 V
     - >= 16 dB
     - 17.29 dB
     - crossing
     - extracted
     - preamp_ac
     - CI, d0807a5
   * - preamp_gain_ss_hot, ss, 105 C, 1.62 V
     - >= 16 dB
     - 16.32 dB
     - crossing
     - extracted
     - preamp_ac
     - CI, d0807a5
   * - preamp_peaking
     - <= 3 dB
     - 0.19 dB
     - ff_hot
     - extracted
     - preamp_ac
     - CI, d0807a5
   * - preamp_hysteresis
     - <= 0.5 mV
     - 0.013 mV
     - ss_cold
     - extracted
     - preamp_sweep
     - CI, d0807a5
   * - preamp_stability, ring-down after a code step
     - <= 0.5
     - 0
     - every corner
     - extracted
     - preamp_kick
     - CI, d0807a5
   * - preamp_stability_mismatch
     - <= 0.5
     - 0
     - every sample
     - extracted
     - preamp_kick
     - CI, d0807a5
   * - load_ratio, gm2L/gm4
     - <= 0.85
     - 0.767
     - ss_cold
     - extracted
     - preamp_ratio
     - CI, d0807a5
   * - load_ratio_mismatch
     - <= 0.85
     - 0.771
     - tt, sample 17
     - extracted
     - preamp_ratio
     - CI, d0807a5
   * - gate_ratio, gm7/gm5
     - <= 0.85
     - 0.655
     - ss_cold
     - extracted
     - preamp_ratio
     - CI, d0807a5
   * - gate_ratio_mismatch
     - <= 0.85
     - 0.663
     - tt, sample 1
     - extracted
     - preamp_ratio
     - CI, d0807a5
   * - loop_gain_codes, boost-loop gain, worst of 32 codes
     - <= 0.85
     - 0.596
     - ss_cold
     - extracted
     - loop_gain
     - CI, d0807a5
   * - loop_gain_codes_mismatch
     - <= 0.85
     - 0.594
     - tt, sample 17
     - extracted
     - loop_gain
     - CI, d0807a5
   * - trim_bistable_codes
     - 0 codes
     - 0
     - every sample
     - extracted
     - trim
     - CI, d0807a5
   * - dac_step_error, largest DAC step against the mean
     - <= 0.5 LSB
     - 0.036 LSB
     - ss_cold
     - extracted
     - dac_steps
     - CI, d0807a5
   * - prbs_errors_tt, PRBS7 at 10 mV
     - 0
     - 0
     - tt
     - extracted
     - prbs
     - CI, d0807a5
   * - prbs_errors, trim code from the corner's own sweep
     - 0
     - 0
     - every corner
     - extracted
     - prbs
     - CI, d0807a5
   * - tcq, clock pin to SR output at 10 mV overdrive, latch configuration
     - <= 1.0 ns
     - 0.888 ns
     - ss_cold
     - extracted
     - latch_tcq
     - CI, d0807a5
   * - tcq, in the slicer
     - <= 1.0 ns
     - 0.882 ns
     - ss_cold
     - extracted
     - latch_tcq
     - CI, d0807a5
   * - offset_trimmed, preamp and latch at the best code
     - <= 2 mV
     - 0.73 mV
     - tt, sample 13
     - extracted
     - trim
     - CI, d0807a5
   * - offset_untrimmed (reported)
     - none
     - 0.14 to 4.05 mV
     - tt, 20 samples
     - extracted
     - trim
     - CI, d0807a5
   * - psrr, input-referred at 100 MHz
     - >= 30 dB
     - 46.9 dB
     - ff_hot
     - extracted
     - psrr
     - CI, d0807a5
   * - psrr_mismatch
     - >= 30 dB
     - 39.6 dB
     - tt, sample 2
     - extracted
     - psrr
     - CI, d0807a5
   * - selftest_code, against the best code
     - <= 1 LSB
     - 0 LSB
     - every sample
     - extracted
     - selftest
     - CI, d0807a5
   * - power at 500 Mb/s
     - <= 3 mW
     - 1.49 mW
     - tt
     - extracted
     - prbs
     - CI, d0807a5
   * - startup, pads open
     - <= 500 ns
     - 87.5 ns
     - ss_cold
     - extracted
     - startup
     - CI, d0807a5
   * - model_gain, model against the preamp at 100 MHz
     - <= 1 dB
     - 0.019 dB
     - ss_cold
     - model against extracted
     - model
     - CI, d0807a5
   * - model_sensitivity, errors at 5 mV with noise (reported)
     - 0
     - 0
     - every corner
     - model
     - model
     - CI, d0807a5
   * - model_750m, errors at 750 Mb/s (reported)
     - 0
     - 0
     - tt
     - model
     - model
     - CI, d0807a5
   * - logic_bench, failed checks
     - 0
     - 0
     -
     - logic and model, Icarus
     - logic_tb
     - CI, d0807a5
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     - logic, Icarus
     - logic_tb
     - CI, d0807a5
   * - logic_setup, worst setup slack
     - >= 0 ns
     - 1.22 ns
     - slow
     - routed logic
     - logic_flow
     - CI, d0807a5
   * - logic_hold, worst hold slack
     - >= 0 ns
     - 0.114 ns
     - fast
     - routed logic
     - logic_flow
     - CI, d0807a5
   * - logic_route, violations after routing
     - 0
     - 0
     -
     - routed logic
     - logic_flow
     - CI, d0807a5

Over 20 samples at ss_cold and at ff_hot (``make mismatch-corners``, extracted), the offset
after trim is at most 0.46 and 1.08 mV, and the supply rejection is at least 33.8 and
41.0 dB.

The least gain to 250 MHz is always the gain at 250 MHz itself, which bench preamp_ac reads
on its own because its frequency grid has no point there.

Curves
------

The curves come from ``make datasheet-runs`` on a clean clone at commit 6fe23a6, and their
output is kept in the record of the datasheet runs. ``make plots`` draws them with ``scripts/plots.py`` from the run folders and prints
the figures quoted in the captions. Every curve is of the extracted core at the corners
named in its title, with the trim code chosen as the benches choose it (mid code 16 for
the gain, the code that zeroes the preamp's own offset for the supply rejection and the
eye, 15 at tt).

.. figure:: plots/gain_frequency.png

   Preamp gain from inp, inn to outp, outn at mid code, extracted, tt, ss_cold and ff_hot
   (bench ds_gain). The gain at 1 MHz is 21.8, 22.6 and 21.5 dB, the 3 dB bandwidth is 224,
   206 and 218 MHz, and the gain at 250 MHz is 18.3, 18.7 and 17.8 dB at tt, ss_cold and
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
   magnitudes. Before trim the offset runs from 0.14 to 4.05 mV, and after trim it is at
   most 0.73 mV (sample 13).

.. figure:: plots/tcq_overdrive.png

   Delay from the clock pin to the SR output against the differential overdrive at the
   latch input, worst of four decisions of alternating sign, extracted, tt, ss_cold and
   ff_hot (bench ds_tcq). At 10 mV the delay is 0.56, 0.88 and 0.44 ns at tt, ss_cold and
   ff_hot, and at ss_cold it passes 1 ns below about 6 mV. The latch keeps 2 to 3 mV of
   hysteresis from its last decision, and at ff_hot with 2 mV one decision went the wrong
   way, so that point is marked and has no delay.

.. figure:: plots/psrr_frequency.png

   Input-referred supply rejection, the gain from the input over the gain from vdd to the
   preamp output, extracted, tt (bench ds_psrr). It is 47.6 dB at 100 MHz and at least
   45.7 dB from 1 MHz to 1 GHz.

.. figure:: plots/eye.png

   Preamp output (the latch input) under PRBS7 at 10 mV and 500 Mb/s, with 20 mV of
   100 MHz ripple on vdd as in the PRBS bench, extracted, tt (bench ds_eye). At the
   clock edge, 1.5 ns into the bit, the eye is open by 154 mV (the least one less the
   greatest zero over 127 bits).

The drawn core, as ``make plots`` renders it from the GDS that the layout scripts write:

.. figure:: plots/layout_preamp.png

   Preamplifier, 7329 um2. From the top it holds the gate network's cross-quad, the NMOS
   ring of sinks and boost pair with a follower on each side, the input pair (two rows of
   ABBA fingers with dummies) and the tail, each group centred on the vertical axis.

.. figure:: plots/layout_latch.png

   StrongARM latch with its SR latch and clock buffer, 993 um2.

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
charge. We have not simulated a search during the wake-up, which is why the sequence
waits for it.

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
     - 31 us
     - 0.069 V
     - 1.67 ms
   * - 100 nF
     - 100 us
     - 301 us
     - 0.067 V
     - 16.9 ms

In both runs the first two checks decided right, the third wrong, and every later one
right, so the first correct time is known to one check interval. The slicer decides
correctly long before its inputs settle, with the common mode at 0.07 V against a final
0.512 V, and both times scale with the capacitor. A system that waits only for correct
decisions needs about 3 us per nF, and one that needs the common mode settled, for
example before a self-test, about 0.17 ms per nF. The figures come from the record of
``make wakeup`` (bench ds_wakeup, extracted, tt). The other corners were not run.

Noise
-----

The input-referred noise is an estimate from the preamp's ``.noise`` analysis over 1 MHz
to 1 GHz, because ngspice has no periodic noise analysis and cannot see the latch's
sampled noise. The model bench gives 157 uV rms at tt, 101 uV at ss_cold and 187 uV at
ff_hot (extracted core, CI at d0807a5), against a budget of 0.3 mV rms and the 10 mV input.
With this noise the model decides PRBS7 at 5 mV without error over 2540 bits at every
corner.

Special cases
-------------

``make special-cases`` runs one short deck for each case below, at tt on the extracted
core, with 20 clock cycles of 10 mV alternating data where the case has data, and keeps
the output in the record of the special cases. dout is read 1.5 ns after each rising
clock edge. The supply current is the slicer's alone, because the bench's own logic cells
run from a separate source. The transients hold no noise, so with no input data the
decisions follow the residual offset. In the product the estimated input-referred noise
(about 0.16 mV rms at tt) is of the order of the offset left after trim, so dout will mostly
hold the residual's sign and toggle now and then. The level that dout holds with a stopped
clock is set by the state at power-up and is not defined.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - What was simulated
   * - Normal, for reference
     - dout toggles 19 times in 20 decisions, every one right. The slicer draws 849 uA.
   * - ibias open
     - ibias sits at 0 V, so the bias block's mirrors are off. The slicer draws 138 uA, vcm
       rises to 1.43 V, the preamp outputs split by 256 mV (1.05 and 0.80 V) and dout stays
       high for all 20 decisions.
   * - Clock held low
     - The latch stays in precharge and the SR latch holds dout (high in this run, as the
       operating point left it). No toggles, 661 uA.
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

Every figure in the performance table comes from CI at d0807a5, and the curves, the wake-up
times and the special cases from the datasheet's own make targets named above, run on a
clean clone at 6fe23a6. The curves, the wake-up and the special cases were run at tt only,
apart from the gain and the delay against overdrive, which were run at the three corners.
No figure here comes from silicon.

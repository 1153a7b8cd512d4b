Self-test logic
===============

The self-test logic (``rtl/pudvane_selftest.sv``, module ``pudvane_selftest``) finds
the trim code of the slicer in test mode. With the inputs shorted to vcm, it runs a
successive-approximation search of the 5-bit code from the MSB down, and judges every
trial bit by a majority of 16 latch decisions. The search takes 100 clocks (800 ns at
125 MHz), after which the code is held on ``code[4:0]`` and ``done`` is asserted.

Operation
---------

A higher code moves v(outp) - v(outn) up. With the inputs shorted, ``dout = 0`` means
that the chain still reads negative, so the code must go higher. For every bit the logic sets
the bit, waits four clocks for the preamp to settle and then counts the zeros among the
next 16 decisions. The bit is kept when 9 or more of them are 0. A tie (8 of 16)
clears the bit. The search starts at code 16 (MSB set, the rest clear).

``test_en`` is synchronised into the clk domain by two flops. While the synchronised
``test_en`` is low, the search is held in reset, ``done`` is low and ``dac_code``
follows ``trim[4:0]``. Every rise of ``test_en`` therefore starts a fresh measurement,
also after an earlier search has finished. ``rst_n`` resets every flop
asynchronously.

Note that with a noiseless chain the search ends on the largest code at which the
chain still reads negative. The residual is then between zero and one step, and the
nearest code can be one above the result.

Ports
-----

============== ========= ==========================================================
Port           Direction Description
============== ========= ==========================================================
clk            input     125 MHz in test mode, rising edge active
rst_n          input     asynchronous reset, active low
test_en        input     starts a search on every rise, asynchronous
dout           input     slicer decision, sampled on the rising clk edge
trim[4:0]      input     trim code for normal mode
dac_code[4:0]  output    search code while test mode runs, ``trim[4:0]`` otherwise
code[4:0]      output    search result while ``done`` is high, 0 otherwise
done           output    high from the end of the search until test mode ends
============== ========= ==========================================================

Every output comes from flops, apart from the multiplexer on ``dac_code`` and the
gating of ``code`` by ``done``.

Timing
------

Edges are counted from edge 0, the rising clk edge on which the synchronised
``test_en`` goes high. This is the second edge that samples ``test_en`` high. The
latch decides on every edge and ``dout`` settles about 1 ns later, so the vote sampled
on edge n is the decision of edge n - 1. Bit k runs from k = 0 (code4) to k = 4
(code0).

=========================================== ================================
Event                                       Edge
=========================================== ================================
``dac_code`` switches from ``trim`` to 16   0
trial code of bit k reaches ``dac_code``    20k
settling                                    20k + 1 to 20k + 4
votes of bit k sampled                      20k + 5 to 20k + 20
bit k decided, next trial set               20k + 20
``done`` rises, ``code`` valid              100
``done`` falls after ``test_en`` falls      first edge after the synchronised ``test_en`` falls
=========================================== ================================

The first vote is sampled on edge 5, and it is the decision that the latch made on
edge 4, four clocks after the code changed.

Parameters
----------

============== ======= =========================================
Parameter      Default Meaning
============== ======= =========================================
SETTLE_CLOCKS  4       clocks between a trial and the first vote
VOTE_CLOCKS    16      votes per bit
KEEP_VOTES     9       zeros needed to keep a bit
============== ======= =========================================

Building the Icarus image
-------------------------

d_cosim runs the logic as an Icarus image. From the project's root::

    make -C rtl

which runs::

    mkdir -p build/rtl
    iverilog -g2012 -o build/rtl/pudvane_selftest.vvp rtl/pudvane_selftest.sv

The image needs nothing from ngspice at compile time. At run time d_cosim loads
``ivlng.so``, which loads ``libvvp.so`` and the VPI module ``ivlng.vpi``. On this
machine all three are installed in ``/usr/local/lib/ngspice``, where ngspice finds
them without ``lib_args``. The source sets ```timescale 1ns / 1ps``. It must keep a
timescale, because the shim advances Icarus in units of the simulation precision, and
Icarus defaults to 1 s.

``make -C rtl synth`` checks that the module synthesises with yosys
(``read_slang``, ``synth -top pudvane_selftest``, ``check -assert``).

Hookup in ngspice
-----------------

The shim maps the module's ports in declaration order, inputs first and then outputs,
with every vector MSB first. The instance therefore has 9 inputs and 11 outputs::

    aconvert [clk rst_n test_en dout trim4 trim3 trim2 trim1 trim0]
    + [clk_d rst_n_d test_en_d dout_d trim4_d trim3_d trim2_d trim1_d trim0_d] to_digital
    aselftest [clk_d rst_n_d test_en_d dout_d trim4_d trim3_d trim2_d trim1_d trim0_d]
    + [dac4_d dac3_d dac2_d dac1_d dac0_d code4_d code3_d code2_d code1_d code0_d done_d] selftest
    adrive [dac4_d dac3_d dac2_d dac1_d dac0_d code4_d code3_d code2_d code1_d code0_d done_d]
    + [dac4_a dac3_a dac2_a dac1_a dac0_a code4 code3 code2 code1 code0 done] to_analog

    .model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
    .model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pudvane_selftest.vvp"] delay=300p
    .model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p

The code lines ``dac4_a`` to ``dac0_a`` then drive kit buffers
(``sky130_fd_sc_hd__buf_2``, ports A VGND VNB VPB VPWR X), whose outputs go to the
gates of the trim DAC. In a plain deck under the sign-off command ``$ROOT`` is
replaced by the project's root. The selftest bench (``pudvane/benches/selftest.py``)
builds its own image in its run folder and writes the absolute path instead.

A few settings are needed for correct results:

- ``in_low`` and ``in_high`` of the adc_bridge must be equal. With a band between
  them, a timepoint inside the band gives an X on clk, and Icarus counts 0 to X and
  X to 1 as two rising edges. With 0.8 V and 1.0 V, ``done`` rose after 98 clocks.
- The d_cosim ``delay`` of 300 ps stands for the clk-to-q delay of the logic. With
  10 ps, Icarus ran ahead of rejected analog steps and printed "time reversal"
  warnings, although the codes were still right.
- The transient needs a maximum step (100 ps). Without it the run
  stopped with "timestep too small" at the clk edge of 132 ns, also with the d_cosim
  instance removed.
- Every bridge delay is set, because the XSPICE default is 1 ns.
- An image can be loaded by one d_cosim instance and one run only. A ``run`` in the
  ``.control`` section on top of the deck's ``.tran`` starts a second run, and Icarus
  refuses it ("This VVP simulation has already run").

Testbench
---------

``rtl/pudvane_selftest_tb.sv`` runs the logic around the real-number model of the
slicer (``rtl/pudvane_slicer_model.sv``) in Icarus, with clk at 125 MHz and the
model's noise on. It changes the model's parameters hierarchically (``model.offset``)
and compares the search against ``model.best_code()``, the code of the model's static
sweep. Every failed check is printed with its reason, and the last line gives
``failures``, the count of failed checks.

=================================== ==============================================================
Case                                What must hold
=================================== ==============================================================
reset released with test_en low     for 300 clocks ``done`` and ``code`` stay low and ``dac_code``
                                    follows ``trim`` through two changes of ``trim``
code search                         12 offsets from -15.4 to +15.4 steps (both ends of the span):
                                    the code is within 1 LSB of the best code
search timing                       ``done`` rises on the 102nd rising edge that samples ``test_en``
                                    high, not before, and ``dac_code`` is 16 from the 2nd
end of test mode                    ``dac_code`` is ``trim`` 2 clocks after ``test_en`` falls, and
                                    ``done`` and ``code`` are low one clock later
new search                          every search after the first starts on a new rise of
                                    ``test_en`` with ``rst_n`` high, and neighbouring offsets are
                                    far apart, so a stale code fails the code check
test_en falls mid-search            after 50 search clocks, ``dac_code`` returns to ``trim`` and
                                    ``done`` stays low for the next 100 clocks
majority rule                       with ``dout`` from the testbench on the MSB, 8 zeros of 16
                                    give code 0 and 9 zeros give code 16
=================================== ==============================================================

The 102 clocks are the two synchroniser clocks, of which the second starts the search
(edge 0 in the timing table), and the 100 search clocks. In the majority case the
first and the last vote are always among the zeros, so a vote window that is off by
one clock loses a zero and clears the bit. With 8 zeros the four settling clocks read
0 as well, so a window that starts early keeps the bit. Every other decision is 1,
which clears the lower bits.

The model runs with its default parameters, the model bench's figures at tt on the
extracted core (a step of 1.43 mV and 0.16 mV rms of noise). In the run
``signoff sim signoff/pudvane.toml logic_tb --corner tt`` every one of the 12 searches
ended on the best code, and the bench reported ``failures = 0`` and
``reset_unknowns = 0`` in 14 s.

The planted fault ``tests/faults/majority_vote.patch`` sets ``KEEP_VOTES`` to 8. On a
patched copy the testbench reports ``failures = 1``, the tie case ending on code 16.

Reset test
----------

``rtl/pudvane_selftest_reset_tb.sv`` lowers ``rst_n`` from X with ``dout`` and
``test_en`` unknown and the clock running. Once ``rst_n`` has been low for two rising
edges, it samples every output bit (``dac_code``, ``code`` and ``done``) each
nanosecond for four clocks and prints ``reset_unknowns``, the count of bits that were
unknown at any sample. ``trim`` is held at a known code (10110), because it is a static
strap in the product and passes straight to ``dac_code`` while test mode is off. With
``trim`` unknown the count is 5 by design.

Both benches are built and run by ``make -C rtl tb``, which is the sign-off bench
logic_tb.

Layout flow
-----------

``flow/run.sh`` runs the stock OpenROAD flow on sky130hd with ``flow/config.mk`` and
``flow/constraint.sdc``, and prints the worst setup and hold slack from the flow's
final metrics and the violation count after detailed routing, which ``flow/figures.sh``
reads from the flow's JSON files. A missing file or a value that is not a number fails the
bench. Its results stay in the run folder (``build/flow/orfs`` outside sign-off). The flow reads the SystemVerilog
through yosys's ``read_slang`` and times two corners, the kit's ss library at 100 C
and 1.60 V and its ff library at -40 C and 1.95 V. The kit has no library at 1.62 V,
1.98 V or 105 C, so these are the nearest to the ends of the specification's range.

============================ ==================================================================
Port                         Constraint
============================ ==================================================================
clk                          8 ns (125 MHz), 0.1 ns uncertainty, 5 % derate early and late
dout                         input delay 0.1 ns min, 1.0 ns max from the clk pin
test_en, rst_n               asynchronous, 8 ns max delay and no hold check
trim[4:0]                    static strap, false path
dac_code[4:0]                output delay 1.0 ns max, 0 ns min
code[4:0], done              output delay 4.0 ns max (tester strobe at mid-period), 0 ns min
============================ ==================================================================

The dout delays count from the clk pin, because the latch is clocked from that pin
and not from the logic's clock tree. 1.0 ns is the latch's clock-to-output limit, and
the hold bound of 0.1 ns lies below the present latch's least delay from the clk pin,
0.169 ns at ff, 1.98 V, -40 C with 1.2 V across its inputs (0.188 ns at ff_hot), extracted
with a flop and 10 fF on dout (record of ``make tcq-ss-cold``, commit 4e13f09). The delay
still shortens slowly with overdrive, from 0.227 ns at 10 mV to 0.178 ns at 400 mV, so
the run goes to 1.2 V. In test mode the inputs are shorted and the search spans about
±16 mV at the preamp input. At the preamp's gain of 21.5 to 22.5 dB at 1 MHz (bench
ds_gain in the record of ``make datasheet-runs``, extracted), that span and the untrimmed
offset stay well under 1.2 V at the latch. The bound leaves room for a lighter load on
dout than the bench's. Releasing
``rst_n`` needs no recovery timing, since every flop's next state equals its reset
state while the synchronised ``test_en`` is low, so it keeps only a one-period bound.
``dac_code`` needs to reach the DAC within the clock only, because the search lets the
preamp settle for four clocks after each change.

The figures below come from the run ``signoff sim signoff/pudvane.toml logic_flow
--corner tt``. The slacks are OpenSTA's on the routed
layout with the flow's own OpenRCX extraction, worst of both corners.

======================== ============ ==============================================
Figure                   Value        Worst path
======================== ============ ==============================================
setup slack              1.22 ns      ``done`` to ``code[3]``, slow corner
hold slack               0.11 ns      ``test_sync[0]`` to ``test_sync[1]``, fast corner
routing violations       0
cells                    187          23 flops, 22 buffers from timing repair, 48 taps
core utilisation         40 %         3799 um2 core
======================== ============ ==============================================

The whole flow took about 80 s with two threads. The flow's own LVS target does not
run as installed and is not used.

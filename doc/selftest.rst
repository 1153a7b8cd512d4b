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
that the chain still reads negative, so the code must go higher. For every bit we set
the bit, wait four clocks for the preamp to settle and then count the zeros among the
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

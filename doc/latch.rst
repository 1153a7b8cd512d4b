Latch
=====

The latch samples the preamp outputs once a bit. It is an NMOS-input StrongARM
latch that is precharged while clk is low and evaluates on the rising edge,
followed by a NAND SR latch that holds the decision through the next precharge,
and two output inverters. The block has its own two-stage clock buffer, so the
clk pin sees only two small gates. dout goes high when v(inp) > v(inn) at the
rising edge, and doutb is its complement. The netlist is hand-written in
``circuits/pudvane_latch.spice``.

Circuit
-------

The clock buffer makes ``ck`` from clk with two inverters. Both are skewed
toward the evaluating edge (``ckb`` falling, ``ck`` rising), because that edge
is in the clock-to-output path while the precharge edge has half a period.

While ``ck`` is low, four PMOS precharge ``setb``, ``resetb`` and the pair
drains ``fp``, ``fn`` to vdd, so no charge is left from the last decision. When
``ck`` rises, the tail turns on, the input pair discharges ``fp`` and ``fn``,
and the cross-coupled NMOS and PMOS pairs regenerate until one output is at vss.
For v(inp) > v(inn), ``setb`` falls and sets ``q``. For v(inp) < v(inn),
``resetb`` falls and resets ``q``. The inverters make ``dout`` from ``qb`` and
``doutb`` from ``q``. While both StrongARM outputs are high the SR latch holds.

Each StrongARM output drives the bottom NMOS of its NAND stack. That device's
drain is at vss in either state of the SR latch, so the load that the
StrongARM sees does not depend on the stored bit. The input PMOS of each NAND
is the one load that still does, which is why it is kept at 1 um (see
"Failures met").

The slowest path is a rising ``dout``, which takes three gates after the
StrongARM (``setb`` falls, ``q`` rises, ``qb`` falls). A falling ``dout``
takes two. At tt the 0.37 ns splits roughly as 55 ps in the clock buffer,
75 ps in the StrongARM, 110 ps from ``setb`` to ``q`` and 125 ps through
``qb`` to ``dout``.

Ports
-----

======  =========  ================================================
Port    Direction  Description
======  =========  ================================================
vdd     supply     1.8 V
vss     supply     ground, also the NMOS body
inp     input      positive input from the preamp
inn     input      negative input from the preamp
clk     input      sampling clock, evaluates on the rising edge
dout    output     decision, high for v(inp) > v(inn)
doutb   output     complement of dout
======  =========  ================================================

Device sizes
------------

Every device has l = 0.15 um and nf = 1, with junction areas and perimeters
for a 0.29 um diffusion. Widths are in um.

==========================  ====  =====  =====================================================================
Devices                     Type  W      Reason
==========================  ====  =====  =====================================================================
XMB1N                       n     2      first buffer stage, fast evaluating edge
XMB1P                       p     2      precharge edge, keeps precharge near 0.55 ns at ss_cold
XMB2N                       n     1.5    precharge edge only
XMB2P                       p     8      drives the tail and precharge gates on the evaluating edge
XMT                         n     8      tail, as wide as both sides of the pair
XM1A, XM1B, XM2A, XM2B      n     2      input pair, 4/0.15 a side in two fingers for a common-centroid layout
XM3, XM4                    n     3      cross-coupled NMOS, fastest width tried
XM5, XM6                    p     1      cross-coupled PMOS, restores the losing output
XM7, XM8                    p     1      output precharge
XM9, XM10                   p     0.5    precharge of fp and fn
XMS1P, XMR1P                p     1      NAND inputs, limited by the hysteresis
XMS2P, XMR2P                p     0.5    NAND holding devices, barely fight a set
XMS1N, XMS2N, XMR1N, XMR2N  n     1      NAND stacks, wider stacks were slower
XMO1N, XMO2N                n     1      output inverters
XMO1P, XMO2P                p     2      output inverters, twice the NMOS
==========================  ====  =====  =====================================================================

The estimated wire loads are 3 fF on ``ck``, 1.5 fF on each StrongARM output,
1 fF on ``ckb``, the tail, ``q`` and ``qb``, and 0.5 fF on ``fp`` and ``fn``.

The offset budget of 8.7 mV sigma is for a 2/0.15 pair. Scaling by the square
root of the area gives about 6.2 mV for 4/0.15, or 0.6 mV input-referred
through the preamp's gain of 10. This is an estimate, because no mismatch run
has been made yet.

Testbench
---------

``bench/latch_tcq.spice`` drives clk from a 50 ps PWL edge through a kit
``sky130_fd_sc_hd__inv_2``. Each input is fed through 5 kohm with 30 fF to vss,
from sources at vdd - 0.65 V (1.15 V at tt) plus or minus 5 mV. dout is loaded
by a ``sky130_fd_sc_hd__dfxtp_1`` and doutb by a ``sky130_fd_sc_hd__buf_2``,
each with 10 fF of wire. The clock period is 2 ns (500 MHz). The first
decision at 1 ns sets the SR latch, because the operating point can leave it
balanced (it does at tt and ss_cold). The four measured decisions at 3, 5, 7 and 9 ns
alternate between +10 mV and -10 mV, so each one toggles dout. tcq_ns is the
worst of the four delays from the clk pin at 50 % to dout at 50 %.

Note that the measures run in the ``.control`` block, because ngspice in batch
mode keeps no vectors for ``.meas`` cards.

Results
-------

Every figure below comes from the schematic. The corner rows were made by::

    signoff sim signoff/pudvane.toml latch_tcq --corner tt,ss_cold,ff_hot --samples 0 --out build/work/latch -j 2

The crossing rows were made by ``ngspice -b`` on a copy of
``bench/latch_tcq.spice`` with these lines in place of what signoff supplies
(process, temperature and vdd as in the table)::

    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
    .include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    .include circuits/pudvane_latch.spice
    .options reltol=1e-4
    .temp 105
    .param vdd=1.62

The runs used the same ngspice start-up settings as signoff
(``ngbehavior=hsa``, one thread).

============================  ==========  ======  ========  =============
Corner                        vdd (V)     T (C)   tcq (ns)  Made by
============================  ==========  ======  ========  =============
tt                            1.80        27      0.370     signoff sim
ss_cold                       1.62        -40     0.653     signoff sim
ff_hot                        1.98        105     0.280     signoff sim
ss, hot, low supply           1.62        105     0.581     ngspice -b
ff, cold, low supply          1.62        -40     0.424     ngspice -b
ff, hot, low supply           1.62        105     0.410     ngspice -b
============================  ==========  ======  ========  =============

The targets are 0.4 ns at tt and 0.85 ns at ss_cold, and the specification's
limit is 1.0 ns at every corner. The schematic has 30 ps of margin at tt,
which the extracted layout has to keep. In the crossing runs the common mode
follows vdd - 0.65 V, so it is 0.97 V at 1.62 V.

Common-mode range
~~~~~~~~~~~~~~~~~

The same scratch deck was run with a fixed input common mode.

===========  =============  =============  ===============  =============
vcm (V)      tt             ss_cold        ss, 105 C, 1.62  ff_hot
===========  =============  =============  ===============  =============
0.85                        1.121
0.90                        0.830
1.00         0.411          0.617          0.562            0.325
1.45         0.358          0.561          0.513            0.278
===========  =============  =============  ===============  =============

Every case from 1.0 V to 1.45 V stays under 1.0 ns. The tt target of 0.4 ns
is missed at 1.0 V (0.411 ns), a common mode that the preamp should give only
at the slow corners. At ss_cold the latch needs at least about 0.9 V, and at 0.8 V
it makes no decision.

Power
~~~~~

The latch was supplied through its own 0 V source in a copy of the testbench,
and the current was averaged from 2.5 ns to 10.5 ns, while dout toggles every
cycle at 500 MHz. This is the worst data pattern.

=========  ==========
Corner     Power (uW)
=========  ==========
tt         164
ss_cold    125
ff_hot     214
=========  ==========

The budget is 0.5 mW.

Precharge and hold
~~~~~~~~~~~~~~~~~~

From the same runs at tt, ss_cold and ff_hot, both StrongARM outputs are back
within 0.1 V of vdd at most 0.54 ns after clk falls (ss_cold, 0.40 ns at tt
and 0.33 ns at ff_hot), and at the next rising edge they are equal to within
1 mV. During the precharge half of every cycle dout and doutb stay within
15 mV of their rails.

Hysteresis
~~~~~~~~~~

A slow differential ramp from -3 mV to +3 mV and back, sampled at 500 MHz,
shows where the decision changes in each direction, in 0.3 mV steps. The
threshold moves toward the last decision by about 1.0 mV at tt, 0.4 mV at
ss_cold and at ss, 105 C, 1.62 V, and 1.6 mV at ff_hot. Through the
preamp's gain this is 0.1 mV to 0.2 mV at the slicer input. Note that the
trim search can see this hysteresis when the residual offset is small.

Failures met
------------

In the first netlist the StrongARM outputs drove the top NMOS of each NAND
stack. The source and drain of that device sit at vss in one state of the SR
latch and near vdd in the other, so the two outputs were loaded differently.
With 10 mV at the inputs dout never rose in the four measured decisions. The outputs now drive
the bottom NMOS, whose drain is at vss in both states.

A NAND input PMOS of 2 um gave about 0.345 ns at tt but a hysteresis of
2.3 mV. As
the StrongARM outputs fall together, that PMOS starts to pull the low SR node
up, and its Miller charge slows the output that would change the stored bit.
With minimum SR devices the hysteresis was below the 0.3 mV step of the ramp.
The input PMOS is now 1 um, which costs about 20 ps at tt and leaves 1 mV. A
dummy PMOS gate on the opposite SR node was tried and made the hysteresis
worse (above 3 mV), probably because the dummy's channel inverts in the state
where the real device carries no current.

In batch mode the ``.meas`` results could not be used by ``let`` in the
``.control`` block. The measures were moved into the ``.control`` block, and
``quit`` ends it, because otherwise ngspice runs the transient a second time.

Latch
=====

The latch samples the preamp outputs once a bit. It is an NMOS-input StrongARM
latch that is precharged while clk is low and evaluates on the rising edge,
followed by a NAND SR latch that holds the decision through the next precharge,
and two output inverters. The block has its own two-stage clock buffer, so the
clk pin sees only two small gates. dout goes high when v(inp) > v(inn) at the
rising edge, and doutb is its complement. The netlist is hand-written in
``circuits/pudvane_latch.spice`` and the layout is drawn by
``layout/pudvane_latch.tcl``.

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
is the one load that still does, which is why it is kept small (see
"Failures met").

The slowest path is a rising ``dout``, which takes three gates after the
StrongARM (``setb`` falls, ``q`` rises, ``qb`` falls). A falling ``dout``
takes two. On the extracted layout at ss_cold, the 0.89 ns splits roughly as
0.12 ns in the clock buffer, 0.16 ns to ``setb``, 0.34 ns from ``setb`` to
``q`` and 0.27 ns through ``qb`` to ``dout``.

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

Every device has l = 0.15 um. Widths are in um. The schematic gives each
device as one instance with nf = 1. The layout draws the wide ones as several
equal devices, which LVS merges.

==========================  ====  =====  =====================================================================
Devices                     Type  W      Reason
==========================  ====  =====  =====================================================================
XMB1N                       n     3      first buffer stage, fast evaluating edge
XMB1P                       p     2      precharge edge only
XMB2N                       n     1.5    precharge edge only
XMB2P                       p     12     drives the tail, the precharge gates and the ck wiring, drawn as 4 x 3
XMT                         n     12     tail, as wide as both sides of the pair, drawn as 4 x 3
XM1A, XM1B, XM2A, XM2B      n     3      input pair, 6/0.15 a side in two devices for a common-centroid layout
XM3, XM4                    n     4      cross-coupled NMOS, regenerates against the setb and resetb wiring
XM5, XM6                    p     1      cross-coupled PMOS, restores the losing output
XM7, XM8                    p     2      output precharge, including the wiring, within half a period at ss_cold
XM9, XM10                   p     1.5    precharge of fp and fn, see "Failures met"
XMS1P, XMR1P                p     2      NAND inputs, limited by the hysteresis
XMS2P, XMR2P                p     0.5    NAND holding devices, barely fight a set
XMS1N, XMS2N, XMR1N, XMR2N  n     2      NAND stacks
XMO1N, XMO2N                n     1      output inverters
XMO1P, XMO2P                p     2      output inverters, twice the NMOS
==========================  ====  =====  =====================================================================

The schematic has no estimated wire loads. The drawn block brings its own, and
LVS compares the layout with the schematic as it is simulated.

Layout
------

The latch is one row of the kit's generator devices, 60.3 um by 16.5 um
(993 um2), drawn by a Magic script that needs nothing but the PDK::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pudvane_latch.tcl

It writes ``build/layout/pudvane_latch.mag`` with one subcell a device and
``build/layout/pudvane_latch.gds``. The script ends with exit status 1 when
Magic's DRC count is not zero, and 2 on a script error.

.. image:: plots/layout_latch.png

From left to right the row holds the clock buffer, then the StrongARM, mirrored
about the centre of its input pair, then the SR latch and the output
inverters, mirrored about their own centre. The StrongARM reads, from the
centre out, MT, M2, M1 and MT again on each side (the input pair is ABBA, with
a tail device beyond each pair), then M3 or M4 and the PMOS group of M5 to M10.
The devices of a group share one n-well or the substrate, and a few of them
carry a guard ring that taps it. All four input devices have one, so that fp
and fn see the same surroundings.

Sources and drains leave upward on metal2 to horizontal metal3 tracks, and
gates leave downward to a second set of tracks below the row. A net that needs
both crosses the row in a gap between two devices. vdd and vss run the full
length of the upper tracks.

Paired nets are drawn as mirror images, because any coupling that differs
between setb and resetb, or between inp and inn, shows up as offset or
hysteresis. A pair that stays on its own side of the axis (setb and resetb
above the row, q and qb, sq and sqb, dout and doutb) shares one track split at
the axis. A pair that spans the axis (fp and fn, q and qb below the row) is
twisted there, one net jogging on metal3 and the other bridging on metal4.
setb and resetb below the row are twisted at both axes, so each spends the
same length on each track. inp and inn are each symmetric on their own, and
each runs between two vss shields.

``signoff extract signoff/latch.toml pudvane_latch`` writes the extracted
netlist in a few seconds. The nets that set the delay carry, summed over every
capacitor on the net (record of ``make wiring``):

===========================  ==============
Net                          Wiring (fF)
===========================  ==============
ck                           17.6
setb, resetb                 16.8, 16.9
tail                         16.2
q, qb                        10.8, 10.8
fp, fn                       10.1, 10.1
ckb                          8.0
inp, inn                     3.5, 2.9
===========================  ==============

inp carries 0.6 fF more than inn, which only slows its source a little.

Testbench
---------

``bench/latch_tcq.spice`` drives clk from a 50 ps PWL edge through a kit
``sky130_fd_sc_hd__inv_2``. Each input is fed through 5 kohm with 30 fF to vss.
The common mode comes from the preamp itself: the deck holds the whole front
end (``pudvane_slicer`` with its bias, preamp and trim DAC at mid code 16, pads
open, its own latch held in precharge), runs ``op``, takes the mean of the
preamp outputs, sets the parameter ``vcm`` to it with ``alterparam`` and runs
the transient after ``reset``. The sources then sit at vcm plus or minus 5 mV.
The common mode follows the process and the supply. It is printed as ``cm``.

dout is loaded by a ``sky130_fd_sc_hd__dfxtp_1`` and doutb by a
``sky130_fd_sc_hd__buf_2``, each with 10 fF of wire. The clock period is 2 ns
(500 MHz). The first decision at 1 ns sets the SR latch, because the operating
point can leave it balanced. The four measured decisions at 3, 5, 7 and 9 ns
alternate between +10 mV and -10 mV, so each one toggles dout. tcq_ns is the
worst of the four delays from the clk pin at 50 % to dout at 50 %.

The deck includes the schematics of every block it uses. signoff drops the
deck's copies of the cells it supplies, so the same deck serves
``signoff/latch.toml``, where only the latch is supplied (extracted), and
``signoff/pudvane.toml``. Note that the measures run in the ``.control``
block, because ngspice in batch mode keeps no vectors for ``.meas`` cards.

Results
-------

``signoff run signoff/latch.toml`` ends in SIGNOFF PASS: zero DRC errors in
Magic and KLayout, LVS with 29 devices and 7 ports matching, and the tcq row
met at every corner on the extracted layout. The corner rows below come from
the record of ``make tcq-ss-cold`` (``signoff sim signoff/latch.toml latch_tcq
--corner tt,ss_cold,ff_hot``, with ``--schematic`` for the schematic column, and
ss_cold with ``--at temp=105``). The ff crossings come from the record of
``make crossings``, where the preamp and the latch are both extracted.

=====================  ========  ======  ========  =============  ==============
Corner                 vdd (V)   T (C)   cm (V)    tcq schematic  tcq extracted
=====================  ========  ======  ========  =============  ==============
tt                     1.80      27      1.209     0.309 ns       0.565 ns
ss_cold                1.62      -40     1.166     0.456 ns       0.888 ns
ff_hot                 1.98      105     1.215     0.247 ns       0.441 ns
ss, hot, low supply    1.62      105     1.054                    0.823 ns
ff, hot, low supply    1.62      105     0.911                    0.675 ns
ff, cold, low supply   1.62      -40     1.036                    0.633 ns
=====================  ========  ======  ========  =============  ==============

The specification's limit is 1.0 ns at every corner. The extracted latch misses
the architecture's targets of 0.4 ns at tt and 0.85 ns at ss_cold, by 0.17 ns
and 0.04 ns. The common mode is the preamp's own at each corner, so these
figures move when the preamp does.

Mismatch
~~~~~~~~

The row is judged without mismatch. The same record holds 20 mismatch samples
of the extracted latch at tt and at ss_cold. In 5 of the 20 at each corner dout
never toggles, because the sample's own offset exceeds the bench's 10 mV drive,
so those samples give no delay. The input pair of 6/0.15 a side therefore has
an offset of roughly 9 mV sigma at the latch input. In the slicer the preamp's
gain of about 8 puts some 80 mV at the latch for 10 mV at the pads, and the trim
takes out the latch's share of the offset. The trim bench measures that share
in every sample (latch_share_mv, -0.93 to 1.30 mV at ss_cold and -1.26 to
1.63 mV at ff_hot at the slicer input over 20 samples, all five blocks
extracted, in the record of ``make mismatch-corners`` at e650bf9). A delay under mismatch
with an overdrive of 10 mV beyond each sample's own offset is not run.

Power
~~~~~

The latch_tcq deck supplies the latch through its own 0 V source and averages
its current from 2.5 ns to 10.5 ns, while dout toggles every cycle at 500 MHz,
the worst data pattern (power_uw in the record of ``make tcq-ss-cold``).

=========  ===================  ====================
Corner     Extracted (uW)       Schematic (uW)
=========  ===================  ====================
tt         352                  216
ss_cold    275                  168
ff_hot     459                  280
=========  ===================  ====================

The architecture's budget is 0.5 mW.

Threshold and hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``latch_ramp`` (``bench/latch_ramp.spice``) clocks the latch at 500 MHz
while the differential input ramps from -6 mV to +6 mV and back over 160 ns,
0.3 mV a clock, with the common mode and source impedance of latch_tcq. The
input at each rising edge and the decision that it gave show where the decision
changes on the way up and on the way down. The table gives the middle of the two
thresholds (offset) and their distance (hysteresis), at the latch input pins,
from the record of ``make latch-ramp``.

=========  ===================  ===================  ======================
Corner     Offset, extracted    Hysteresis, extr.    Hysteresis, schematic
=========  ===================  ===================  ======================
tt         +0.07 mV             2.01 mV              3.55 mV
ss_cold    +0.27 mV             2.01 mV              0.55 mV
ff_hot     -0.25 mV             3.20 mV              5.35 mV
=========  ===================  ===================  ======================

Through the preamp's gain of about 8 this is 0.25 mV to 0.4 mV at the slicer
input on the extracted latch. The trim search can see it when the residual
offset is small. The ramp was run without mismatch.

Failures met
------------

In the first netlist the StrongARM outputs drove the top NMOS of each NAND
stack. The source and drain of that device sit at vss in one state of the SR
latch and near vdd in the other, so the two outputs were loaded differently.
With 10 mV at the inputs dout never rose in the four measured decisions. The
outputs now drive the bottom NMOS, whose drain is at vss in both states.

A NAND input PMOS of 2 um gave a hysteresis of 2.3 mV on the schematic at the
first sizes. As the StrongARM outputs fall together, that PMOS starts to pull
the low SR node up, and its Miller charge slows the output that would change
the stored bit. The first cut used 1 um. The drawn q and qb wiring needs 2 um
again (1 um, scaled into the extracted netlist, gives 1.04 ns at ss_cold), and
the wiring on setb and resetb dilutes the Miller charge, so the extracted
latch shows 1.0 mV at tt. A dummy PMOS gate on the opposite SR node was tried
on the schematic and made the hysteresis worse (above 3 mV).

The first layout packed the channel tracks by length alone. The extracted
latch then decided resetb at every edge, because ck coupled 5.7 fF into setb
and 4.2 fF into resetb, and inp 2.0 fF into resetb against 0.2 fF from inn into
setb. The tracks are now planned as mirror images.

The first symmetric layout had the SR latch split over both ends of a long row.
It gave 0.77 ns at tt and 1.45 ns at ss_cold, with about 17 fF on setb and
resetb and 13 fF on q and qb. At ss_cold the outputs were not fully
precharged at the next edge and regeneration was slow. The SR latch moved into
its own group beside the StrongARM, only a few devices keep a guard ring, and
the devices in the size table above were widened.

With the input ramp the extracted latch first toggled at every edge at
ss_cold, and the input at the next edge moved by 3 mV to 6 mV with the sign of
the last decision. Two things caused it. The input tracks ran next to setb,
resetb and ck with couplings that differed by up to 0.1 fF between inp and
inn, and the 0.5 um PMOS that precharge fp and fn were so slow against 10 fF of
wiring that the kick through the input pair's gate-drain capacitance had not
died away at the next edge. The inputs now run between vss shields, and M9 and
M10 are 1.5 um.

In batch mode the ``.meas`` results could not be used by ``let`` in the
``.control`` block. The measures were moved into the ``.control`` block, and
``quit`` ends it, because otherwise ngspice runs the transient a second time.

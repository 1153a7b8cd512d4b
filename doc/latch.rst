Latch
=====

The latch samples the preamp outputs once a bit. It is an NMOS-input StrongARM
latch that is precharged while clk is low and evaluates on the rising edge,
followed by an SR output stage that holds the decision through the next
precharge. The block has its own two-stage clock buffer, so the clk pin sees
only two small gates. dout goes high when v(inp) > v(inn) at the rising edge,
and doutb is its complement. The netlist is hand-written in
``circuits/pudvane_latch.spice`` and the layout is drawn by
``layout/pudvane_latch.tcl``.

The block was redesigned for 1 Gb/s. At 1 GHz each half of the clock period is
0.5 ns less its edges, so the decision must reach the output stage within the
high phase and the precharge must finish within the low phase. The first latch
needed 0.77 ns to precharge at ss_cold and repeated its last decision at 1 GHz
(see "Failures met").

Circuit
-------

The clock buffer makes ``ck`` from clk with two inverters. While ``ck`` is low,
four PMOS precharge ``setb``, ``resetb`` and the pair drains ``fp``, ``fn`` to
vdd. When ``ck`` rises, the tail turns on, the input pair discharges ``fp`` and
``fn``, and the cross-coupled NMOS and PMOS pairs regenerate until one output is
at vss. For v(inp) > v(inn), ``setb`` falls, and for v(inp) < v(inn),
``resetb`` falls.

The buffer's second stage has a PMOS four times as wide as its NMOS, so ``ck``
rises fast and falls a little slower. The evaluating edge is in the delay path,
and at 1 GHz a small input needs the whole high phase to regenerate. The
precharge still finishes well inside the low phase.

The output stage is buffered. ``setb`` drives one inverter whose output ``set``
rises on a set decision, and a second inverter makes ``setd``, which falls.
``resetb`` has the same pair (``reset`` and ``resetd``). dout is pulled up by a
PMOS on ``setd`` and pulled down by an NMOS on ``reset``. doutb is pulled up by
a PMOS on ``resetd`` and down by an NMOS on ``set``. Two minimum-size
cross-coupled inverters keep the decision while both StrongARM outputs are back
at vdd and all four drivers are off. A set therefore pulls doutb down two gates
after ``setb`` and pulls dout up three gates after it.

We buffer the StrongARM outputs because their load must not depend on the stored
decision. Each of ``setb`` and ``resetb`` drives only an inverter whose output
is low after every precharge, so its charge is the same whatever the last
decision was. A pull-up gated by ``setb`` itself has its drain on dout, which
only swings when the decision changes. Its Miller charge then slows the side
that would change the stored bit, and the latch favours its last decision (see
"Failures met").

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

Every device has l = 0.15 um. Widths are in um. The schematic gives each device
as one instance with nf = 1. The layout draws the wide ones with several fingers
or as several devices, which LVS merges.

==========================  ====  =====  =====================================================================
Devices                     Type  W      Reason
==========================  ====  =====  =====================================================================
XMB1N                       n     3      first buffer stage, evaluating edge
XMB1P                       p     3      first buffer stage, precharge edge, 6 um at the clk pin in all
XMB2N                       n     3      precharge edge, slowed a little for evaluation time at 1 GHz
XMB2P                       p     12     drives the tail, the precharge gates and the ck wiring
XMT                         n     12     tail, as wide as both sides of the pair
XM1A, XM1B, XM2A, XM2B      n     3      input pair, 6/0.15 a side in two devices for a common-centroid layout
XM3, XM4                    n     4      cross-coupled NMOS, regenerates against the setb and resetb wiring
XM5, XM6                    p     1      cross-coupled PMOS, restores the losing output
XM7, XM8                    p     4      precharge of setb and resetb within 0.4 ns at ss_cold
XM9, XM10                   p     3      precharge of fp and fn, see "Failures met"
XMI1N, XMI2N                n     1      first output inverters, the only load on setb and resetb
XMI1P, XMI2P                p     2      first output inverters, rising edge in the delay path
XMJ1N, XMJ2N                n     1      second output inverters, make setd and resetd
XMJ1P, XMJ2P                p     2      second output inverters
XMUP, XMUPB                 p     3      pull-ups of dout and doutb, drive a flip-flop and 10 fF of wire
XMDN, XMDNB                 n     2      pull-downs of dout and doutb
XMK1N, XMK1P, XMK2N, XMK2P  n, p  0.42   keeper, minimum size so that it barely fights a new decision
==========================  ====  =====  =====================================================================

The schematic has no estimated wire loads. The drawn block brings its own, and
LVS compares the layout with the schematic as it is simulated.

Layout
------

The latch is 13.67 um by 23.57 um (322 um2), drawn by a Magic script that needs
nothing but the PDK::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pudvane_latch.tcl

It writes ``build/layout/pudvane_latch.mag`` with one subcell a device and
``build/layout/pudvane_latch.gds``, from the drawing primitives that every block
script shares. The script ends with exit status 1 when Magic's DRC count is not
zero, and 2 on a script error.

Five rows of the kit's generator devices stand one above the other, each
mirrored about the vertical axis. From the bottom:

=====  ==========================================================================
Row    Contents
=====  ==========================================================================
A      input pair ABBA (M2A, M1A about the axis), a dummy and half the tail
       beyond each end
A2     cross-coupled NMOS M3, M4 about the clock buffer's output NMOS
B      cross-coupled PMOS, the four precharge PMOS and the buffer's output PMOS
       on the axis
C, D   output stage PMOS and NMOS, from the axis out: the buffer's input stage,
       the inverter on setb, the second inverter, the output device and the
       keeper
=====  ==========================================================================

Most of the wiring is drawn once for the left half and again mirrored, so every
paired net (inp and inn, fp and fn, setb and resetb, set and reset, setd and
resetd, dout and doutb) carries the same capacitance to within 0.05 fF. inp
and inn run below row A between vss screens, which keep ck, ckb, setb and
resetb off them. The supply rails run on metal3 down both sides of the block,
where the macro taps them.

``signoff extract signoff/latch.toml pudvane_latch`` writes the extracted
netlist in a few seconds. The nets that set the delay carry, summed over every
capacitor on the net (record of ``make wiring``, commit e2a88a4):

===========================  ==============
Net                          Wiring (fF)
===========================  ==============
ck, ckb                      9.45, 6.29
tail                         7.75
setb, resetb                 7.20, 7.21
fp, fn                       6.59, 6.61
set, reset                   4.56, 4.57
setd, resetd                 2.37, 2.37
dout, doutb                  5.16, 5.16
inp, inn                     1.58, 1.54
===========================  ==============

The old single-row layout carried 17.6 fF on ck, 16.8 fF on setb and resetb and
16.2 fF on the tail, which nearly doubled its delay against the schematic.

.. image:: plots/layout_latch.png

Testbenches
-----------

Every latch bench drives clk from a 50 ps PWL edge through a kit
``sky130_fd_sc_hd__inv_2`` and loads dout with a ``sky130_fd_sc_hd__dfxtp_1``
and doutb with a ``sky130_fd_sc_hd__buf_2``, each with 10 fF of wire. The
common mode comes from the preamp itself: each deck holds the whole front end
(``pudvane_slicer`` at mid code 16, pads open, its own latch held in precharge),
runs ``op``, takes the mean of the preamp outputs, sets the parameter ``vcm`` to
it with ``alterparam`` and runs the transient after ``reset``. The inputs are fed
through 5 kohm with 30 fF to vss. Each deck includes the schematics of every
block it uses, and signoff drops the deck's copies of the cells it supplies, so
the same decks serve ``signoff/latch.toml``, where only the latch is extracted,
and ``signoff/pudvane.toml``.

===============  =====================================================================
Bench            What it runs and prints
===============  =====================================================================
latch_tcq        four decisions at +/-10 mV at 500 MHz, each toggling both outputs;
                 tcq_ns is the worst delay from the clk pin at 50 % to dout or doutb
                 at 50 %, and power_uw the latch's own supply power
latch_phases     1 GHz, +/-30 mV in runs of three edges; decide_ns is the worst delay
                 from the clk pin's rising 50 % until setb or resetb crosses vdd/2,
                 precharge_ns the worst delay from its falling 50 % until setb,
                 resetb, fp and fn all stay within 50 mV of vdd, precharge_lacking_mv
                 what they still lack at the next edge, and glitch_mv the largest
                 excursion of dout or doutb from its rail over a period that repeats
                 the last decision
latch_ramp       input ramp from -6 mV to +6 mV and back over 160 ns; the thresholds
                 on the way up and down give offset_mv and hysteresis_mv at 500 MHz
                 or, with ``--at period=1n``, at 1 GHz
latch_kick       the whole slicer at mid code with +/-10 mV at the pads in runs of four
                 bits, once clocked and once with clk held low; kick_mv is half the
                 difference of the latch input's error at the edge after a high and
                 after a low decision
===============  =====================================================================

The 30 mV of latch_phases lies under the least overdrive that the 1 Gb/s eye
leaves at the latch inputs at every corner (record of ``make prbs-rates``).
vdd/2 is at or below the trip point of the inverter that ``setb`` drives, so
the decision time is read late rather than early.

The kick is what the latch leaves at its own inputs. Each evaluation draws
charge through the input pair's gate capacitance, with a sign set by the
decision, and the preamp's gate nodes recover from it slowly, so the charge
builds up over a run of equal bits. A 5 kohm and 30 fF source recovers in
150 ps and cannot show this, so latch_kick has the real preamp in front and
takes the difference against the same run with the clock held. Negative means
the input moved away from the last decision.

Results
-------

``signoff run signoff/latch.toml`` ends in SIGNOFF PASS: zero DRC errors in
Magic and KLayout, LVS with 33 devices and 7 ports matching, and the tcq row met
at every corner on the extracted layout. The figures below come from the record
of ``make tcq-ss-cold`` at commit 4de5444 (the latch extracted unless the column
says schematic). The old latch's figures come from its own record
(``doc/records/latch_before.txt``), which ran the same benches on the latch of
commit 5e034cd.

==========================  ========  ========  ========  ===========  ============
Figure                      tt        ss_cold   ff_hot    aim          old latch
==========================  ========  ========  ========  ===========  ============
tcq, 10 mV, 500 MHz         0.366 ns  0.549 ns  0.287 ns  0.7 ns       0.568, 0.888,
                                                                       0.445 ns
tcq, schematic              0.261 ns  0.390 ns  0.207 ns
decision, 30 mV, 1 GHz      0.169 ns  0.239 ns  0.141 ns  0.4 ns       never at tt
                                                                       and ss_cold
precharge, 1 GHz            0.273 ns  0.391 ns  0.225 ns  0.4 ns       0.55, 0.77,
                                                                       0.46 ns
                                                                       (500 MHz)
still lacking at the edge   1.4 mV    1.5 mV    2.4 mV    50 mV        72, 690,
                                                                       16 mV
kick, 1 GHz                 -5.0 mV   -5.9 mV   -4.6 mV   old at       -6.8, -10.4,
                                                          500 MHz      -5.5 mV
                                                                       (500 MHz)
kick, 500 MHz               -5.4 mV   -9.2 mV   -4.5 mV
power, 500 MHz              325 uW    252 uW    427 uW                 352, 275,
                                                                       459 uW
==========================  ========  ========  ========  ===========  ============

At ss, 105 C, 1.62 V the delay is 0.553 ns. The latch's power is its own supply's
over four decisions at 500 MHz, each toggling both outputs, the worst data pattern.
At 1 GHz it doubles, and the whole macro draws 1.78 mW at tt at 1 Gb/s (the
sign-off run of ``signoff/slicer.toml``).

The precharge at ss_cold keeps 9 ps under its 0.4 ns aim, because the falling
edge of ``ck`` is slowed on purpose. The kick at 1 GHz is smaller than at
500 MHz at every corner. The bench does not show why.

Glitches
~~~~~~~~

A decision that repeats the last one leaves the outputs still, apart from a
short dip. As ``setb`` and ``resetb`` fall together at the start of an
evaluation, the losing side can dip far enough to trip its inverter before the
regeneration pulls it back, and the pull-down that it drives briefly pulls on the
output that holds. With 30 mV at the input, dout or doutb dips by 46, 33 and
61 mV at tt, ss_cold and ff_hot. With 1 mV it dips by 50 mV at tt and 478 mV at
ff_hot, and at ss_cold, where 1 mV at 1 GHz lies inside the band that the latch
cannot resolve within one high phase (below), the output is half driven and
moves by 706 mV. Every dip is over about 0.3 ns after the clock edge, long
before the next edge or the self-test logic's sample. A lower trip point of the
first inverters halves the dip at ff_hot but cost 56 ps at ss_cold on the
schematic, so it was not taken.

Threshold and hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``latch_ramp`` clocks the latch while the differential input ramps from
-6 mV to +6 mV and back over 160 ns, 0.3 mV a clock at 500 MHz. The input at
each rising edge and the decision that it gave show where the decision changes
on the way up and on the way down. The table gives the middle of the two
thresholds (offset) and their distance (hysteresis), at the latch input pins,
from the record of ``make latch-ramp`` (commit 2bc11ce).

=========  ===================  ===================  ======================  =====================
Corner     Offset, extracted    Hysteresis, extr.    Hysteresis, schematic   Hysteresis, extr.,
                                                                             1 GHz
=========  ===================  ===================  ======================  =====================
tt         -0.30 mV             0.02 mV              0.04 mV                 0.37 mV
ss_cold    -0.15 mV             0.30 mV              0.02 mV                 2.08 mV
ff_hot     -0.29 mV             0.03 mV              0.04 mV                 0.38 mV
=========  ===================  ===================  ======================  =====================

The old latch read 2.0, 1.8 and 3.2 mV at 500 MHz. 0.30 mV at ss_cold is one
step of the ramp. At 1 GHz the hysteresis measures capture rather than memory: a
decision of a millivolt or so at ss_cold has not regenerated far enough to reach
the output stage when ``ck`` falls, so dout keeps the last decision. Deleting the
capacitance of setb and resetb from the extracted netlist brought it to 0.37 mV
(a single run, not kept), so what remains is their wiring up to the output rows.
At the slicer input this is 0.25 mV through the preamp's gain of about 8, and the
1 Gb/s eye leaves at least 33 mV at the latch inputs. The old latch at 1 GHz never
turned dout high on the ramp at tt and ss_cold, and read 10.4 mV at ff_hot.

Mismatch
~~~~~~~~

The latch's own offset under mismatch comes from the same ramp over +/-40 mV
(2 mV a clock at 500 MHz) in 20 samples at tt, and ``python3 -m pudvane.spread
--latch`` gives its spread (record of ``make latch-ramp``). The new latch reads a
sigma of 9.9 mV about a mean of -2.8 mV, the largest sample 20.0 mV. The old
latch read 8.8 mV about 1.8 mV, the largest 23.3 mV, on the same bench (its own
record). A sigma from 20 samples is uncertain by about 16 %, and the input pair,
which sets most of the offset, is the same in both. ngspice hands out its random
draws by instance order, and the extracted netlists order and split their
devices differently, so the two runs do not draw the same numbers for the same
device.

The delay row is judged without mismatch. In the record of ``make tcq-ss-cold``,
8 of 20 mismatch samples at tt and at ss_cold give no delay, because their own
offset exceeds the bench's 10 mV drive. The old latch's record had 5 of 20 at
commit dda700f. In the slicer the preamp's gain of about 8 puts some 80 mV at the
latch for 10 mV at the pads, and the trim takes out the latch's share of the
offset. The trim bench measures that share in every sample.

Failures met
------------

The latch before the redesign, with a NAND SR latch and a long single row, was
run on the present benches at its last commit (record ``latch_before.txt``). At
1 GHz it repeated its first decision at tt and ss_cold. The side that had
discharged was still short of vdd at the next edge (by 72 mV at tt and 690 mV at
ss_cold), which gave it a head start larger than the 10 mV input, and the ramp
at 1 GHz never turned dout high at either corner. Its precharge took 0.77 ns at
ss_cold, because the clock buffer's precharge edge had been slowed on purpose
(an NMOS of 1.5 um against 12 um for the PMOS in the second stage) and the
precharge devices were small against 17 fF of wiring on each output. The new
buffer's NMOS is 3 um, the precharge devices are twice as wide, and the compact
layout carries far less wiring.

The first netlist of the new latch drove each output's pull-up PMOS directly from
``setb`` or ``resetb``, which saved two gates in the path. In single runs of the
schematic with half of the old wiring added as capacitors, which were not kept,
the ramp read 3.6 mV of hysteresis at ff_hot, more than the 3.2 mV of the old
latch. The pull-up's drain is dout, which swings only when the decision
changes, so its Miller charge on ``setb`` depends on the stored bit. Less wiring
on ``setb`` made it worse. Halving the pull-up to 1.5 um on the drawn latch gave
1.5, 0.9 and 1.8 mV at tt, ss_cold and ff_hot, but left the pull-up barely
stronger than the keeper at ss_cold. The output stage is now buffered, and the
StrongARM outputs see only an inverter each.

With the clock buffer balanced for both edges, the ramp at 1 GHz read 3.7 mV of
hysteresis at ss_cold on the schematic with half of the old wiring (single runs,
not kept). A small input had not regenerated far enough to reach the output stage
before ``ck`` fell, so dout kept the last decision. Slowing the falling edge of
``ck`` a little (3 um for the second stage's NMOS and the first stage's PMOS,
which were 6 um) gave 1.3 mV and still precharged within 0.38 ns there.

The first kick bench fed the latch from 5 kohm and 30 fF, as the other latch
benches do. It read 0.1 to 0.2 mV for the old latch at 500 MHz, because that
source recovers in 150 ps. With the real preamp in front, the old latch reads
-6.8, -10.4 and -5.5 mV at tt, ss_cold and ff_hot (record ``latch_before.txt``),
since the preamp's gate nodes recover over tens of nanoseconds and the charge of
a run of equal decisions builds up. latch_kick now has the preamp in front.

At 500 MHz the half-phase bench once stopped with "timestep too small" at the
clock source's falling edge at 16 ns, where the pulse's delay of one period less
25 ps put a breakpoint next to another. The delay is now one period less 30 ps.

The latch before the redesign met the failures below while it was designed and
drawn.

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

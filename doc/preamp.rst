Preamplifier
============

The preamp is the complementary form of the band-pass amplifier with an active-inductor
load. A PMOS pair M1, M2 on a PMOS tail M9 drives the outputs. Each output is loaded by a
PMOS source follower (M3 on outp, M4 on outn) from the output to vss, with its n-well on its
source. The follower's gate sees AC ground only through the gate network, a PMOS diode
(M5, M6) in parallel with a PMOS cross pair (M7, M8) from vdd, whose current leaves the gate
node through a weak-inversion NMOS sink (M10, M11). The differential conductance at the gate
node is gm5 - gm7, which is small, so the follower's output impedance rises above the zero
(gm5 - gm7)/Cg and the load is inductive. An NMOS cross pair M1L, M2L on its own tail M12
cancels part of the follower conductance, and the DC gain is gm1/(gm4 - gm2L + gds).

The output common mode is vdd - Vsg5 + Vsg4. Both are PMOS thresholds without body effect,
so it follows vdd and the process, and sits about 0.57 V below vdd (1.23 V at tt). The input
common mode vcm comes from the bias block's replica, vdd - 0.26 V - Vsg1, which leaves about
0.26 V across the tail. Bleed sinks MB1, MB2 take most of the input pair's current, because
the gain needs gm1 near 7 gm4 and so the followers may carry only about 0.2 of it.

The gate nodes gp and gn are ports of the block. The trim DAC steers its units between them
(see the notes on the other blocks), and the ratio bench reaches them there. There is no
added gate capacitor: the gates of M5 and M8, the sink drains and the DAC switches make Cg.

Gain
----

The DC gain is gm1/(gm4 - gm2L + gds), where gds collects the follower's own gds and the
input pair's, which at ss, 105 C, 1.62 V are 27 uS and 90 uS against gm4 of 380 uS. The
first cut lost 2.3 to 2.5 dB between 1 MHz and 250 MHz to the output pole, and its DC gain
was only 17.4 dB at that crossing. The DC gain was raised in three steps:

- the tail went from 357 uA to 476 uA, with the input pair widened to 180 um so that gm1/Id
  stays near 13, and the bleeds took the extra current;
- the DAC left the outputs, which removed its switches and wire from the output nodes and
  stopped it from moving the follower currents;
- the boost tail M12 moved from vbn to vbg. vbg comes from the PMOS side like the tail, so
  when the tail runs 4 % low at ss_cold the boost current falls with the follower current,
  and gm2L/gm4 spreads over 0.66 to 0.77 instead of 0.62 to 0.79. That left room to set the
  boost tail for a higher ratio at the hot corners.

The tail M9 is L=1, with the vbp diode also L=1 and in the same 10 um fingers. At L=0.5 the
tail lost 11 % of its mirror ratio to channel-length modulation (it sees 0.26 V where the
diode sees a Vsg), and that error changed with temperature, which moved the follower share
of the current by 25 % between ss_cold and ss, 105 C.

The output capacitance is about 120 fF per side on the schematic, and 90 fF of it belongs to
the input pair's drains (0.5 fF per micron of width). A wider or longer input pair therefore
buys DC gain but loses it again at 250 MHz.

A gate-to-output capacitor (the shelf) does not help at 250 MHz. Each gate node holds about
200 fF to ground, so above about 30 MHz the gate node is shorted and a capacitor C_go from gp
to outp appears at the output in series with Cg. It lowers the output conductance by
gm4 C_go/Cg and adds about C_go of output capacitance, and the ratio of the two, gm4/(w Cg),
is close to one at 250 MHz. A PMOS capacitor of 12/0.5 um from each gate node to its output
raised the gain at 30 to 100 MHz by 0.9 dB and lowered it at 250 MHz by 0.15 dB (ss, 105 C,
1.62 V, with the extracted budget added). The design has none.

The table gives the gain of bench preamp_ac on the schematic and on the extracted layout, from
the record of ``make gain-table`` (``signoff sim signoff/preamp.toml preamp_ac``, with
``--schematic`` for the schematic, ``--at temp=105`` on ss_cold and ``--at temp=-40 --at
vdd=1.62`` and ``--at vdd=1.62`` on ff_hot for the crossings). The latch load in that
configuration is its schematic.

=================== ========== ================ ======== ================ ========
Condition           1 MHz, dB  least to 250 MHz Peaking  least to 250 MHz Peaking
                               schematic, dB    dB       extracted, dB    dB
=================== ========== ================ ======== ================ ========
tt                  21.80      19.79            0.19     18.37            0.18
ss_cold             22.76      20.23            0.10     18.77            0.10
ff_hot              21.40      19.39            0.21     17.90            0.20
ss, 105 C, 1.62 V   20.29      17.89            0.13     16.42            0.13
ff, -40 C, 1.62 V   22.47      20.80            0.14     19.58            0.14
ff, 105 C, 1.62 V   20.76      18.81            0.17     17.40            0.16
=================== ========== ================ ======== ================ ========

The 1 MHz gain is that of the schematic. The least gain is always the one at 250 MHz, which
the bench reads on its own because its frequency grid has no point there. On the schematic the
least gain holds 17.5 dB or more at every corner and crossing. The drawn block loses 1.2 to
1.5 dB of it, and at ss, 105 C, 1.62 V it keeps 16.42 dB against the limit of 16 dB. The
passive crossings of ``make crossings`` (the whole slicer, preamp and latch extracted) give
19.48 dB at ss with low resistance and capacitance and 17.53 dB at ff with high resistance
and capacitance.

Devices
-------

============ =================== ======= ==============================================
Device       W/L (um), fingers   Current Reason
============ =================== ======= ==============================================
M9           1000/1, 100         476 uA  12.5x the vbp diode, L=1 against its CLM error
M1, M2       180/0.35, 18        238 uA  gm1/Id near 13, 63 um2 for matching
M3, M4       7/0.15, 2           49 uA   low threshold buys M1 its Vsd, gm4/Id near 9
M5, M6       10/2                27 uA   Vsg5 about 0.3 V over Vsg4, 20 um2
M7, M8       6.5/2               18 uA   0.65 of M5, 13 um2
M10, M11     80/2, 8             39 uA   1 uA per square saturates near 0.1 V, 160 um2
M1L, M2L     12/0.25, 2          15 uA   gm2L/gm4 near 0.7
M12          60/2, 6             29 uA   1.5x the vbg diode, follows the tail's side
MB1, MB2     32/1, 4             174 uA  take the input pair's current past the follower
============ =================== ======= ==============================================

The currents are those of the operating point at tt and mid code (pairs averaged). The block
and the bias draw 0.72 mA at tt.

Operating point
---------------

The table gives |Vds| - |Vdsat| of every saturated device in mV at mid code, from bench
preamp_op (schematic, ``--samples 0``). The crossings are ss at 105 C and 1.62 V, ff at
-40 C and 1.62 V, and ff at 105 C and 1.62 V.

======== ===== ======= ====== ============ ============ ============
Device   tt    ss_cold ff_hot ss, 105 C,   ff, -40 C,   ff, 105 C,
                              1.62 V       1.62 V       1.62 V
======== ===== ======= ====== ============ ============ ============
M9       120   147     87     168          80           81
M1       222   91      397    109          294          347
M2       212   85      385    101          285          337
M3, M4   1018  1020    966    833          883          675
M5, M6   1076  1188    948    967          1167         945
M7, M8   1069  1182    939    960          1160         937
M10, M11 294   79      526    161          99           183
M1L      703   758     636    632          717          587
M2L      690   749     620    621          705          574
M12      362   296     396    238          212          146
MB1, MB2 1027  1018    995    830          893          694
======== ===== ======= ====== ============ ============ ============

Every device keeps at least 79 mV. The tightest are the sinks and the input pair at ss_cold
and the tail at ff with the low supply.

Offset
------

The offset table below is the record of ``make offset-table``. It runs the trim bench on the
schematic over 20 mismatch samples at tt, takes each device's threshold spread over those
samples and multiplies it by the device's sensitivity. The sensitivity is the input offset
per mV of threshold shift at mid code, found by moving that device's threshold in the part
without mismatch. Its record reads:

=============== ============ =========== ================
Device          sigma Vt, mV mV per mV   sigma at input, mV
=============== ============ =========== ================
M1, M2          0.97, 0.77   1.0         1.00, 0.76
M3, M4          5.92, 7.10   0.14        0.84, 1.01
M5, M6          0.98, 1.38   0.37        0.36, 0.52
M7, M8          1.76, 1.80   0.25        0.44, 0.44
M10, M11        0.22, 0.31   1.8 to 1.9  0.40, 0.60
M1L, M2L        2.15, 2.56   0.11        0.22, 0.29
MB1, MB2        0.62, 0.63   0.51 to 0.54 0.31, 0.34
M9, M12         0.13, 0.31   below 0.05  0.01, 0.01
=============== ============ =========== ================

The shares add up to 2.23 mV rms, and the preamp threshold at mid code spreads by 2.30 mV
over the same samples. Each sink reaches the input with a gain of about 1.9, because its
weak-inversion gm is large against gm5 - gm7, which is why the sinks are 160 um2. The input
pair and the small followers are the largest shares. The latch adds its own share, which the
trim bench measures in every sample, and the untrimmed offset of the whole chain, with all
five blocks extracted, has 3 sigma of 6.2 mV at ss_cold and 7.1 mV at ff_hot against a least
span of +/-11.9 mV and +/-26.4 mV over the same 20 samples (record of ``make
mismatch-corners`` at e650bf9). The DAC units are left out of the table.

Stability
---------

The gate loop stays at 0.65 over every corner (preamp_ratio) and the load loop at 0.67 to
0.78 (the square root of the product of the halves). The worst is ss_cold, where the
followers carry the least current.

The trim DAC acts at the gate nodes, so a code moves each follower's current only through
the boost pair's share of the output swing, (gm2L - gds) times the output change, instead
of by the whole DAC current. No code then lifts the loop. Bench loop_gain judges every
code by the loop gain, the product of the halves' ratios (gm1L/gm3)(gm2L/gm4), at the code's
own operating point with the inputs at vcm. One half's ratio alone reads well above one at
the end codes while the product falls, so it is the wrong test. The worst of the 32 codes is
0.52 at tt, 0.60 at ss_cold and 0.52 at ff_hot, each at code 15 (row loop_gain_codes, at
most 0.85). The preamp_kick bench steps the code by one LSB and the step at the outputs
settles without overshoot (ring ratio 0 at the three corners).

Layout
------

The core is drawn by ``layout/pudvane_preamp.tcl``. It places the kit's device generators,
each as its own subcell, and wires them with plain boxes. Every W, L and finger count sits
in the table at the top of the script, and the placement follows from them, so a new size
is only a change of numbers there. It is built from the project root with::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pudvane_preamp.tcl

which writes ``build/layout/pudvane_preamp.mag`` with one ``.mag`` per generator cell, and
``pudvane_preamp.gds``. The script exits non-zero when Magic's full rule set, latch-up rules
included, finds an error.

.. image:: plots/layout_preamp.png

From the top the block holds the gate-network quad, the NMOS ring with a follower on each
side of it, the input pair and the tail. Each group is centred on the vertical axis.

============================= ===============================================================
Group                         Drawn as
============================= ===============================================================
M1, M2                        ABBA over BAAB, units of 4, 5, 4 and 5 fingers in the same order
                              in both rows, a dummy finger at each end of each row, one n-well
                              at tail
M3, M4                        one n-well each, tied to its own output, beside the NMOS ring
M5 to M8                      one n-well at vdd, diodes above and cross pair below, each gate
                              column shared by the two devices on that gate node
M10, M11                      ABAB over BABA with dummies, in the NMOS ring
M1L, M2L, MB1, MB2            ABAB with dummies, bleeds at the ends of the same row
M12                           on the axis between the sinks and the boost row
M9                            ten units of ten fingers in rows of two, right under the pair
============================= ===============================================================

With 18 fingers a device, four equal units are not possible. The 4, 5, 4, 5 order puts nine
fingers of each device in each row, and M1 and M2 have the same centroid in both directions.
The outputs run up from the pair to the boost row on metal3 beside the axis, and leave the
cell side by side on metal4 at the right edge, in the gap between the ring and the pair.
The pair's source and drain stripes carry no metal1 and are contacted only under their
straps. With metal1 over every stripe Magic found about 13 fF more from each output to the
tail. A tap row crosses the NMOS ring between the sinks and the boost tail, and the tail's
well has one between each pair of rows, because the latch-up rules want every diffusion
within 15 um of a tap.

The drawn core passes ``signoff run signoff/preamp.toml`` (DRC in Magic and KLayout, LVS,
extraction and the gain row at tt, ss_cold and ff_hot). The extracted gain at the corners and
crossings stands in the table of the Gain section above.

The layout costs 1.3 dB to 1.4 dB at every corner. The extracted wiring capacitance, summed
over every capacitor on the net in ``build/extracted/pudvane_preamp.spice`` (record of ``make
wiring``), is 41.6 fF on outp, 41.2 fF on outn and 30.1 and 30.2 fF on gp and gn, above the
architecture's budget of 25 fF and 8 fF. Part of each output's share is the pair's own
finger geometry, the drain stripe beside its source stripe and its gate across every finger,
and the sinks' drain stripes beside their gates give gp and gn part of theirs to vbg. The
budget is the architecture's, not a row of the specification, and the gain row holds with
this wiring at every corner, so the miss stands here as an open point of the layout.

``tests/faults/layout_input_pair.patch`` leaves the outer source stripe of one pair unit
off its strap, and LVS finds the extra device. ``tests/faults/boost_diodes.patch`` wires the
boost pair as two diodes in the schematic and in the layout script alike, so LVS still
matches and the extracted gain falls to about 11 dB.

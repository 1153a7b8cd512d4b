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
so it follows vdd and the process, and sits about 0.57 V below vdd (1.23 V at tt). The input common mode
vcm comes from the bias block's replica, vdd - 0.24 V - Vsg1, which leaves about 0.23 V across
the tail. Bleed sinks MB1, MB2 take most of the input pair's current, because the gain needs
gm1 near 5 gm4 and so the followers may carry only about 0.3 of it.

The gate nodes gp and gn are ports of the block, left open at the top level, so that the
ratio bench can reach them. There is no added gate capacitor: the gates of M5 and M8 and the
sink drains make Cg.

Devices
-------

============ =================== ======= ==============================================
Device       W/L (um), fingers   Current Reason
============ =================== ======= ==============================================
M9           400/0.5, 20         357 uA  10x the vbp diode, saturates with 0.24 V across
M1, M2       140/0.35, 14        178 uA  gm1/Id near 13, 49 um2 for matching
M3, M4       7/0.15, 2           53 uA   low threshold buys M1 its Vsd, gm4/Id near 8.6
M5, M6       10/2                24 uA   Vsg5 about 0.3 V over Vsg4, 20 um2
M7, M8       6.5/2               16 uA   0.65 of M5, 13 um2
M10, M11     80/2, 8             39 uA   1 uA per square saturates near 0.1 V, 160 um2
M1L, M2L     12/0.25, 2          13 uA   gm2L/gm4 near 0.7
M12          5.6/1               28 uA   fixed share of the reference
MB1, MB2     16.5/1, 2           90 uA   take the input pair's current past the follower
============ =================== ======= ==============================================

The currents are those of the operating point at tt, from the preamp_op bench.

Operating point
---------------

The table gives |Vds| - |Vdsat| of every saturated device in mV, from ``make op-table``
(bench preamp_op, schematic). The crossings are ff at 105 C and 1.62 V, and ss at 105 C and
1.62 V.

======== ===== ======= ====== ============== ==============
Device   tt    ss_cold ff_hot ff, 105 C,     ss, 105 C,
                              1.62 V         1.62 V
======== ===== ======= ====== ============== ==============
M9       103   130     73     67             145
M1       224   89      400    347            105
M2       218   83      394    341            99
M3, M4   1031  1035    977    689            850
M5, M6   1075  1186    947    943            965
M7, M8   1072  1183    944    940            962
M10, M11 308   94      537    199            175
M1L      701   761     632    585            633
M2L      693   753     623    577            626
M12      292   241     312    62             160
MB1, MB2 1044  1038    1009   711            859
======== ===== ======= ====== ============== ==============

Every device keeps at least 50 mV. The tightest are the input pair at ss_cold, the tail at
ff_hot and the boost tail M12 at ff with the low supply.

Offset
------

The offset table (``make offset-table``) takes each device's threshold spread over the 20
mismatch samples of the trim bench at tt and multiplies it by the device's sensitivity. The
sensitivity is the input offset per mV of threshold shift at mid code, found by moving that
device's threshold in the part without mismatch. Its record reads:

=============== ============ =========== ================
Device          sigma Vt, mV mV per mV   sigma at input, mV
=============== ============ =========== ================
M1, M2          1.10, 0.88   1.0         1.12, 0.88
M3, M4          5.88, 7.02   0.19        1.13, 1.35
M5, M6          0.98, 1.38   0.50        0.49, 0.69
M7, M8          1.76, 1.80   0.33        0.58, 0.60
M10, M11        0.22, 0.31   2.7         0.58, 0.83
M1L, M2L        2.30, 2.70   0.14        0.32, 0.38
MB1, MB2        0.87, 0.88   0.36        0.31, 0.32
M9, M12         0.29, 1.54   below 0.04  0.01, 0.01
=============== ============ =========== ================

The shares add up to 2.83 mV rms, and the preamp threshold at mid code spreads by 2.85 mV
over the same samples. Note that each sink reaches the input with a gain of about 2.7,
because its weak-inversion gm is large against gm5 - gm7, which is why the sinks are 160 um2.
The small followers are now the largest share. The latch adds its own share (1.2 mV rms in
the same run), so 3 sigma of the whole chain is about 9 mV against a trim span of at least
+/-19.6 mV in that run. The DAC units are left out of the table. Their DNL over 20 samples is
in the notes on the other blocks.

Stability
---------

The load loop and the gate loop both stay at about 0.7 of one over every corner and sample
(preamp_ratio). Under mismatch the two halves of the boost loop differ a lot, because a small
output imbalance steers the boost tail, so the bench takes the square root of the product of
the halves' ratios, which is the loop's own figure. The preamp_kick bench steps the code by
one LSB and finds a ring ratio near 0.03. The open weakness is at trim codes far from a
part's own best code. There the DAC takes so much of one follower's current that its half of
the boost loop passes one, and the preamp turns bistable. The trim bench counts those codes.

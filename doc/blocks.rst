Termination, bias and trim DAC
==============================

These three blocks sit around the preamplifier. The termination and test mux
(``pudvane_rxterm``) bring the pads to the preamp input, the bias block
(``pudvane_bias``) turns the 20 uA reference into every mirror voltage and the
input common mode, and the trim DAC (``pudvane_trimdac``) steers 31 unit
currents between the preamp's gate nodes. Every device is a kit device
(``nfet_01v8``, ``pfet_01v8``, ``res_generic_po``) and every MOSFET has junction
areas. The DAC netlist is typed out by ``scripts/gen_trimdac.py`` and must be
regenerated, not edited. All three blocks are now drawn (see Layout below), so
their schematics carry no estimated wire loads, and every row of the
specification runs on their extracted netlists.

The tables of the operating points below come from the schematics of these
three blocks, simulated in ngspice 45 inside the whole slicer, where the drawn
preamp and latch were their extracted netlists. ``make block-tables`` runs the
benches through ``records/blocks.toml`` and keeps their output in
``doc/records/block_tables.txt``, and each table names its bench. The record
was made before these blocks were drawn, when their schematics still carried
estimated wire loads, and it was not run again. Its benches read the blocks'
devices by name, so the target now runs every block as a schematic. The decks
drive the pads from 50 ohm sources through 10 nF, as the slicer benches do, and
set the code and ``test_en`` through logic buffers. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and ff_hot
(ff, 1.98 V, 105 C, low resistance and capacitance).

Bias
----

The reference current is sunk by an NMOS diode of W=4 L=1, the unit to which
every NMOS mirror in the slicer is ratioed. Its voltage reaches the ``vbn``
port through 5 kohm of poly. The mirror gates draw no DC, so ``vbn`` equals the
diode voltage, and the resistor and the gate load on ``vbn`` filter noise on
the ``ibias`` pin. Since the DAC moved to ``vbg``, that load is only the bleeds
and the block's own three units, so the filter corner now sits near 60 MHz.
Two repeated W=4 L=1 units pull 40 uA from the ``vbp`` diode, and half of that
diode feeds 20 uA into the ``vbg`` diode. There is no feedback amplifier and no
start-up circuit, because the reference current alone sets every branch.

The ``vbp`` diode has the preamp tail's length (L=1) and 10 um fingers, and
the ``vbg`` diode has the gate-network sinks' 10 um fingers, so both mirror
finger for finger. The input common mode comes from a replica of one input
device at the same current density. From vdd, 13 kohm drops about 0.25 V at
20 uA, then a diode-connected PMOS of W=15.5 L=0.35 (one finger, like the input
pair's 10 um fingers) with its body on its own source sets ``vcm`` one Vsg
lower, and a W=4 L=1 unit sinks the 20 uA. The drop puts the replica's source
close to the preamp tail voltage and leaves the tail 87 mV over its Vdsat at
ff_hot, where the poly is low. A PMOS gate capacitor decouples ``vcm``
to vdd. Its channel stays inverted at every corner because vdd - vcm is the
resistor drop plus one Vsg, and it keeps ``vcm`` moving with vdd like the input
pair's n-well. An NMOS gate to vss would sit at ``vcm``, 0.19 V at ss_cold,
where it is barely inverted and loses most of its capacitance.

.. list-table:: Bias devices
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - XMREF
     - nfet 4/1
     - reference diode, 20 uA, drives ``vbn``
   * - XRVBN
     - poly 0.5 x 46
     - 5 kohm between the pin and the mirror gates
   * - XMNP1, XMNP2
     - nfet 4/1 each
     - 2 x 20 uA into the ``vbp`` diode, repeated units for matching
   * - XMPD
     - pfet 80/1, nf=8
     - ``vbp`` diode at 40 uA, the preamp tail over 12.5
   * - XMPG
     - pfet 40/1, nf=4
     - half of XMPD, 20 uA into the ``vbg`` diode
   * - XMNG
     - nfet 40/2, nf=4
     - ``vbg`` diode, half of a gate-network sink (80/2, nf=8), 1 uA per square
   * - XRCM
     - poly 0.5 x 120
     - 13 kohm, about 0.25 V above the replica
   * - XMPCM
     - pfet 15.5/0.35
     - input-device replica scaled by 20/240, one finger
   * - XMNCM
     - nfet 4/1
     - 20 uA sink of the replica
   * - XMCM1, XMCM2
     - pfet 20/6, nf=2 each
     - ``vcm`` decoupling, 1.5 to 1.7 pF

Bench ``bias_op`` takes the operating point of the slicer at mid code, so every
mirror gate, the replica's load and the decoupling capacitor are the real ones.
The currents are the drain currents of the block's own diodes and sinks, and
the supply current adds the 20 uA reference to the three branches from vdd.
Each margin is Vds less Vdsat, in magnitude, of a mirror output whose drain is
not on its own gate. The decoupling is the gate capacitance of XMCM1 and XMCM2 at the
operating point, and the filter corner is the frequency at which the .ac
transfer from the ``ibias`` pin to ``vbn`` has fallen by 3 dB. The tail margin
comes from bench ``preamp_op`` in the same record. The currents of the mirrors
inside the preamp are listed in the preamp notes.

.. list-table:: Bias operating point (schematic, benches bias_op and preamp_op, ``make block-tables``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vbn`` (V)
     - 0.781
     - 0.819
     - 0.742
   * - ``vbp`` (V)
     - 0.691
     - 0.400
     - 1.001
   * - ``vbg`` (V)
     - 0.628
     - 0.683
     - 0.571
   * - ``vcm`` (V)
     - 0.512
     - 0.186
     - 0.868
   * - Drop across XRCM (V)
     - 0.254
     - 0.269
     - 0.235
   * - Supply current with the reference (uA)
     - 99.2
     - 95.4
     - 101.4
   * - ``vbp`` diode current (uA)
     - 39.7
     - 38.4
     - 40.7
   * - ``vbg`` diode current (uA)
     - 19.9
     - 19.0
     - 20.6
   * - Replica branch current (uA)
     - 19.5
     - 18.0
     - 20.2
   * - Margin of XMNP1, XMNP2 (mV)
     - 515
     - 258
     - 789
   * - Margin of XMPG (mV)
     - 1050
     - 834
     - 1268
   * - Margin of the replica sink XMNCM (mV)
     - 337
     - 44
     - 657
   * - Preamp tail margin, bench preamp_op (mV)
     - 121
     - 147
     - 87
   * - ``vcm`` decoupling (pF)
     - 1.63
     - 1.73
     - 1.50
   * - ``ibias`` to ``vbn`` filter corner (MHz)
     - 59.0
     - 50.5
     - 66.1

The block draws 99 uA at tt with the reference included, 0.18 mW. At ss_cold
``vcm`` falls to 0.19 V, so the replica sink keeps only 44 mV over its Vdsat
and carries 10 % less than the reference. The two NMOS units that feed ``vbp``
lose 4 % there at 0.40 V of drain voltage, and the ``vbg`` diode, which the
gate-network sinks and the DAC units copy, runs 5 % low.

Start-up
~~~~~~~~

The project's bench ``startup``, in the same record, ramps the supply from 0 to
vdd in 1 us with the reference current ramped with it and the pads open. The
settling time counts from the supply at 95 % until ``vcm``, ``vbp``, ``vbn``
and ``vbg`` stay within 5 mV of their final values, the preamp outputs within
10 mV and their difference within 2 mV. The bias block has no loop of its own,
so it starts with its reference.

.. list-table:: Start-up of the slicer (schematic blocks, bench startup, ``make block-tables``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Settling time after the supply reaches 95 % (ns)
     - 72.5
     - 87.5
     - 64.3

Termination and test mux
------------------------

Two 50 ohm poly resistors (w=3, l=3.05) run from the pads to ``vcm``. In
normal operation (``test_en`` low) series transmission gates pass each pad to
the preamp input. In test mode they open and shunt gates tie ``inp`` and
``inn`` to ``vcm``. A transistor inverter inside the block makes ``test_en_b``.
Because ``vcm`` is 0.19 to 0.87 V, the NMOS side of each gate carries nearly
all the signal and the PMOS side is kept small.

.. list-table:: Termination devices
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - XRTP, XRTN
     - poly 3 x 3.05
     - 50 ohm at nominal
   * - XMSNP, XMSNN
     - nfet 28/0.15, nf=4
     - series NMOS, under 100 ohm at ff_hot, shared drain strip on the preamp side
   * - XMSPP, XMSPN
     - pfet 4/0.15
     - series PMOS, conducts only near ff_hot
   * - XMHNP, XMHNN
     - nfet 2/0.15
     - shunt NMOS, holds the preamp's gate load at DC
   * - XMHPP, XMHPN
     - pfet 1/0.15
     - shunt PMOS, minimum useful width
   * - XMIN, XMIP
     - nfet 1/0.15, pfet 2/0.15
     - ``test_en`` inverter for about 0.1 pF of gate load, static signal

Bench ``rxterm_ac`` runs the block inside the slicer, so ``vcm`` comes from
the bias block and ``inp`` and ``inn`` carry the drawn preamp's input pair. The
series gates carry no DC, so their on-resistance is 1/gds of the NMOS and the
PMOS together at zero Vds, and the shunt resistance in test mode is read the
same way. The termination is the differential impedance at the pads at
100 MHz. Loss and bandwidth are of ``inp - inn`` against ``padp - padn``. For
the test-mode isolation only ``padp`` is driven, because a differential drive
of the symmetric netlist cancels the feedthrough exactly. It is the pad voltage
over ``inp - inn`` at 250 MHz.

.. list-table:: Termination and mux (schematic, bench rxterm_ac, ``make block-tables``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Series on-resistance (ohm)
     - 40.4
     - 28.0
     - 69.9
   * - Differential termination at 100 MHz (ohm)
     - 99.5
     - 109.0
     - 92.8
   * - Loss, pads to inputs, 250 MHz (dB)
     - 0.075
     - 0.079
     - 0.120
   * - Bandwidth, pads to inputs (GHz)
     - 8.7
     - 11.4
     - 5.6
   * - Test mode, shunt resistance to ``vcm`` (ohm)
     - 623
     - 417
     - 939
   * - Test mode, isolation at 250 MHz, one pad driven (dB)
     - 69.8
     - 70.1
     - 66.6

Trim DAC
--------

The DAC trims at the preamp's gate nodes. Each of the 31 units is an NMOS sink of
W=1.4 L=5 on ``vbg`` with its own pair of NMOS switches (W=0.42 L=0.15). Bit k
owns 2^k units. A unit whose bit is high sinks from ``gn``, otherwise from
``gp``, so code c sinks c units from ``gn`` and 31 - c from ``gp``. A lower
``gn`` lowers ``outn`` through the follower, so ``v(outp) - v(outn)`` rises with
the code and the input-referred threshold falls, as before. Every bit has its
own inverter for the complement, NMOS 0.42 um for bits 0 to 2, 0.84 um for bit
3 and 1.68 um for bit 4, with the PMOS twice as wide.

The first cut trimmed at the outputs, with units of 1.5 uA. There a code moved each
follower's current by (2c - 31) Iu/2, up to 23 uA of the follower's 53 uA, and
at codes far from a part's own best code one half of the boost loop passed one
(7 bistable codes in one of 20 samples at tt). A gate-node current reaches the
input through (gm4/gm1)/(gm5 - gm7), so a unit of about 0.3 uA does the same
trim, and the follower currents now move only by the boost pair's share of the
output swing.

A half unit (W=1.4 L=10) sits on ``gn`` in normal mode and moves to ``gp`` in
test mode, driven by ``test_en``. That raises every threshold by half a step
while the self-test searches. The search keeps the largest code at which the
chain still reads negative, which truncates, and with the half step it lands on
the code nearest zero instead. The trim bench runs in normal mode, so its best
code is the one that the part uses.

The step referred to the input follows (gm4/gm1)/(gm5 - gm7) and roughly halves
from ff_hot to ss_cold, because gm1 and gm5 - gm7 rise in the cold while the
follower current falls. The span is limited by the preamp rather than by the
DAC. A part that is balanced against an input offset Vos has equal outputs, so
its followers carry If + gm1 Vos/2 and If - gm1 Vos/2, and the boost loop at
that point, r0^2/(1 - (gm1 Vos/2 If)^2) with r0 near 0.75, reaches one, by this
first-order estimate, at about 14 mV at ss_cold, 23 mV at tt and 29 mV at ff_hot. Near that edge the
threshold step shrinks. With units of W=1.9 (span +/-27 mV at tt) the end
codes compressed to a step of 0.4 mV at tt and turned non-monotonic in 10 of 20
mismatch samples. That range follows the corners as the step does, so the
unit is sized at about 0.85 of it, W=1.4. The span at ss_cold is then
+/-13 mV where +/-16 mV was the first aim, which still holds 3 sigma
of the untrimmed offset (about 8 mV).

Step and span below come from the trim bench (``signoff sim signoff/pudvane.toml
trim --corner CORNER --samples 0``), which sweeps the preamp threshold at all 32
codes. The step is the mean over the codes, and at mid code it is about 25 %
larger than that.

.. list-table:: Trim DAC at the gate nodes (schematic, bench trim)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Step at the input (mV)
     - 1.43
     - 0.85
     - 1.73
   * - Span at the input (mV)
     - +/-22.2
     - +/-13.2
     - +/-26.8

Corner crossings
----------------

The same decks also run at the crossings of the specification's ranges, each
keeping the passives of the corner that it comes from. The resistor and
capacitor corners against the transistor ones (the passive crossings of ``make
crossings``) are not run with these benches.

.. list-table:: Crossings (schematic, benches bias_op, rxterm_ac and trimdac_codes, ``make block-tables``)
   :header-rows: 1

   * - Figure
     - ss, 105 C, 1.62 V
     - ff, -40 C, 1.62 V
     - ff, 105 C, 1.62 V
   * - ``vcm`` (V)
     - 0.379
     - 0.298
     - 0.517
   * - Margin of the replica sink XMNCM (mV)
     - 163
     - 159
     - 306
   * - Series on-resistance (ohm)
     - 59.8
     - 18.9
     - 66.4
   * - Differential termination at 100 MHz (ohm)
     - 124.2
     - 81.5
     - 92.8
   * - DAC unit current (uA)
     - 0.246
     - 0.298
     - 0.286
   * - Least DAC unit margin (mV)
     - 79
     - 22
     - 85
   * - Worst DNL, no mismatch (LSB)
     - 0.007
     - 0.039
     - 0.007

The termination follows the poly, so it is highest with high-resistance poly at
105 C and lowest with low-resistance poly at -40 C. The failures met while
sizing these blocks (the series NMOS width and the DAC unit spread) are
described in Design failures, Other blocks.

Layout
------

Each block is drawn by a short Magic Tcl script in ``layout/`` from the kit's
device generators, uses metal3 and below, and labels its ports on metal3 at the
edge that faces its neighbour in the macro (see the notes on the macro). Each
has a configuration of kind analog in ``signoff/`` with DRC, LVS, extraction and
one row of its own, in a bench of the whole slicer with that block extracted and
the other four from their schematics.

The termination (20.5 by 23.8 um) stands its two legs one above the other,
mirrored about the block's horizontal axis, with the centre tap joining their
inner ends between them. The shunt gates, one n-well for every PMOS, and the
series NMOS follow in columns toward the preamp side, and every device of the
lower half is a mirrored copy of its twin in the upper half. The inverter sits
on the axis. Its row holds the differential resistance at 1 MHz within 80 to
127 ohm at every corner (bench rxterm_z), the window that the kit's sheet spread
of -9 to +11 % and the temperature coefficient of about -6 to +7 % set. The
extracted block reads 99.9, 109.6 and 93.1 ohm at tt, ss_cold and ff_hot, and
its legs agree to within 2e-5 % (``signoff run signoff/rxterm.toml`` and the slicer's
balance row, CI at e650bf9).

The bias block (47.0 by 48.4 um) puts the reference unit and every NMOS unit
that mirrors it in one row, DN1 MNP1 MREF MNCM MNP2 DN2, with a dummy at each
end, and the vbg diode in the same ring. The vbp diode and the vbg mirror stand
side by side in 10 um fingers in one PMOS ring. The replica has its own n-well
at ``cmtop`` above the last segment of its resistor, with the decoupling beside
it. The two resistors are drawn as series segments of the generator's
res_generic_po (two of 23 um for XRVBN, six of 20 um for XRCM) in a column at
the left edge. Its row holds the preamp tail 40 mV or more above its Vdsat at
the vcm of the extracted replica (bench bias_tail, at least 40 mV), because the
mismatch of the tail and the pair comes on top of that margin. It reads 120.5,
147.0 and 87.5 mV at tt, ss_cold and ff_hot (``signoff run signoff/bias.toml``, CI at
e650bf9), the same within 0.4 mV as the schematic in an earlier single run of bias_tail.

The trim DAC (38.0 by 75.0 um) is an array of 6 by 11 sites at a 6 um pitch with
a ring of dummies. Bit 4's sixteen units stand four in each quadrant, bits 3, 2
and 1 are each placed about the centre, and the half unit (L=10) spans the two
centre sites with bit 0 beside it. Each unit's steering pair sits above its
sink, and each row runs gp and gn side by side in metal2 between vss shields,
to metal3 trunks 4.6 um apart that leave the block's bottom edge. The code
lines and their inverters sit at the top edge, away from the buses. Its row
holds the largest step within 0.5 LSB of the mean step (bench dac_steps), and
it reads 2e-5, 0.036 and 6e-4 LSB at tt, ss_cold and ff_hot on the extracted
array (``signoff run signoff/trimdac.toml``, CI at e650bf9). The slicer's configuration
holds the same figure over 20 mismatch samples at tt (row
dac_step_error_mismatch) and the legs' balance at every corner (row
rxterm_balance).

Open points
-----------

- CI does not run ``make block-tables``, and its record predates the drawing of
  these blocks. The specification's start-up row is judged on the whole slicer.
- The DAC's own buses carry about 60 fF on each gate node, 19 fF of it between
  gp and gn, where the architecture budgets 10 fF for the buses and the top
  level together (record of ``make wiring``). The least gain at ss, 105 C,
  1.62 V fell by 0.04 dB (16.32 to 16.28 dB), so the array stays as drawn until
  the tuned load isolates the DAC from the gate nodes.
- The bias block's PMOS row has no end dummies, and its resistors have no guard
  ring.
- At ss_cold the replica sink keeps only 44 mV over its Vdsat and runs 10 %
  low.
- At ss_cold the gate nodes sit low, and the DAC units keep only 18 mV over
  their Vdsat behind their switches (22 mV at ff, -40 C, 1.62 V). The units
  then spread by 5.5 % over the codes without mismatch, and the INL reaches
  0.12 LSB (bench trimdac_codes in the record of ``make block-tables``). The
  trim still leaves at most 0.41 mV over 20 samples at ss_cold (record of
  ``make mismatch-corners`` at e650bf9, all five blocks extracted).
- The two 50 ohm termination resistors (w=3 l=3.05) mismatch by 2.8 % sigma
  each in the kit's model, and vcm is fed through about 16 kohm (the replica
  resistor and diode) with 1.6 pF of decoupling. Data reaching the pads then
  puts a common-mode current of vx times the difference of the two
  conductances into vcm at the frequencies that the coupling capacitors pass:
  6.7 uA for a 10 mV input in a part with a 13 % mismatch (a 3.3 sigma pair,
  measured at DC), which would move vcm by about 90 to 107 mV between the
  coupling corner and 4 MHz (an estimate from 16 kohm and 1.6 pF, not
  simulated). Larger
  resistors or more vcm decoupling would cut it. No row covers it yet, and
  the PRBS bench runs without mismatch.

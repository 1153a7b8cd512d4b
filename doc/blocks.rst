Termination, bias and trim DAC
==============================

These three blocks sit around the preamplifier. The termination and test mux
(``pudvane_rxterm``) bring the pads to the preamp input, the bias block
(``pudvane_bias``) turns the 20 uA reference into every mirror voltage and the
input common mode, and the trim DAC (``pudvane_trimdac``) steers 31 unit
currents between the preamp outputs. Every device is a kit device
(``nfet_01v8``, ``pfet_01v8``, ``res_generic_po``), every MOSFET has junction
areas, and the nets that matter carry estimated wire loads (``Cw*`` capacitors
to vss). The DAC netlist is typed out by ``scripts/gen_trimdac.py`` and must be
regenerated, not edited.

All figures below come from the schematics, simulated in ngspice 45 with the
combined SKY130 models. They were made by scratch testbenches that are not part
of the project yet, so no signoff row covers these blocks so far. The corners
are those of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high resistance and capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance
and capacitance). The poly resistor has 48.2 ohm per square at nominal
(55.6 high, 42.1 low) over a width reduced by 0.056 um.

Bias
----

The reference current is sunk by an NMOS diode of W=4 L=1, the unit to which
every NMOS mirror in the slicer is ratioed. Its voltage reaches the ``vbn``
port through 5 kohm of poly. The mirror gates draw no DC, so ``vbn`` equals the
diode voltage, and the resistor with an estimated 1.5 pF of gate load filters
pin noise above about 20 MHz. Two repeated W=4 L=1 units pull 40 uA from the ``vbp``
diode, and one finger of that diode feeds 20 uA into the ``vbg`` diode. There
is no feedback amplifier and no start-up circuit, because the reference current
alone sets every branch.

The input common mode comes from a replica of one input device at the same
current density. From vdd, 10 kohm drops 0.2 V at 20 uA, then a diode-connected
PMOS of W=15.5 L=0.35 with its body on its own source sets ``vcm`` one Vsg lower,
and a W=4 L=1 unit sinks the 20 uA. We decouple ``vcm`` with a PMOS gate
capacitor to vdd. Its channel stays inverted at every corner because vdd - vcm
is 0.2 V plus one Vsg, and it keeps ``vcm`` moving with vdd like the input
pair's n-well.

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
     - pfet 40/0.5, nf=2
     - ``vbp`` diode at 40 uA, a tenth of the preamp tail with its 20 um fingers
   * - XMPG
     - pfet 20/0.5
     - one finger of XMPD, 20 uA into the ``vbg`` diode
   * - XMNG
     - nfet 20/1, nf=2
     - ``vbg`` diode, half of a gate-network sink, 1 uA per square
   * - XRCM
     - poly 0.5 x 92.1
     - 10 kohm, 0.2 V above the replica
   * - XMPCM
     - pfet 15.5/0.35
     - input-device replica scaled by 20/181, one finger
   * - XMNCM
     - nfet 4/1
     - 20 uA sink of the replica
   * - XMCM1, XMCM2
     - pfet 20/6, nf=2 each
     - ``vcm`` decoupling, 1.4 to 1.7 pF

The table lists the operating point. The mirror loads are single devices of the
sizes that the preamp and DAC use, with their drains held by sources (NMOS
drains at 0.5 V, DAC unit at 0.8 V). The input-device rows show a 140/0.35
device (nf=14) with its gate on ``vcm``. The first has its source on the
replica's source voltage and its drain on ``vcm``, as in the replica. The second
has its source at vdd - 0.2 V and its drain at vdd - 0.3 V, which is the preamp's
planned operating point.

.. list-table:: Bias operating point (schematic, scratch deck ``bias_final``)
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
     - 0.727
     - 0.422
     - 1.053
   * - ``vbg`` (V)
     - 0.653
     - 0.703
     - 0.602
   * - ``vcm`` (V)
     - 0.570
     - 0.241
     - 0.922
   * - Supply current with the reference (uA)
     - 99.5
     - 95.7
     - 102.3
   * - ``vbp`` diode current (uA)
     - 39.8
     - 38.5
     - 40.8
   * - ``vbg`` diode current (uA)
     - 20.0
     - 18.7
     - 21.2
   * - Replica branch current (uA)
     - 19.7
     - 18.5
     - 20.2
   * - Boost tail nfet 7/1 (uA)
     - 36.3
     - 36.8
     - 36.0
   * - Bleed sink nfet 15.5/1 (uA)
     - 81.1
     - 82.9
     - 79.8
   * - DAC unit nfet 1.6/4 (uA)
     - 2.52
     - 2.48
     - 2.56
   * - Gate-network sink nfet 40/1, nf=4 (uA)
     - 39.5
     - 36.6
     - 42.0
   * - Preamp tail pfet 400/0.5, nf=20, drain at vdd - 0.2 V (uA)
     - 354
     - 338
     - 365
   * - Preamp tail, drain at vdd/2 (uA)
     - 392
     - 371
     - 410
   * - Input device at the replica's bias (uA)
     - 182
     - 173
     - 187
   * - Input device, drain at vdd - 0.3 V (uA)
     - 125
     - 148
     - 109

The block draws 0.18 mW at tt with the reference included, inside its 0.25 mW
budget. At ss_cold the replica sink has only 0.24 V across it and loses 7 % of
its current, and the two NMOS units that feed ``vbp`` lose 4 % at 0.42 V of
drain voltage. The PMOS gate capacitor gives 1.58, 1.70 and 1.43 pF at tt,
ss_cold and ff_hot, where an NMOS one of the same area to vss gives 1.52, 0.54
and 1.79 pF (scratch deck ``cap``, .ac at 10 MHz with the gate at that corner's
``vcm``).

Start-up was simulated with the supply ramped from 0 to vdd in 1 us, the
preamp and DAC mirror gates and 500 fF on ``vcm`` as loads, and a 3 us run
(scratch deck ``bias_start``). The reference was either a constant 20 uA from
vdd or one ramped with the supply. The settling time counts from the supply at
95 % (950 ns) until every output stays within 2 mV of its final value.

.. list-table:: Start-up (schematic, scratch deck ``bias_start``)
   :header-rows: 1

   * - Reference
     - tt
     - ss_cold
     - ff_hot
   * - Constant, slowest output
     - 104 ns (``vcm``)
     - 81 ns (``vcm``)
     - 101 ns (``vcm``)
   * - Ramped with the supply, slowest output
     - 49 ns (``vcm``)
     - 83 ns (``vcm``)
     - 57 ns (``vbp``)

``vbp`` follows vdd, so its figure of 48 to 49 ns is mostly the end of the ramp
itself, 50 ns after the 95 % point.

Termination and test mux
------------------------

Two 50 ohm poly resistors (w=3, l=3.05) run from the pads to ``vcm``. In
normal operation (``test_en`` low) series transmission gates pass each pad to
the preamp input. In test mode they open and shunt gates tie ``inp`` and
``inn`` to ``vcm``. A transistor inverter inside the block makes ``test_en_b``.
Because ``vcm`` is 0.24 to 0.92 V, the NMOS side of each gate carries nearly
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
     - shunt NMOS, holds a 250 fF gate load at DC
   * - XMHPP, XMHPN
     - pfet 1/0.15
     - shunt PMOS, minimum useful width
   * - XMIN, XMIP
     - nfet 1/0.15, pfet 2/0.15
     - ``test_en`` inverter for about 0.1 pF of gate load, static signal

The testbench (scratch deck ``rx``) takes ``vcm`` from the bias block, drives the
pads from 50 ohm sources through 10 nF, and loads ``inp`` and ``inn`` with
250 fF each. The on-resistance is taken from a 1 kHz .ac current into ``inp``.
The loss and bandwidth are of ``inp - inn`` against ``padp - padn``.

.. list-table:: Termination and mux (schematic, scratch deck ``rx``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Series on-resistance (ohm)
     - 50.4
     - 35.3
     - 87.0
   * - Differential termination at 100 MHz (ohm)
     - 99.9
     - 109.6
     - 93.0
   * - Loss, pads to inputs, 250 MHz (dB)
     - 0.002
     - 0.001
     - 0.007
   * - Bandwidth, pads to inputs (GHz)
     - 10.7
     - 15.1
     - 6.4
   * - Test mode, shunt resistance to ``vcm`` (ohm)
     - 800
     - 549
     - 1177

In test mode ``inp`` and ``inn`` sit at ``vcm`` within the simulator's
tolerance. The pad-to-input feedthrough in test mode reads below -115 dB, but
this comes from the perfectly symmetric netlist and differential drive, so we
do not quote it as an isolation figure.

Trim DAC
--------

Each of the 31 units is an NMOS sink of W=1.6 L=4 on ``vbn`` with its own pair
of NMOS switches (W=0.5 L=0.15). Bit k owns 2^k units. A unit whose bit is high
sinks from ``outn``, otherwise from ``outp``, so code c sinks c units from
``outn`` and 31 - c from ``outp``, and ``v(outp) - v(outn)`` rises with the
code. The differential current is (2c - 31) units. Every bit has its own
inverter for the complement, NMOS 0.42 um for bits 0 to 2, 0.84 um for bit 3
and 1.68 um for bit 4, with the PMOS twice as wide. The switch that is on works
as a cascode of its unit.

The unit is nominally a tenth of the W=4 L=1 diode. The long channel's lower
threshold brings it to about 2.5 uA at every corner, where a W=0.5 L=1 unit gave
2.24, 1.87 and 2.60 uA at tt, ss_cold and ff_hot. It also has 6.4 um2 of gate
for matching, so the span at ss_cold does not shrink with the unit current.

The testbench (scratch deck ``dac``) takes ``vbn`` from the bias block, holds
both outputs at 1.15 V with voltage sources, sets the code bits from sources at
0 or vdd, and steps the code from 0 to 31 with one operating point each. The
step is two units, and the DNL is each step over two units less one.

.. list-table:: Trim DAC at 1.15 V outputs (schematic, scratch deck ``dac``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Unit current (uA)
     - 2.530
     - 2.461
     - 2.578
   * - Step (uA)
     - 5.06
     - 4.92
     - 5.16
   * - Differential current, code 0 (uA)
     - -78.42
     - -76.28
     - -79.93
   * - Code 15 (uA)
     - -2.53
     - -2.46
     - -2.58
   * - Code 16 (uA)
     - 2.53
     - 2.46
     - 2.58
   * - Code 31 (uA)
     - 78.42
     - 76.28
     - 79.93
   * - Worst DNL, no mismatch (LSB)
     - below 1e-4
     - below 1e-4
     - below 1e-4
   * - Worst DNL, 20 mismatch seeds (LSB)
     - 0.165
     - 0.190
     - 0.146
   * - Unit current over the 20 seeds (uA)
     - 2.43 to 2.66
     - 2.35 to 2.61
     - 2.49 to 2.70

Every code sweep was monotonic. With the outputs at 1.1 V and at 1.5 V instead
of 1.15 V the unit current moves by less than 0.3 %. The mismatch runs set the
kit's mismatch switch and ngspice seeds 1 to 20 on the same bench (bias block
included), and the worst DNL falls at the mid-scale step (15 to 16) or at the
7 to 8 step in most seeds. These are not the signoff samples.

Corner crossings
----------------

The bias, termination and DAC benches were also run once at ss, 105 C, 1.62 V,
at ff, -40 C, 1.62 V, and at tt with high and with low resistance. ``vcm`` was
0.483 and 0.320 V at the two crossings and 0.540 and 0.594 V with high and low
resistance. The worst series on-resistance was 81.7 ohm (ss, 105 C), and the
DAC unit ranged from 2.44 to 2.63 uA, every sweep monotonic. The input device
at vdd - 0.3 V of drain carried from 76 uA (ff, -40 C) to 175 uA (high
resistance), which shows how much the preamp's tail headroom depends on the
resistor corner.

Failures met
------------

The first series NMOS of W=10 gave 234 ohm at ff_hot, because ``vcm`` is
0.92 V there and body effect raises the threshold. We widened it to W=28, which
gives 87 ohm and still 6.4 GHz of bandwidth.

A ``vbp`` diode with 10 um fingers (nf=4) mirrored only 9.5 times into the
preamp tail's 20 um fingers, and a replica with two 7.75 um fingers set a
``vcm`` at which the input device carried 174 uA instead of 181 uA. We matched
the finger widths (the diode has nf=2, the replica one finger), which gives
392 uA and 182 uA at tt.

The W=0.5 L=1 DAC unit fell to 1.87 uA at ss_cold from narrow-width effect,
which would cut the span at the corner that sizes it. We replaced it with
W=1.6 L=4.

Open points
-----------

- ``vcm`` at ff_hot is 0.92 V, above the 0.75 V first estimated. The mux is sized
  for it.
- At the planned drain voltage of vdd - 0.3 V the input device is barely
  saturated and carries 125 uA at tt at the replica's ``vcm`` instead of
  181 uA. The preamp's source node will therefore rise above vdd - 0.2 V and
  take tail headroom. A narrower replica would lower ``vcm`` if the preamp
  needs it.
- The preamp tail mirrors 354 uA at tt (338 uA at ss_cold) with 0.2 V across it,
  short of 400 uA.
- The gate-network sinks get 36.6 uA at ss_cold against 40 uA.
- No signoff bench covers these blocks yet. The start-up row of the
  specification is judged on the whole slicer, which was not run here.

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

All figures below come from the schematics, simulated in ngspice 45. They were
made by scratch testbenches that are not part of the project, and each table
names its deck. Every deck loads the kit with ``.lib`` from
``sky130.lib.spice`` (section tt, ss or ff) and sets the temperature and vdd.
For ss_cold and ff_hot it also includes the kit's high or low resistor and
capacitor parameters, because the specification's corners move the passives
with the transistors. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 105 C, low
resistance and capacitance).

Bias
----

The reference current is sunk by an NMOS diode of W=4 L=1, the unit to which
every NMOS mirror in the slicer is ratioed. Its voltage reaches the ``vbn``
port through 5 kohm of poly. The mirror gates draw no DC, so ``vbn`` equals the
diode voltage, and the resistor and the gate load of the preamp and DAC filter
pin noise above 13.9 MHz at tt (11.9 MHz at ss_cold, 15.8 MHz at ff_hot, scratch
deck ``vbnf``, an .ac current on the ``ibias`` pin with the termination, preamp
and DAC in place). Two repeated W=4 L=1 units pull 40 uA from the ``vbp``
diode, and one finger of that diode feeds 20 uA into the ``vbg`` diode. There
is no feedback amplifier and no start-up circuit, because the reference current
alone sets every branch.

The ``vbp`` diode has the preamp tail's 20 um fingers and the ``vbg`` diode has
the gate-network sinks' 10 um fingers, so both mirror finger for finger. The
input common mode comes from a replica of one input device at the same current
density. From vdd, 12 kohm drops about 0.24 V at 20 uA, then a diode-connected
PMOS of W=15.5 L=0.35 (one finger, like the input pair's 10 um fingers) with its
body on its own source sets ``vcm`` one Vsg lower, and a W=4 L=1 unit sinks the
20 uA. The drop puts the replica's source close to the preamp tail voltage and
leaves the tail 77 mV over its Vdsat at ff_hot, where the poly is low. We
decouple ``vcm`` with a PMOS gate capacitor to vdd. Its channel stays inverted
at every corner because vdd - vcm is the resistor drop plus one Vsg, and it
keeps ``vcm`` moving with vdd like the input pair's n-well.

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
     - ``vbp`` diode at 40 uA, a tenth of the preamp tail
   * - XMPG
     - pfet 20/0.5
     - one finger of XMPD, 20 uA into the ``vbg`` diode
   * - XMNG
     - nfet 40/2, nf=4
     - ``vbg`` diode, half of a gate-network sink (80/2, nf=8), 1 uA per square
   * - XRCM
     - poly 0.5 x 110.5
     - 12 kohm, about 0.24 V above the replica
   * - XMPCM
     - pfet 15.5/0.35
     - input-device replica scaled by 20/181, one finger
   * - XMNCM
     - nfet 4/1
     - 20 uA sink of the replica
   * - XMCM1, XMCM2
     - pfet 20/6, nf=2 each
     - ``vcm`` decoupling, 1.5 to 1.7 pF

The operating point below was taken with single mirror loads of the sizes that
the preamp and DAC use, with their drains held by sources (NMOS drains at
0.5 V, DAC unit at 0.8 V). The preamp tail load has its drain either on the
replica's source voltage, where the real tail sits, or at vdd/2. The input-device
row is a 140/0.35 device (nf=14) with its gate on ``vcm``, its source on the
replica's source and its drain on ``vcm``, as in the replica.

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
     - 0.629
     - 0.683
     - 0.573
   * - ``vcm`` (V)
     - 0.531
     - 0.204
     - 0.887
   * - Drop across XRCM (V)
     - 0.235
     - 0.250
     - 0.217
   * - Supply current with the reference (uA)
     - 99.5
     - 95.4
     - 102.3
   * - ``vbp`` diode current (uA)
     - 39.8
     - 38.5
     - 40.8
   * - ``vbg`` diode current (uA)
     - 20.1
     - 18.8
     - 21.3
   * - Replica branch current (uA)
     - 19.6
     - 18.2
     - 20.2
   * - Boost tail nfet 5.6/1 (uA)
     - 28.0
     - 27.9
     - 28.1
   * - Bleed sink nfet 16.5/1, nf=2 (uA)
     - 85.8
     - 87.4
     - 84.7
   * - DAC unit nfet 1.6/7 (uA)
     - 1.51
     - 1.53
     - 1.50
   * - Gate-network sink nfet 80/2, nf=8 (uA)
     - 39.7
     - 36.7
     - 42.2
   * - Preamp tail pfet 400/0.5, nf=20, drain at the replica's source (uA)
     - 358
     - 343
     - 368
   * - Preamp tail margin over Vdsat, same drain (mV)
     - 112
     - 145
     - 77
   * - Preamp tail, drain at vdd/2 (uA)
     - 392
     - 371
     - 410
   * - Input device at the replica's bias (uA)
     - 181
     - 170
     - 186

The block draws 0.18 mW at tt with the reference included. At ss_cold the
replica sink has only 0.20 V across it and carries 9 % less than the
reference, and the two NMOS units that feed ``vbp`` lose 4 % at 0.42 V of drain
voltage. The gate-network sink follows the ``vbg`` diode, so it is 8 % low at
ss_cold. The PMOS gate capacitor gives 1.62, 1.72 and 1.48 pF at tt, ss_cold
and ff_hot, where an NMOS one of the same area to vss gives 1.44, 0.52 and
1.78 pF (scratch deck ``cap``, .ac at 10 MHz with the gate at that corner's
``vcm``).

Start-up was simulated with the supply ramped from 0 to vdd in 1 us and a
3 us run (scratch deck ``bias_start``). The loads are the gates of the boost
tail, the two bleeds, the two gate-network sinks and the 31 DAC units (as one
device of the same area), the preamp tail into 2 kohm, and 500 fF on ``vcm``. The reference was either a constant 20 uA from vdd or one
ramped with the supply. The settling time counts from the supply at 95 %
(950 ns) until every output stays within 2 mV of its final value. Every output
ends at its operating-point value.

.. list-table:: Start-up (schematic, scratch deck ``bias_start``)
   :header-rows: 1

   * - Reference
     - tt
     - ss_cold
     - ff_hot
   * - Constant, slowest output
     - 117 ns (``vcm``)
     - 48 ns (``vbp``, ``vcm``)
     - 115 ns (``vcm``)
   * - Ramped with the supply, slowest output
     - 102 ns (``vcm``)
     - 123 ns (``vcm``)
     - 53 ns (``vbn``)

Figures near 48 ns are mostly the end of the ramp itself, which comes 50 ns
after the 95 % point. ``vbp`` follows vdd and always reads 48 to 49 ns.

Termination and test mux
------------------------

Two 50 ohm poly resistors (w=3, l=3.05) run from the pads to ``vcm``. In
normal operation (``test_en`` low) series transmission gates pass each pad to
the preamp input. In test mode they open and shunt gates tie ``inp`` and
``inn`` to ``vcm``. A transistor inverter inside the block makes ``test_en_b``.
Because ``vcm`` is 0.20 to 0.89 V, the NMOS side of each gate carries nearly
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
     - 46.6
     - 33.4
     - 78.1
   * - Differential termination at 100 MHz (ohm)
     - 99.9
     - 109.6
     - 93.0
   * - Loss, pads to inputs, 250 MHz (dB)
     - 0.002
     - 0.001
     - 0.005
   * - Bandwidth, pads to inputs (GHz)
     - 11.5
     - 15.9
     - 7.1
   * - Test mode, shunt resistance to ``vcm`` (ohm)
     - 739
     - 519
     - 1069

In test mode ``inp`` and ``inn`` sit at ``vcm`` within the simulator's
tolerance. The pad-to-input feedthrough in test mode reads below -110 dB, but
this comes from the perfectly symmetric netlist and differential drive, so we
do not quote it as an isolation figure.

Trim DAC
--------

Each of the 31 units is an NMOS sink of W=1.6 L=7 on ``vbn`` with its own pair
of NMOS switches (W=0.5 L=0.15). Bit k owns 2^k units. A unit whose bit is high
sinks from ``outn``, otherwise from ``outp``, so code c sinks c units from
``outn`` and 31 - c from ``outp``, and ``v(outp) - v(outn)`` rises with the
code. The differential current is (2c - 31) units. Every bit has its own
inverter for the complement, NMOS 0.42 um for bits 0 to 2, 0.84 um for bit 3
and 1.68 um for bit 4, with the PMOS twice as wide. The switch that is on works
as a cascode of its unit.

By geometry the unit is 1/17.5 of the W=4 L=1 diode, and the long channel's
lower threshold brings it to about 1.5 uA at every corner. The unit is sized at
ss_cold, where the preamp's gm1 is highest and the step referred to the input
is smallest. The long channel also gives 11.2 um2 of gate for matching.

The testbench (scratch deck ``dac``) takes ``vbn`` from the bias block, holds
both outputs at 1.15 V with voltage sources, sets the code bits from sources at
0 or vdd, and steps the code from 0 to 31 with one operating point each. The
step is two units, and the DNL is each step over two units less one. The input
rows divide the code-0 current and the step by the gm1 of M1, which scratch
deck ``gm1`` reads from the preamp at code 16 with the termination, bias and DAC
in place. This is a first-order figure that leaves out the load.

.. list-table:: Trim DAC at 1.15 V outputs (schematic, scratch decks ``dac`` and ``gm1``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Unit current (uA)
     - 1.519
     - 1.526
     - 1.510
   * - Step (uA)
     - 3.04
     - 3.05
     - 3.02
   * - Differential current, code 0 (uA)
     - -47.08
     - -47.31
     - -46.80
   * - Code 15 (uA)
     - -1.52
     - -1.53
     - -1.51
   * - Code 16 (uA)
     - 1.52
     - 1.53
     - 1.51
   * - Code 31 (uA)
     - 47.08
     - 47.31
     - 46.80
   * - Worst DNL, no mismatch (LSB)
     - below 1e-4
     - below 1e-4
     - below 1e-4
   * - Worst DNL, 20 mismatch seeds (LSB)
     - 0.118
     - 0.137
     - 0.105
   * - Unit current over the 20 seeds (uA)
     - 1.46 to 1.60
     - 1.46 to 1.62
     - 1.46 to 1.58
   * - gm1 at code 16 (mS)
     - 2.33
     - 2.62
     - 2.07
   * - Span at the input, code 0 to 31 (mV)
     - +/-20.2
     - +/-18.1
     - +/-22.6
   * - Step at the input (mV)
     - 1.30
     - 1.17
     - 1.46

Every code sweep was monotonic. With the outputs at 1.1, 1.3 and 1.5 V instead
of 1.15 V the unit current moves by at most 0.2 % (scratch deck ``dacv``), which
covers the 1.21 to 1.26 V at which deck ``gm1`` finds the preamp outputs. The
mismatch runs load the kit's tt_mm, ss_mm and ff_mm sections and use ngspice
seeds 1 to 20 on the same bench (bias block included). The worst DNL falls at
the mid-scale step (15 to 16) in about half of the seeds and at the 7 to 8 or
23 to 24 step in most others. These are not the signoff samples, which the
project's own trim bench covers.

Corner crossings
----------------

The bias, DAC and termination decks were also run at the crossings of the
specification's ranges and at tt with high and with low resistance and
capacitance. The two crossings keep the passives of the corner they come from.

.. list-table:: Crossings (schematic, scratch decks ``bias_final``, ``dac`` and ``rx``)
   :header-rows: 1

   * - Figure
     - ss, 105 C, 1.62 V
     - ff, -40 C, 1.62 V
     - tt, high R and C
     - tt, low R and C
   * - ``vcm`` (V)
     - 0.403
     - 0.312
     - 0.497
     - 0.560
   * - Preamp tail margin over Vdsat (mV)
     - 160
     - 75
     - 147
     - 83
   * - DAC unit current (uA)
     - 1.436
     - 1.619
     - 1.519
     - 1.519
   * - Series on-resistance (ohm)
     - 67.5
     - 24.0
     - 43.8
     - 49.4
   * - Differential termination at 100 MHz (ohm)
     - 124.7
     - 81.7
     - 115.2
     - 87.2

Every DAC sweep at the crossings was monotonic. The termination follows the
poly, so it is highest with high-resistance poly at 105 C. The
failures met while sizing these blocks (the series NMOS width and the DAC unit
spread) are described in Design failures, Other blocks.

Open points
-----------

- No signoff row covers these three blocks on their own. The specification's
  start-up row is judged on the whole slicer, which was not run here.

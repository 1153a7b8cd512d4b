Macro
=====

Pudvane is delivered as one hard macro of 118.3 by 245.8 um (29064 um2, the area that the
sign-off run prints, CI at 3ff8f77). All five blocks are drawn from the kit's device
generators, one Magic Tcl script each, and ``layout/pudvane_slicer.tcl`` places their
cells and wires them by hand. ``make layout`` draws the blocks, then the macro, and writes
the GDS, the .mag views and the macro's LEF under ``build/layout``. None of these is
committed.

.. figure:: plots/layout_slicer.png

   The macro with its pins, as ``make plots`` renders it from the GDS. The vss spine runs
   along the left edge and the vdd spine along the right.

Floorplan
---------

The signal runs from left to right. The termination and input mux sit at the left edge
beside the preamp's input pair, with the bias block below them beside the preamp's tail,
and a 6 um channel between this column and the preamp carries the bias lines up on
metal3. The preamp keeps the arrangement of the drawn core, with its gate network at the
top. The trim DAC stands above it on the same vertical axis, so that its gp and gn buses
drop straight onto the preamp's gate-node trunks. The latch stands right of the preamp,
1 um from its edge, with its two input lines centred between the preamp's output lines.

The blocks use metal3 and below, so the top level wires on metal4 over them and uses
metal3 only in the free space between them. A net reaches a block's port through a via
stack at the port's label. Each preamp output enters the latch at its own height over the
latch's vss screens and turns onto its input, and both turns are of one length, so that the
two lines have the same length over the same layers. The clock comes in and the decisions
leave above the latch on metal3, each turning right at its own height so that none crosses
another, and away from the latch's inputs.

The supplies are two metal4 combs. The vss spine runs up the left edge and the vdd spine
up the right, each 1.2 um wide, and each sends 0.6 um fingers across the macro that stop
short of the other spine, so the two nets never cross on one layer. Every finger lies on a
block's supply rail or crosses a supply trunk and drops vias there: the latch's supply rails
down both its sides, the preamp's vdd trunks and its vss ring, the DAC's rails, and the rails
of the termination and the bias.

Pins
----

Every pin is labelled on metal at the boundary. The coordinates are the pin rectangles'
centres, in um from the lower left corner (the LEF's origin).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 18 16 30

   * - Pin
     - Edge
     - Layer
     - Centre (x, y)
     - LEF direction and use
     - Notes
   * - padp, padn
     - left
     - metal3
     - (0.3, 84.3), (0.3, 72.5)
     - INPUT, ANALOG
     - to the pads through the off-chip coupling capacitors
   * - ibias
     - left
     - metal3
     - (0.3, 5.8)
     - INPUT, ANALOG
     - 20 uA reference, sunk
   * - dac_code4 to dac_code0
     - top
     - metal3
     - (70.2 to 94.2, 245.5), 6 um apart
     - INPUT, SIGNAL
     - trim code from the self-test logic, dac_code4 on the left
   * - test_en
     - top
     - metal3
     - (100.2, 245.5)
     - INPUT, SIGNAL
     - test mode
   * - clk
     - right
     - metal3
     - (118.0, 115.9)
     - INPUT, CLOCK
     - sampling clock, between the two decisions
   * - doutb, dout
     - right
     - metal3
     - (118.0, 114.4), (118.0, 117.4)
     - OUTPUT, SIGNAL
     - decision
   * - vss
     - left spine
     - metal4
     - x 0.6 to 1.8, full height
     - INOUT, GROUND
     - ground
   * - vdd
     - right spine
     - metal4
     - x 116.5 to 117.7, full height
     - INOUT, POWER
     - 1.8 V

The macro is placed with its left edge toward the pads, and the self-test logic that
drives dac_code and test_en above its top edge. The clock and the decisions leave on the
right edge toward the clock-recovery logic. The integrator ties the two spines to the
chip's supply grid on metal5 anywhere along their length. The LEF marks every layer up to
metal4 as an obstruction over the whole macro, except the pins, so nothing may be routed
across it below metal5.

The macro script gives each port its class and use before Magic writes the LEF, so every
pin carries a DIRECTION and a USE. Note that OpenROAD reads a pin without them as a signal
input, so its database cannot tell a missing statement from a stated one. ``make lef-pins``
records each pin as OpenROAD reads the built LEF, and ``make unit`` holds them to the table
above and checks, in the LEF's text, that every pin states both.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Where
   * - Schematic
     - ``circuits/pudvane_slicer.spice`` with one hand-written block a file (the trim DAC's is
       typed out by ``scripts/gen_trimdac.py``)
   * - Layout (GDS, .mag) and LEF
     - ``build/layout`` after ``make layout``
   * - Extracted netlist, with capacitance
     - ``build/extracted/pudvane_slicer.spice`` after ``signoff extract signoff/slicer.toml
       pudvane_slicer``
   * - Real-number model
     - ``rtl/pudvane_slicer_model.sv`` (see the notes on the model)
   * - Self-test logic
     - ``rtl/pudvane_selftest.sv``, placed and routed apart from the macro by ``flow/run.sh``

Sign-off
--------

Each block has a configuration of kind analog in ``signoff/`` with a row of its own, run in a
bench of the whole slicer with that block extracted and the other four from their
schematics, besides DRC (Magic and KLayout), LVS and extraction. The preamp and latch
keep theirs. The termination's row holds its differential resistance at 1 MHz within 80 to
127 ohm, the window of the kit's sheet and temperature spread. The bias block's row holds
the preamp tail 40 mV or more above its Vdsat at the vcm that the replica makes, because
that margin is what the replica is for. The DAC's row holds its largest step within
0.5 LSB of the mean step. ``signoff/slicer.toml`` lists the macro with its LEF and the five
blocks (whose subcircuits the macro's LVS needs), and runs the PRBS row on the whole macro
extracted flat. ``signoff/pudvane.toml`` runs every row of the specification on the five
extracted blocks under the top level's schematic, so the top-level wiring enters only the
macro's own configuration and the records below.

Top-level wiring
----------------

``make wiring`` extracts the macro and the blocks and prints each net's capacitance on the
macro less the blocks' own on the ports that it joins. A coupling capacitor between a top
wire and a block's inner net counts as the top level's.

.. list-table:: Top-level wiring, extracted (record of ``make wiring``, commit e2a88a4)
   :header-rows: 1
   :widths: 30 20 20 30

   * - Net
     - Top level
     - Budget
     - Pair difference
   * - inp, inn
     - 3.79, 3.77 fF
     - 20 fF each
     - 0.01 fF
   * - gp, gn (with the DAC's own buses)
     - 1.73, 1.94 fF (61.7, 62.2 fF)
     - 10 fF each
     - 0.49 fF
   * - outp, outn
     - 1.70, 2.16 fF
     - 5 fF each
     - 0.46 fF
   * - clk
     - 1.59 fF
     - 20 fF
     -

The gate nodes are over their budget because of the DAC's own buses (see the notes on the
other blocks). Each gate node already holds about 290 fF of the preamp's devices and wiring,
so the buses' 60 fF lowered the least gain at ss, 105 C and 1.62 V by 0.04 dB (16.32 to
16.28 dB, preamp_ac with the five blocks extracted, before the latch was redrawn). With the
compact latch the outputs' top-level wiring fell from 3.5 and 4.4 fF to 1.7 and 2.2 fF, and
the clock's from 8.7 to 1.6 fF, because the latch's inputs and clock now face the preamp's
output lines and the macro's right edge directly.

On the whole macro
------------------

``make macro-table`` runs the preamp's gain and ring-down, the latch's delay and the supply
rejection on the whole macro extracted flat, at the three corners and at ss, 105 C,
1.62 V (ss_hot). The gain and the ring-down run with the inputs at vcm at the code named.
The delay is from the clk pin to dout with 10 mV across the latch's inputs, set by the
input at the pads at the code that zeroes the preamp's own offset (bench macro_tcq).

.. list-table:: On the extracted macro (record of ``make macro-table``, commit 2b1b0b5)
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - Least gain to 250 MHz, code 16
     - 18.21 dB
     - 18.60 dB
     - 17.73 dB
     - 16.27 dB
   * - Least gain to 250 MHz, codes 0 and 31
     - 14.74, 14.69 dB
     - 14.73, 14.62 dB
     - 14.63, 14.59 dB
     - 13.16, 13.04 dB
   * - Peaking, codes 0, 16 and 31
     - 0.11, 0.15, 0.11 dB
     - 0.06, 0.09, 0.06 dB
     - 0.12, 0.16, 0.12 dB
     - 0.09, 0.11, 0.10 dB
   * - Ring-down after a code step from codes 0 and 31
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Clock pin to dout, 10 mV at the latch
     - 0.36 ns
     - 0.53 ns
     - 0.28 ns
     - 0.53 ns
   * - Supply rejection at 100 MHz
     - 49.5 dB
     - 52.9 dB
     - 48.9 dB
     - 49.9 dB

At mid code the macro keeps the gain row everywhere, with 0.27 dB to spare at ss_hot,
where the five blocks alone give 16.33 dB (CI). The top level's 1.7 and 2.2 fF on the
outputs take the rest, as the architecture's 0.036 dB per fF predicts. The macro before the
latch was redrawn read 16.14 dB there with 3.5 and 4.4 fF. At codes 0 and 31 the gain
is 4 to 7 dB lower, below the specification's 16 dB. This is not the gate nodes' load. With
the inputs at vcm on a part without offset the end codes pull the outputs 120 to 220 mV
apart (the kick record's levels), which moves each half's follower and boost currents and
compresses the stage. A part is only run at an end code when its own offset needs it, and
then its outputs are balanced again. The gain at an end code with its outputs balanced,
which would separate the gate nodes' load from the compression, has not been run.

Faster rates
------------

The PRBS bench takes its bit rate (``--rate 500m``, ``750m`` or ``1g``), and at 500 Mb/s
its deck is the one that the specification's row runs. With ``--eye`` and the latch's own
clock node (``xlatch_ck`` in the flat macro) it also saves the latch's inputs, outp and
outn, and prints their eye. For each phase after a bit's start at the source, the opening
is the least of the difference times the bit's sign over the bits after the warm-up.
The eye's centre is the middle of the phases over which that opening stays above zero, and
the least overdrive is the least ``|v(outp) - v(outn)|`` at the latch clock's rising edges.

At 750 Mb/s and 1 Gb/s the clock source rises 1.03 and 0.83 ns into each bit, so that the
latch's clock, about 0.19 ns later at tt, rises at the eye's centre. The decision is read
as the next clock rises, where a flip-flop on the same clock would take it, because at
ss_cold the latch needs most of a bit. ``signoff/slicer.toml`` runs the 1 Gb/s bench on
the whole macro as a row of the project's own (prbs_1g_errors, no error at any corner).

.. list-table:: PRBS7 on the extracted macro, 10 mV (record of ``make prbs-rates``, commit e2a88a4)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 1 Gb/s, errors in 127 bits
     - 0
     - 0
     - 0
   * - 1 Gb/s, power
     - 1.78 mW
     - 1.49 mW
     - 2.11 mW
   * - 1 Gb/s, least overdrive at the latch
     - 46.1 mV
     - 62.0 mV
     - 33.1 mV
   * - 1 Gb/s, eye width, latch clock after its centre
     - 0.80, -0.020 ns
     - 0.83, +0.086 ns
     - 0.74, -0.080 ns
   * - 750 Mb/s, errors in 127 bits
     - 0
     - 0
     - 0
   * - 750 Mb/s, power
     - 1.63 mW
     - 1.37 mW
     - 1.92 mW
   * - 750 Mb/s, least overdrive at the latch
     - 59.6 mV
     - 73.1 mV
     - 47.5 mV
   * - 750 Mb/s, eye width, latch clock after its centre
     - 1.20, -0.041 ns
     - 1.22, +0.071 ns
     - 1.15, -0.108 ns
   * - 500 Mb/s, least overdrive at the latch
     - 82.9 mV
     - 89.8 mV
     - 73.5 mV
   * - 500 Mb/s, eye width, latch clock after its centre
     - 1.92, +0.059 ns
     - 1.93, +0.171 ns
     - 1.89, -0.018 ns

The eye's centre moves by 0.07 ns at most over the corners at each rate, and the latch's clock
moves with its buffer's delay, latest at ss_cold. At 500 Mb/s the 1.5 ns phase puts it
0.06 ns after the centre at tt and 0.17 ns after it at ss_cold, well inside an eye 1.9 ns
wide. With the latch before its redesign, the same record at commit f4fb0a8 held 29 errors
in 127 bits at 1 Gb/s at ss_cold, although the latch's inputs were at least 56 mV apart at
every edge there, and the same figures otherwise to within a few percent.

Open points
-----------

- The gate nodes carry about 60 fF of the DAC's own buses against the 10 fF budget (see
  Top-level wiring).
- The gain at codes 0 and 31 with the outputs balanced has not been run (see above).
- Over 20 mismatch samples at ss_cold the supply rejection at 100 MHz is at least 31.5 dB
  with the five blocks extracted, 1.5 dB over the specification's 30 dB, where the record
  made with the termination, bias and DAC as schematics read 33.8 dB (record of ``make
  mismatch-corners`` at e650bf9, with the latch before its redesign). The specification
  judges that row at tt, where the least is 40.3 dB, and the whole macro was not run under
  mismatch.
- The macro has no supply decoupling of its own, and every bench feeds vdd as an ideal
  source at its pins. The compact latch left even more of the macro empty.

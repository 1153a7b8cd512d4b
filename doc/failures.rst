Design failures
===============

Each failure that the design met, with its cause and the fix. The first cut's figures are
from the schematic at tt unless a corner is named. They come from single bench runs
(``signoff sim signoff/pudvane.toml BENCH``) on the design of that time, which were not kept,
except those of the crossings, which stand in the record of ``make crossings``.

Preamplifier
------------

**Boost loop near one.** The first sizing gave gm2L/gm4 of 0.98 at tt and 1.04 at ss_cold,
with 27 dB of gain that was mostly positive feedback. The follower carried only 30 uA,
because the output bleeds and the DAC's common current took nearly all of the input pair's
181 uA. The bleeds were cut to 12.5/1, which gave the followers 48 uA and a ratio of 0.73.
The bleeds grew again when the DAC unit shrank (below), which keeps the follower current.

**Trim span twice the budget.** With 2.5 uA units the span was +/-34 mV at the input and the
step 2.2 mV, because gm1 is 2.3 mS at 181 uA rather than the 5 mS of the architecture's budget (Pudvane slicer architecture,
Budgets).
The unit is now W=1.6 L=7 (about 1.5 uA), which gives a step of about 1.3 mV and a span
of about +/-20 mV at tt.

**Tail margin at ff_hot.** The operating-point table showed the tail M9 only 41 mV above
its Vdsat at ff_hot, where the poly resistor of the vcm replica is low. The replica
resistor went from 10 to 12 kohm, which gives 74 mV at ff_hot and still 143 mV across the
input pair at ss_cold.

**Gate capacitors.** A trial with a 100 fF PMOS gate capacitor on each gate node lowered
the peaking from 0.63 to 0.41 dB and the least gain to 250 MHz from 16.58 to 16.30 dB,
because a larger Cg shorts the follower's gate sooner and undoes the inductive rise. The
ring ratio was already 0.07 without them. They were left out, and the gate network's own
device capacitance stands as Cg.

**Boost tail at low supply.** At ff, 105 C and 1.62 V the output common mode fell far
enough that the boost tail M12 left saturation (30 mV below its Vdsat), and the gain
dropped to 14.3 dB. Narrower followers (W=7) raise the output common mode there and bring
M12 back into saturation, which gives 16.0 dB. The case stays as the row
preamp_gain_ff_low_supply.

**Bistable at far codes.** Over 20 samples at tt, a part turned bistable at trim codes far
from its own best code (7 codes in one of 20 samples, in the trim run of the first cut).
The DAC sat at the outputs, so a code moved each follower's current by (2c - 31) Iu/2, up to
23 uA of 53 uA, and at such a code gm4 on one side fell until its half of the boost loop
passed one. The DAC now steers its units between the gate nodes gp and gn, where a current
reaches the input through (gm4/gm1)/(gm5 - gm7), so a unit of about 0.3 uA does the same trim
and the follower currents move only by the boost pair's share of the output swing. The
stability of every code is judged by the loop gain, the product of the halves, in bench
loop_gain (rows loop_gain_codes and loop_gain_codes_mismatch), and trim_bistable_codes reads 0
over 20 samples (sign-off run of the slicer).

**End codes compressed.** With DAC units of W=1.9 at the gate nodes (span about +/-27 mV at
tt) the threshold step shrank to 0.4 mV at the end codes and turned non-monotonic in 10 of
20 mismatch samples (single trim runs of the schematic, not kept). A part balanced against
an input offset Vos carries If +/- gm1 Vos/2 in its followers, and its boost loop reaches one
near 14 mV at ss_cold and 23 mV at tt. The span is therefore limited by the preamp, and the
unit is now W=1.4, about 0.85 of that edge. The span at ss_cold is +/-13 mV where +/-16 mV
was the first aim (see the notes on the other blocks).

**Tail mirror error.** With the tail M9 at L=0.5 against a diode that sees a whole Vsg, the
tail lost 11 % of its mirror ratio to channel-length modulation, and the error moved with
temperature, which changed the follower share of the current by 25 % between ss_cold and
ss at 105 C (preamp_op runs of the schematic, not kept). The tail and the vbp diode are now
both L=1, in the same 10 um fingers.

**Shelf capacitor.** A PMOS capacitor of 12/0.5 um from each gate node to its own output was
tried to make up the output pole's droop. It raised the gain at 30 to 100 MHz by 0.9 dB and
lowered it at 250 MHz by 0.15 dB (ss, 105 C, 1.62 V, single preamp_ac run of the schematic,
not kept), because above about 30 MHz the gate node is shorted by its own 200 fF and the
capacitor appears at the output in series with Cg. It was left out, and the DC gain was
raised instead (see the preamp notes, Gain).

**Self-test truncating.** The SAR keeps the largest code at which the chain still reads
negative, so its result truncated and the selftest row read 1 LSB, its limit, in one of 8
samples. A half unit (W=1.4 L=10) now sits on gn in normal mode and moves to gp in test
mode, which shifts every threshold by about half a step while the search runs, and the
search rounds. The half unit gives 0.57 of a step rather than 0.5 at tt (0.159 uA against a
unit of 0.282 uA, trimdac_codes in the record of ``make block-tables``), because the L=10
device does not halve a L=5 unit exactly.

Other blocks
------------

**DAC unit spread.** In the first cut, with the DAC at the preamp outputs, a W=0.5 L=1 unit
gave 1.9 to 2.6 uA over the corners. A long unit tracks its diode much better, which is why
the units have stayed long since (L=5 now that they mirror vbg at the gate nodes).

**Series gate resistance.** A W=10 series NMOS in the termination gave 234 ohm at ff_hot,
where vcm is highest. W=28 brings it under 100 ohm (69.9 ohm at ff_hot in the record of
``make block-tables``).

**SR latch wiring.** With the StrongARM outputs on the top NMOS of each NAND stack, the load
on the StrongARM depended on the stored bit and dout never rose in the four decisions. The
outputs now drive the bottom NMOS.

**Latch memory.** The latch still favours its last decision by about 1 mV at its input
(1.6 mV at ff_hot), through the NAND input PMOS. Halving that PMOS halved the effect. At
the slicer input this is 0.1 to 0.2 mV, and it is still open.

Benches
-------

**Coupling capacitors charged to the first bit.** The first PRBS run made 15 errors in 126
bits. The operating point had charged the 10 nF capacitors with the source at its first
bit, so the pads saw 0 and +20 mV instead of +/-10 mV, and the 1 us time constant never
let the stream settle. The source now sits at its mean level at the operating point.

**Placeholder latch.** A preamp AC run against a placeholder latch read -7.3 dB of gain.
The placeholder left doutb floating, the operating point failed, and ngspice's transient
fallback gave a wrong one. The benches were rerun once the latch existed.

**Slow sweeps.** The trim bench's DC sweeps took 4 to 6 s each under the sign-off
command's ngspice settings, about 17 times as many iterations as without its HSPICE
compatibility mode, with the same operating point. The bench now sweeps the full span only once
and sweep every later code over five points around its predicted threshold.

**Termination mismatch pulling vcm.** In the first sign-off run with the DAC at the gate
nodes, the trim bench found no code that balances the preamp in one of 20 samples at tt
(sample 19). Its DC sweeps drove the pads from sources tied to vcm, so the termination's
mismatch, 53.3 against 46.6 ohm in that sample (the kit gives these resistors 2.8 % sigma
each), put vx times the difference of the two conductances into vcm, 6.7 uA at 10 mV, and
vcm's 16 kohm replica moved it by 107 mV. Beyond -30 mV the replica diode turned off and
vcm ran to 2.5 V. The product's input is AC-coupled and its source puts no common-mode
current into vcm, so the benches now drive the pads from a floating source behind 50 ohm a
side. The same sample then gives best code 18 and 0.66 mV after trim (the trim command run by
hand on that sample's netlist, not kept). The common-mode current itself stays open for the
data's low-frequency content (see the notes on the other blocks, Open points).

**d_cosim bridges.** With different low and high thresholds on the clock's adc_bridge,
Icarus saw two edges on every slow crossing and the search ended after 98 clocks. Both
thresholds now sit at mid supply. The self-test transient also needs a 100 ps step limit,
and the logic needs a timescale, without which its outputs never changed in ngspice.

**Gain band short of 250 MHz.** Bench preamp_ac sweeps 40 points a decade from 100 kHz, so its
last point under 250 MHz sits at 237 MHz, and ngspice's min over a range does not interpolate
at the range's ends. Every least gain of the earlier records stopped there, about 0.27 dB
above the gain at 250 MHz (ff_hot extracted, 18.17 against 17.90 dB). The bench now reads the
gain at 250 MHz on its own and takes the lower figure. Every row still holds, and the least
margin is 0.42 dB at ss, 105 C, 1.62 V, extracted (record of ``make gain-table``).

**Two units in the trim search.** The trim bench added the latch's share, taken from a
bisection of the source vx, to preamp thresholds read as v(inp) - v(inn). The two differ by
the termination's division, which the model bench measured as 0.999 of vx at tt, 1.046 at
ss_cold and 0.964 at ff_hot, so the predicted code and the offset before trim were off by up
to 5 % of the threshold. The code itself was always confirmed by bisections of the chain,
so no chosen code was seen to change. The trim bench now measures the ratio with a small DC
sweep at mid code and works in vx throughout.

Drawn core
----------

The figures of this section come from ``signoff extract`` and single runs of
``signoff sim signoff/preamp.toml preamp_ac`` and ``signoff sim signoff/latch.toml
latch_tcq`` on the layout of that time, which were not kept.

**Latch deciding one way.** The first drawn latch decided resetb at every clock edge on its
extracted netlist. The metal3 channel had packed its tracks by length, so the coupling of
paired nets was lopsided (ck to setb 5.7 fF against 4.2 fF to resetb, inp to resetb 2.0 fF
against 0.2 fF from inn to setb). Paired nets are now drawn as mirror images. A pair on one
side of the axis shares a split track, and a pair that crosses the axis is twisted there.

**Latch too slow once drawn.** The first extracted latch took 0.77 ns at tt and 1.45 ns at
ss_cold. Its long single row left about 17 fF on setb and resetb and 13 fF on q and qb, and
at ss_cold the outputs were not fully precharged. The SR latch now sits in its own group
beside the StrongARM, only some devices keep a guard ring, and the tail, input pair,
precharge devices, clock buffer and NAND stacks were widened in the schematic.

**Latch input kicked by the last decision.** In a slow input ramp the latch input moved by 3
to 6 mV with the sign of the previous decision and the latch toggled at ss_cold. The
couplings from setb, resetb and ck onto the inputs differed, and fp and fn precharged slowly
through 0.5 um devices. A vss shield now runs on both sides of each input, a tail device
stands beyond each input pair, and M9 and M10 are 1.5 um wide.

**Gate-network drains shorted to vss.** In the first drawn preamp the two followers' vss
straps sat at the same height and merged across the cross-quad. Each group now keeps its own
straps. LVS found it.

**Gate-network diodes open.** The drain-to-gate ties of M5 and M6 were missing from the
script. LVS found it.

**Output coupling to the tail.** The first extracted preamp lost 1.7 dB against the
schematic, because metal1 over every input-pair stripe put about 23 fF between each output
and the tail. The pair's stripes now carry no metal1 and are contacted only under their
straps, which saves about 13 fF per output. The layout still costs 1.3 to 1.4 dB, and the
wiring is 42 fF per output and 30 fF per gate node, above the budget of 25 and 8 fF (see
the preamp notes).

**Latch-up rules.** The layout script counted zero DRC errors in Magic's default style, but
the sign-off run failed LU.2 and LU.3, because its full style checks the 15 um reach to a
tap. The script now checks in the full style, and tap rows cross the NMOS ring and the
tail's rows.

**Output strap open.** The lower input-pair row's outp strap was left open, because the
output trunk started at the last strap written and not at the lowest. The trunk now spans
every strap. LVS found it.

**Layout fault not built.** The first layout fault erased vias, which left slivers that
failed DRC, so the patched copy did not build and the fault check could not count a catch.
The patch now skips one contact in the wiring loop.

Macro
-----

**Blocks placed with another block's extent.** The first macro script read each block's
extent into the same variables and placed the bias with the DAC's width, so the bias
overlapped the termination's column and the left supply spine. LVS found vdd joined to vcm,
vbn and vbg. Each block's extent is now read right before it is placed. The same draft
mirrored the preamp's vdd trunk about the macro's origin rather than the preamp's axis,
which left a stray via at the edge. The mirror now uses the preamp's axis.

**Top-level DRC.** Three vias side by side on a supply finger left 0.27 um of metal4
between their pads (met4.2), the via stack onto the preamp's vss ring left a metal3 pad
under the minimum area (met3.6), and the pin squares of dout and doutb were 0.2 um apart.
A metal4 bar now spans each row of vias, the stack carries a 0.5 um metal3 pad, and the
decision pins are 3 um apart. Magic found all three in the script's own check.

**Bias ports under the minimum area.** The first bias layout failed met3.6 at its
right-edge port pads in the sign-off run. The pads were enlarged.

**Gate-node buses of the DAC.** The drawn DAC carries about 60 fF of its own wiring on each
gate node, against 10 fF that the architecture budgets for the DAC's buses and the top
level together (Pudvane slicer architecture, The macro). Each of the array's rows runs gp
and gn side by side in metal2 between vss shields, and 19 fF of each node's 60 fF is
coupling between gp and gn. Alternating the buses' order from row to row brought the two
nodes within 0.3 fF of each other, where they first differed by 2.9 fF. The budget is not
met. The gain at ss, 105 C and 1.62 V fell by 0.04 dB, because each node already holds
about 290 fF, so the buses stay until the tuned load isolates the DAC from the gate nodes.

**Short leg stretched.** The half-length leg of the termination fault came out at full
length, because the kit's res_generic_po generator stretches a resistor under 1.65 um. The
termination script passes the generator its minimum length equal to the length it asks for.

**Time step at the clock edge.** The delay bench on the macro first stopped with "timestep
too small" at a falling clock edge with a 2 ps step. It runs with 5 ps, as the PRBS bench
does.

1 Gb/s latch
------------

The figures of this section come from the record of the old latch on the present benches
(``doc/records/latch_before.txt``) and from single runs of ``signoff sim
signoff/latch.toml`` on the schematic of that time, which were not kept. The notes on the
latch tell each one in full.

**Old latch at 1 GHz.** The latch before the redesign repeated its first decision at 1 GHz at
tt and ss_cold, because the side that had discharged was still 72 mV (tt) and 690 mV
(ss_cold) short of vdd at the next edge. Its clock buffer slowed the precharge edge on
purpose. The buffer now drives both edges, the precharge devices are twice as wide and the
layout is compact.

**Pull-up on setb.** An output stage whose pull-up PMOS was gated by setb read 3.6 mV of ramp
hysteresis at ff_hot on the schematic, because the pull-up's Miller charge depends on the
stored decision. The output stage is now buffered by two inverters a side.

**Small decisions lost at 1 GHz.** With the clock buffer balanced, a decision of a few
millivolts at ss_cold had not reached the output stage before ck fell (3.7 mV of hysteresis
at 1 GHz). The falling edge of ck is slowed a little, which gave 1.3 mV.

**Kick bench that could not see the kick.** A kick bench fed from 5 kohm and 30 fF read 0.1
to 0.2 mV for the old latch, and -10.4 mV at ss_cold once the preamp was in front. The bench
now has the preamp in front.

**Time step at the clock edge, again.** The half-phase bench at 500 MHz stopped with
"timestep too small" at a clock edge whose breakpoint fell next to another. The clock's delay
moved by 5 ps.


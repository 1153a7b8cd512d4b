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
181 uA. We cut the bleeds to 12.5/1, which gave the followers 48 uA and a ratio of 0.73.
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

**Bistable at far codes.** Over 20 samples at tt, a part can turn bistable at trim codes
far from its own best code. At such a code the DAC takes enough of one follower's current
that gm4 on that side falls and its half of the boost loop passes one. The trim bench
counts these codes (trim_bistable_codes) and chooses among the others. This is still open.

Other blocks
------------

**DAC unit spread.** A W=0.5 L=1 unit gave 1.9 to 2.6 uA over the corners. A long unit
tracks the W=4 L=1 diode much better, which is why the unit has L=7.

**Series gate resistance.** A W=10 series NMOS in the termination gave 234 ohm at ff_hot,
where vcm is highest. W=28 gives 78 ohm.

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
compatibility mode, with the same operating point. We now sweep the full span only once
and sweep every later code over five points around its predicted threshold.

**d_cosim bridges.** With different low and high thresholds on the clock's adc_bridge,
Icarus saw two edges on every slow crossing and the search ended after 98 clocks. Both
thresholds now sit at mid supply. The self-test transient also needs a 100 ps step limit,
and the logic needs a timescale, without which its outputs never changed in ngspice.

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

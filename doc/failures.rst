Design failures
===============

Each failure that the first cut met, with its cause and the fix. Figures are from the
schematic at tt unless a corner is named. They come from single bench runs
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

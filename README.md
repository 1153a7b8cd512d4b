# Pudvane

Pudvane is a 500 Mb/s NRZ data slicer for the receive path of a SKY130 optical-link chip. It
decides a 10 mV differential input on the 1.8 V supply that it shares with the clock-recovery
logic. The input is terminated in 100 ohm, amplified by a band-pass preamplifier with an
active-inductor load and a gain-boost pair, and sampled once a bit by a StrongARM latch with
an SR output latch. A 5-bit current DAC at the preamp's gate nodes cancels the offset, and in
test mode the inputs are shorted to their common mode while the self-test logic searches the
trim code. The latch is fast enough for 1 Gb/s, and the whole macro decides PRBS7 at 1 Gb/s
at every corner.

```
 padp ─┬─ 50 ─┬─ 50 ─┬─ padn          test_en
       │     vcm     │                  │
       └── mux (TG) ─┴── inp/inn ── PREAMP ── outp/outn ── STRONGARM ── SR ── dout, doutb
            test: inp = inn = vcm       │ gp/gn              ▲ clk (500 MHz, 125 MHz in test)
                                        └─ TRIMDAC ◄ dac_code[4:0] ◄ self-test logic / trim[4:0]
       BIAS ◄ ibias (20 uA): vcm, tail, boost-tail, gate-network and DAC currents
```

Pudvane is one hard macro of 118.3 by 245.8 um. Each of its five blocks is drawn in Magic
Tcl from the kit's device generators, and `layout/pudvane_slicer.tcl` places them and wires
them by hand, with the pads on the left edge, the trim code and test_en on the top and the
clock and decisions on the right. Every row of the specification runs on the five blocks'
extracted netlists, and the PRBS row also on the whole macro extracted flat. The self-test
logic runs beside them in ngspice through d_cosim, around a real-number model of the slicer
in Icarus, and through the kit's stock OpenROAD flow. The Pudvane datasheet in `doc`
is written for an integrator, and the notes on the macro there give its floorplan, pins and
placement.

## The macro

![The macro with its pins](doc/plots/layout_slicer.png)

The macro is 118.3 by 245.8 um, drawn on metal1 to metal4. It is placed with its left edge
toward the pads. Tie its two metal4 supply spines, vss along the left edge and vdd along the
right, to the chip's grid on metal5, and route nothing across it below metal5, which its LEF
marks as obstructed. Every pin of the LEF has its direction and use (vdd and vss INOUT POWER
and GROUND, padp, padn and ibias INPUT ANALOG, clk INPUT CLOCK, test_en and dac_code INPUT
SIGNAL, dout and doutb OUTPUT SIGNAL), as OpenROAD reads them in the record of `make
lef-pins`.

| Pin | Edge | Layer | Centre (x, y), um from the lower left corner |
|---|---|---|---|
| padp, padn | left | metal3 | (0.3, 84.3), (0.3, 72.5) |
| ibias | left | metal3 | (0.3, 5.8) |
| dac_code4 to dac_code0 | top | metal3 | (70.2, 245.5) to (94.2, 245.5), 6 um apart |
| test_en | top | metal3 | (100.2, 245.5) |
| doutb, clk, dout | right | metal3 | (118.0, 114.4), (118.0, 115.9), (118.0, 117.4) |
| vss, vdd | left, right | metal4 | spines at x 0.6 to 1.8 and 116.5 to 117.7, full height |

| View | Where |
|---|---|
| schematic SPICE | `circuits/pudvane_slicer.spice` and one file a block |
| GDS, .mag and LEF | `build/layout`, written by `make layout` |
| extracted SPICE (capacitance) | `signoff extract signoff/slicer.toml pudvane_slicer` writes `build/extracted/pudvane_slicer.spice` |
| real-number model | `rtl/pudvane_slicer_model.sv` |
| self-test logic | `rtl/pudvane_selftest.sv`, placed and routed apart by `flow/run.sh` |

## Results

The figures below were made by `.ci/run` on a clean clone at commit 3ff8f77, which calls
`make tests` and so runs `signoff run` on every configuration in `signoff/` at the
specification's corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 105
C), with 20 mismatch samples at tt (8 for the self-test). All seven runs end in SIGNOFF PASS
(the tests took 22 min 7 s on 8 cores), with zero DRC errors in Magic and KLayout and an
LVS match for the five blocks and the macro, and the macro's LEF passes. Every planted fault
is caught: the broken input-pair finger by LVS, the boost pair wired as diodes by the
preamp's gain (10.6 dB at ff_hot), the short vcm replica resistor by the load ratio (up to
1139) and by the bias block's tail margin (-73.0 mV at ff_hot), the DAC weight by the DAC
step rows (1.10 LSB at ss_cold), the half-length termination leg by the legs' balance (33.2
% at every corner) and by the termination's resistance window (69.9 ohm at ff_hot, outside
at tt too), and the majority off by one by the logic testbench (1 failure).

The Source column says what was simulated. "Extracted" is the five drawn blocks from their
extracted netlists (with capacitance) under the top level's schematic, beside the kit's
logic cells. The sign-off command's report calls such a figure "met on the schematic",
because the logic cells of the deck are schematics. "Macro" is the whole macro extracted
flat, its top-level wiring included. "Model" is the real-number model with its parameters
from the same corner's transistor runs, and "logic" is the self-test logic in Icarus or
through the OpenROAD flow. A figure from a block's own configuration ("extracted DAC", for
example) has that block extracted and the other four from their schematics, in the same
bench as the slicer's row. Rows of the project's own are marked (own).

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| Preamp gain, least from 1 MHz to 250 MHz, preamp alone | at least 16 dB | 17.91 dB | ff_hot | extracted preamp | preamp_ac (preamp run) |
| Preamp gain, least from 1 MHz to 250 MHz, in the slicer | at least 16 dB | 17.80 dB | ff_hot | extracted | preamp_ac |
| Preamp gain at ff, 105 C, 1.62 V (own) | at least 16 dB | 17.32 dB | crossing | extracted | preamp_ac |
| Preamp gain at ss, 105 C, 1.62 V (own) | at least 16 dB | 16.33 dB | crossing | extracted | preamp_ac |
| Preamp peaking | at most 3 dB | 0.17 dB | ff_hot | extracted | preamp_ac |
| Preamp hysteresis, +/-25 mV sweep | at most 0.5 mV | 0.013 mV | ss_cold | extracted | preamp_sweep |
| Ring-down after a code step | at most 0.5 | 0 | every corner and sample | extracted | preamp_kick |
| Load loop ratio | at most 0.85 | 0.763 | ss_cold | extracted | preamp_ratio |
| Load loop ratio, mismatch | at most 0.85 | 0.733 | tt, sample 13 | extracted | preamp_ratio |
| Gate-node ratio gm7/gm5 | at most 0.85 | 0.655 | ss_cold | extracted | preamp_ratio |
| Gate-node ratio, mismatch | at most 0.85 | 0.660 | tt, sample 12 | extracted | preamp_ratio |
| Boost-loop gain, worst of 32 codes (own) | at most 0.85 | 0.590 | ss_cold | extracted | loop_gain |
| Boost-loop gain, worst of 32 codes, mismatch (own) | at most 0.85 | 0.560 | tt, sample 7 | extracted | loop_gain |
| Codes that leave the preamp bistable, mismatch (own) | 0 | 0 | every sample | extracted | trim |
| Trim DAC step error against the mean step, DAC alone (own) | at most 0.5 LSB | 0.036 LSB | ss_cold | extracted DAC | dac_steps (trimdac run) |
| Trim DAC step error, in the slicer (own) | at most 0.5 LSB | 0.036 LSB | ss_cold | extracted | dac_steps |
| Trim DAC step error, mismatch (own) | at most 0.5 LSB | 0.281 LSB | tt, sample 20 | extracted | dac_steps |
| Termination differential resistance at 1 MHz (own) | 80 to 127 ohm | 93.1 to 109.6 ohm | ff_hot, ss_cold | extracted termination | rxterm_z (rxterm run) |
| Termination legs' balance (own) | at most 3 % | 1.4e-5 % | ss_cold | extracted | rxterm_z |
| Preamp tail over its Vdsat at the replica's vcm (own) | at least 40 mV | 87.5 mV | ff_hot | extracted bias | bias_tail (bias run) |
| PRBS7 errors, 10 mV at the pads | 0 | 0 | tt, ss_cold, ff_hot | extracted | prbs |
| PRBS7 errors, 10 mV at the pads, whole macro | 0 | 0 | tt, ss_cold, ff_hot | macro | prbs (slicer run) |
| PRBS7 errors at 1 Gb/s, 10 mV at the pads, whole macro (own) | 0 | 0 | tt, ss_cold, ff_hot | macro | prbs_1g (slicer run) |
| Power at 1 Gb/s, whole macro (printed) | none | 2.11 mW | ff_hot (1.78 mW at tt) | macro | prbs_1g (slicer run) |
| Clock to SR output, 10 mV overdrive, latch alone | at most 1 ns | 0.549 ns | ss_cold | extracted latch | latch_tcq (latch run) |
| Clock to SR output, 10 mV overdrive, in the slicer | at most 1 ns | 0.544 ns | ss_cold | extracted | latch_tcq |
| Clock to SR output, 10 mV overdrive, margin for 1 Gb/s (own) | at most 0.7 ns | 0.544 ns | ss_cold | extracted | latch_tcq |
| Offset after trim, mismatch | at most 2 mV | 0.81 mV | tt, sample 20 | extracted | trim |
| Offset before trim, mismatch (reported) | none | 0.005 to 6.12 mV | tt, 20 samples | extracted | trim |
| Supply rejection at 100 MHz | at least 30 dB | 48.9 dB | ff_hot | extracted | psrr |
| Supply rejection, mismatch | at least 30 dB | 40.3 dB | tt, sample 1 | extracted | psrr |
| Self-test code against the best code | within 1 LSB | 1 LSB | tt, sample 4 | extracted | selftest |
| Power at 500 Mb/s | at most 3 mW | 1.48 mW | tt | extracted | prbs |
| Start-up with the pads open | at most 500 ns | 88.5 ns | ss_cold | extracted | startup |
| Model gain at 100 MHz against the preamp's | within 1 dB | 0.013 dB | ss_cold | model, extracted | model |
| Model errors at 5 mV with its noise (stretch) | 0 | 0 | tt, ss_cold, ff_hot | model | model |
| Model errors at 750 Mb/s (stretch) | 0 | 0 | tt | model | model |
| Failed checks of the logic testbench | 0 | 0 | | logic, model | logic_tb |
| Unknown outputs after reset | 0 | 0 | | logic | logic_tb |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 1.22 ns | slow | logic, routed | logic_flow |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.114 ns | fast | logic, routed | logic_flow |
| Violations after detailed routing | 0 | 0 | | logic, routed | logic_flow |

The whole macro, extracted flat, was also run by `make macro-table` at the three corners and
at ss, 105 C, 1.62 V (ss_hot), at commit 2b1b0b5, whose layout is the one above. Its record
holds the figures below. The gain and ring-down run with the inputs at vcm at the code
named, and the delay is from the clk pin to dout with 10 mV across the latch's inputs.

| Figure, whole macro | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Least gain to 250 MHz, code 16 | 18.21 dB | 18.60 dB | 17.73 dB | 16.27 dB |
| Least gain to 250 MHz, codes 0 and 31 | 14.74, 14.69 dB | 14.73, 14.62 dB | 14.63, 14.59 dB | 13.16, 13.04 dB |
| Peaking, codes 0, 16, 31 | 0.11, 0.15, 0.11 dB | 0.06, 0.09, 0.06 dB | 0.12, 0.16, 0.12 dB | 0.09, 0.11, 0.10 dB |
| Ring-down after a step from codes 0 and 31 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Clock pin to dout, 10 mV at the latch | 0.36 ns | 0.53 ns | 0.28 ns | 0.53 ns |
| Supply rejection at 100 MHz | 49.5 dB | 52.9 dB | 48.9 dB | 49.9 dB |

At mid code the macro keeps 16 dB everywhere, with 0.27 dB to spare at ss_hot. The compact
latch put less top-level wiring on the preamp's outputs, which gave back 0.13 dB there. At
codes 0 and 31 the gain falls 4 to 7 dB below the mid-code gain. With the inputs at vcm on a
part without offset, the end codes pull the outputs 120 to 220 mV apart and compress the
stage, so this is not the gain of a trimmed part, whose outputs are balanced at its own code
(notes on the macro).`make wiring` (commit e2a88a4) puts 3.8 fF of top-level wiring on inp and inn,
1.7 and 1.9 fF on gp and gn, 1.7 and 2.2 fF on outp and outn, and 1.6 fF on clk, inside the
architecture's budget, but the DAC's own buses bring gp and gn to 61.7 and 62.2 fF against
the 10 fF budget for buses and top level together.

The model's input-referred noise, an estimate from `.noise` of the preamp over 1 MHz to
1 GHz because ngspice has no periodic noise analysis, is 99 to 173 uV rms (ss_cold and
ff_hot). The flow times the logic with the kit's nearest Liberty corners, ss at 100 C and
1.60 V and ff at -40 C and 1.95 V, because the kit has none at 1.62 V, 1.98 V or 105 C.

Over 20 samples at ss_cold and at ff_hot (`make mismatch-corners`, all five blocks
extracted, on a clean clone at e650bf9, with the latch before its redesign), 3 sigma of the
untrimmed offset is 6.2 and 7.1 mV against a
least span of +/-11.9 and +/-26.4 mV, the offset after trim is at most 0.41 and 0.87 mV, and
the supply rejection is at least 31.5 and 41.4 dB. At ss_cold that leaves 1.5 dB over the
specification's 30 dB in the worst sample, where the record made before the termination,
bias and DAC were drawn read 33.8 dB; the specification's mismatch row runs at tt, where the
least is 40.3 dB.

The preamp's gain on the schematic and the extracted layout at every corner and crossing is
in the notes on the preamplifier (`make gain-table`), and the rows at the transistor and
passive crossings in the record of `make crossings`. Both were made before the termination,
bias and DAC were drawn. Open points that no row judges stand in the notes: the preamp's
wiring and the DAC's buses are above the architecture's budget, the trim span at ss_cold is
+/-11.9 to 13.6 mV over the samples where +/-16 mV was the aim, the supply rejection under
mismatch at ss_cold keeps 1.5 dB of margin, the latch's own offset has a sigma of about
10 mV (record of `make latch-ramp`), and the termination's mismatch moves vcm. The macro has
no supply decoupling of its own, and every bench feeds vdd as an ideal source at its pins.

## 1 Gb/s

The latch was redesigned so that the slicer runs at 1 Gb/s with margin. Its clock buffer
drives both edges, its precharge devices are twice as wide, its SR output stage is buffered
from the StrongARM by two inverters a side, and it is drawn in five mirrored rows of 322 um2
where it took 993 um2 in one row. The notes on the latch give the design, and the record of
`make tcq-ss-cold` (commit 4de5444, latch extracted) gives its figures at 1 GHz: at ss_cold
a decision at 30 mV reaches vdd/2 on setb or resetb 0.239 ns after the clk pin, and the
precharge brings setb, resetb, fp and fn within 50 mV of vdd 0.391 ns after the falling
edge, both inside their 0.4 ns aims. The kick that each decision leaves at the latch inputs,
with the real preamp in front, is -5.0, -5.9 and -4.6 mV at tt, ss_cold and ff_hot at 1 GHz,
where the old latch left -6.8, -10.4 and -5.5 mV at 500 MHz.

| Figure, whole macro extracted, PRBS7 at 10 mV | tt | ss_cold | ff_hot |
|---|---|---|---|
| Errors at 1 Gb/s (own row, of 127 bits) | 0 | 0 | 0 |
| Power at 1 Gb/s | 1.78 mW | 1.49 mW | 2.11 mW |
| Least overdrive at the latch inputs, 1 Gb/s | 46.1 mV | 62.0 mV | 33.1 mV |
| Errors at 750 Mb/s | 0 | 0 | 0 |
| Power at 750 Mb/s | 1.63 mW | 1.37 mW | 1.92 mW |

The 1 Gb/s figures come from the sign-off run of `signoff/slicer.toml` in CI, and the 750
Mb/s ones from the record of `make prbs-rates` (commit e2a88a4). At 1 Gb/s the clock rises 0.83 ns into each
bit at the source, so that the latch's own clock rises at the centre of the eye at its
inputs, and dout is read at the next clock edge, where a flip-flop on the same clock takes
it. The specification's stretch row at 750 Mb/s stays on the model.

## Running it

The sign-off command `signoff` is a tool that this project needs, beside ngspice 45, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its stock flow under `FLOW_HOME`, jq and
the SKY130 PDK under `PDK_ROOT`. It judges every row of the specification, and for the five
drawn blocks and the macro also DRC, LVS and extraction, and the macro's LEF. Only a run whose last line reads SIGNOFF PASS
is signed off. While rows are open, a run ends in SIGNOFF OPEN, and every open row stands in
`signoff/pending`.

The main job, the slicer deciding PRBS7 at typical:

    make main

The tests, unit tests of the measurement code and then `signoff run` on each configuration
in `signoff/`:

    make tests

Both make a Python environment in `build/venv` from `requirements.txt` first, and draw the
five blocks and the macro into `build/layout` with Magic (`make layout`), which also writes
the macro's GDS and LEF there. The logic's testbench and
reset test also run alone with `make -C rtl tb`, and its flow with `flow/run.sh`. The longer
runs (`make gain-table`, `make op-table`, `make wiring`, `make macro-table`, `make
prbs-rates`, `make lef-pins`, `make tcq-ss-cold`, `make latch-ramp`, `make offset-table`,
`make crossings`, `make mismatch-corners`, `make block-tables`, and for the datasheet `make
datasheet-runs`, `make wakeup` and `make special-cases`) keep their output, passing or not,
in `doc/records`. `make plots` draws the
datasheet's curves into `doc/plots` from the run folders of those targets.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one leaf block a file, and `pudvane_slicer.spice`, the top level |
| bench | plain ngspice decks of the benches |
| pudvane | measurement code and the command benches, the model bench and the macro's delay bench among them (Python, numpy) |
| rtl | the self-test logic, its testbench and reset test, and the real-number model with its bench (SystemVerilog) |
| layout | Magic Tcl scripts of the five blocks and the macro, and the drawing primitives that they share |
| flow | the stock OpenROAD flow's configuration and constraints for the self-test logic, and its script |
| scripts | the trim DAC's netlist generator, the layout picture, the datasheet's plots, the wiring sums and the recorded-run helpers |
| signoff | the configurations, the locked limits and the pending list |
| crossings, records | configurations for recorded runs that CI does not make |
| tests | pytest tests, their cases and the planted faults |
| doc | the datasheet and its plots, design notes, the model's notes, the design review, the design failures and the recorded runs |

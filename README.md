# Pudvane

Pudvane is a 500 Mb/s NRZ data slicer for the receive path of a SKY130 optical-link chip. It
decides a 10 mV differential input on the 1.8 V supply that it shares with the clock-recovery
logic. The input is terminated in 100 ohm, amplified by a band-pass preamplifier with an
active-inductor load and a gain-boost pair, and sampled once a bit by a StrongARM latch with
an SR output latch. A 5-bit current DAC at the preamp's gate nodes cancels the offset, and in
test mode the inputs are shorted to their common mode while the self-test logic searches the
trim code.

```
 padp ─┬─ 50 ─┬─ 50 ─┬─ padn          test_en
       │     vcm     │                  │
       └── mux (TG) ─┴── inp/inn ── PREAMP ── outp/outn ── STRONGARM ── SR ── dout, doutb
            test: inp = inn = vcm       │ gp/gn              ▲ clk (500 MHz, 125 MHz in test)
                                        └─ TRIMDAC ◄ dac_code[4:0] ◄ self-test logic / trim[4:0]
       BIAS ◄ ibias (20 uA): vcm, tail, boost-tail, gate-network and DAC currents
```

The preamp and the latch are drawn in Magic Tcl from the kit's device generators, and every
row of the slicer runs on their extracted netlists. The termination, bias and trim DAC stay
schematics. The self-test logic runs beside them in ngspice through d_cosim, around a
real-number model of the slicer in Icarus, and through the kit's stock OpenROAD flow. The
datasheet for an integrator is `doc/datasheet.rst`.

## Results

The figures below were made by `.ci/run` on a clean clone at commit d0807a5, which calls
`make tests` and so runs `signoff run` on `signoff/latch.toml`, `signoff/preamp.toml` and
`signoff/pudvane.toml` at the specification's corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C) and ff_hot (1.98 V, 105 C), with 20 mismatch samples at tt (8 for the self-test).
All three runs end in SIGNOFF PASS, with zero DRC errors in Magic and KLayout and an LVS
match for both drawn blocks, and every planted fault is caught: the broken input-pair finger
by LVS, the boost pair wired as diodes by the preamp's gain (10.6 dB), the short vcm replica
resistor by the load ratio, the DAC weight by the DAC step row (1.10 LSB), and the majority
off by one by the logic testbench (1 failure).

The Source column says what was simulated. "Extracted" is the drawn preamp and latch from
their extracted netlists (with capacitance), beside the termination, bias and trim DAC,
which stay schematics, and the kit's logic cells. The sign-off command's report calls such a
figure "met on the schematic", because some cells of the deck are schematics. "Model" is the
real-number model with its parameters from the same corner's transistor runs, and "logic" is
the self-test logic in Icarus or through the OpenROAD flow.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| Preamp gain, least from 1 MHz to 250 MHz, preamp alone | at least 16 dB | 17.90 dB | ff_hot | extracted preamp | preamp_ac (preamp run) |
| Preamp gain, least from 1 MHz to 250 MHz, in the slicer | at least 16 dB | 17.78 dB | ff_hot | extracted | preamp_ac |
| Preamp gain at ff, 105 C, 1.62 V | at least 16 dB | 17.29 dB | crossing | extracted | preamp_ac |
| Preamp gain at ss, 105 C, 1.62 V | at least 16 dB | 16.32 dB | crossing | extracted | preamp_ac |
| Preamp peaking | at most 3 dB | 0.19 dB | ff_hot | extracted | preamp_ac |
| Preamp hysteresis, +/-25 mV sweep | at most 0.5 mV | 0.013 mV | ss_cold | extracted | preamp_sweep |
| Ring-down after a code step | at most 0.5 | 0 | every corner and sample | extracted | preamp_kick |
| Load loop ratio | at most 0.85 | 0.767 | ss_cold | extracted | preamp_ratio |
| Load loop ratio, mismatch | at most 0.85 | 0.771 | tt, sample 17 | extracted | preamp_ratio |
| Gate-node ratio gm7/gm5 | at most 0.85 | 0.655 | ss_cold | extracted | preamp_ratio |
| Gate-node ratio, mismatch | at most 0.85 | 0.663 | tt, sample 1 | extracted | preamp_ratio |
| Boost-loop gain, worst of 32 codes | at most 0.85 | 0.596 | ss_cold | extracted | loop_gain |
| Boost-loop gain, worst of 32 codes, mismatch | at most 0.85 | 0.594 | tt, sample 17 | extracted | loop_gain |
| Codes that leave the preamp bistable, mismatch | 0 | 0 | every sample | extracted | trim |
| Trim DAC step error against the mean step | at most 0.5 LSB | 0.036 LSB | ss_cold | extracted | dac_steps |
| PRBS7 errors, 10 mV at the pads | 0 | 0 | tt, ss_cold, ff_hot | extracted | prbs |
| Clock to SR output, 10 mV overdrive, latch alone | at most 1 ns | 0.888 ns | ss_cold | extracted latch | latch_tcq (latch run) |
| Clock to SR output, 10 mV overdrive, in the slicer | at most 1 ns | 0.882 ns | ss_cold | extracted | latch_tcq |
| Offset after trim, mismatch | at most 2 mV | 0.73 mV | tt, sample 13 | extracted | trim |
| Offset before trim, mismatch (reported) | none | 0.14 to 4.05 mV | tt, 20 samples | extracted | trim |
| Supply rejection at 100 MHz | at least 30 dB | 46.9 dB | ff_hot | extracted | psrr |
| Supply rejection, mismatch | at least 30 dB | 39.6 dB | tt, sample 2 | extracted | psrr |
| Self-test code against the best code | within 1 LSB | 0 LSB | every sample | extracted | selftest |
| Power at 500 Mb/s | at most 3 mW | 1.49 mW | tt | extracted | prbs |
| Start-up with the pads open | at most 500 ns | 87.5 ns | ss_cold | extracted | startup |
| Model gain at 100 MHz against the preamp's | within 1 dB | 0.019 dB | ss_cold | model, extracted | model |
| Model errors at 5 mV with its noise (stretch) | 0 | 0 | tt, ss_cold, ff_hot | model | model |
| Model errors at 750 Mb/s (stretch) | 0 | 0 | tt | model | model |
| Failed checks of the logic testbench | 0 | 0 | | logic, model | logic_tb |
| Unknown outputs after reset | 0 | 0 | | logic | logic_tb |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 1.22 ns | slow | logic, routed | logic_flow |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.114 ns | fast | logic, routed | logic_flow |
| Violations after detailed routing | 0 | 0 | | logic, routed | logic_flow |

The model's input-referred noise, an estimate from `.noise` of the preamp over 1 MHz to
1 GHz because ngspice has no periodic noise analysis, is 101 to 187 uV rms (ss_cold and
ff_hot). The flow times the logic with the kit's nearest Liberty corners, ss at 100 C and
1.60 V and ff at -40 C and 1.95 V, because the kit has none at 1.62 V, 1.98 V or 105 C.

Over 20 samples at ss_cold and at ff_hot (`make mismatch-corners`, extracted), 3 sigma of the
untrimmed offset is 5.7 and 6.3 mV against a least span of +/-11.7 and +/-25.4 mV, the offset
after trim is at most 0.46 and 1.08 mV, and supply rejection is at least 33.8 and 41.0 dB.
The preamp's gain on the schematic and the extracted layout at every corner and crossing is
in the notes on the preamplifier (`make gain-table`), and the rows at the transistor and
passive crossings in the record of `make crossings`. Open points that no row judges stand
in the notes: the preamp's wiring is above the architecture's budget, the trim span at
ss_cold is +/-13 mV where +/-16 mV was the aim, the latch's own offset exceeds 10 mV in 5 of
20 samples, the termination's mismatch moves vcm, and the DAC's step error is judged
without mismatch.

## Running it

The sign-off command `signoff` is a tool that this project needs, beside ngspice 45, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its stock flow under `FLOW_HOME`, jq and
the SKY130 PDK under `PDK_ROOT`. It judges every row of the specification, and for the drawn
preamp and latch also DRC, LVS and extraction. Only a run whose last line reads SIGNOFF PASS
is signed off. While rows are open, a run ends in SIGNOFF OPEN, and every open row stands in
`signoff/pending`.

The main job, the slicer deciding PRBS7 at typical:

    make main

The tests, unit tests of the measurement code and then `signoff run` on each configuration
in `signoff/`:

    make tests

Both make a Python environment in `build/venv` from `requirements.txt` first, and draw the
preamp and the latch into `build/layout` with Magic (`make layout`). The logic's testbench and
reset test also run alone with `make -C rtl tb`, and its flow with `flow/run.sh`. The longer
runs (`make gain-table`, `make op-table`, `make wiring`, `make tcq-ss-cold`, `make
latch-ramp`, `make offset-table`, `make crossings`, `make mismatch-corners`, `make
block-tables`, and for the datasheet `make datasheet-runs`, `make wakeup` and `make
special-cases`) keep their output, passing or not, in `doc/records`. `make plots` draws the
datasheet's curves into `doc/plots` from the run folders of those targets.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one leaf block a file, and `pudvane_slicer.spice`, the top level |
| bench | plain ngspice decks of the benches |
| pudvane | measurement code and the command benches, the model bench among them (Python, numpy) |
| rtl | the self-test logic, its testbench and reset test, and the real-number model with its bench (SystemVerilog) |
| layout | Magic Tcl scripts of the drawn preamp and latch |
| flow | the stock OpenROAD flow's configuration and constraints for the self-test logic, and its script |
| scripts | the trim DAC's netlist generator, the layout picture, the datasheet's plots, the wiring sums and the recorded-run helpers |
| signoff | the configurations, the locked limits and the pending list |
| crossings, records | configurations for recorded runs that CI does not make |
| tests | pytest tests, their cases and the planted faults |
| doc | the datasheet and its plots, design notes, the model's notes, the design review, the design failures and the recorded runs |

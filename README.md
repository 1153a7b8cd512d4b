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
schematics. The self-test logic runs beside them in ngspice through d_cosim. The real-number
model, the logic testbench and the logic's flow are still to come (see signoff/pending).

## Results

The figures below were made by `make tests` at commit ef9fb97, which runs `signoff run` on
`signoff/latch.toml`, `signoff/preamp.toml` and `signoff/pudvane.toml`, at the
specification's corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V,
105 C), with 20 mismatch samples at tt (8 for the self-test). The latch and preamp runs end
in SIGNOFF PASS, with zero DRC errors in Magic and KLayout and an LVS match for both drawn
blocks. The slicer's run ends in SIGNOFF OPEN: its only failing rows are those of the model
and the logic, which are not built yet and stand in the pending list. No figure comes from
the model.

The Source column says what was simulated. "Extracted" is the drawn preamp and latch from
their extracted netlists (with capacitance), beside the termination, bias and trim DAC,
which stay schematics, and the kit's logic cells. The sign-off command's report calls such a
figure "met on the schematic", because some cells of the deck are schematics.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| Preamp gain, least from 1 MHz to 250 MHz, preamp alone | at least 16 dB | 18.17 dB | ff_hot | extracted preamp | preamp_ac (preamp run) |
| Preamp gain, least from 1 MHz to 250 MHz, in the slicer | at least 16 dB | 18.05 dB | ff_hot | extracted | preamp_ac |
| Preamp gain at ff, 105 C, 1.62 V | at least 16 dB | 17.55 dB | crossing | extracted | preamp_ac |
| Preamp gain at ss, 105 C, 1.62 V | at least 16 dB | 16.59 dB | crossing | extracted | preamp_ac |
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
| PRBS7 errors, 10 mV at the pads | 0 | 0 | tt, ss_cold, ff_hot | extracted | prbs |
| Clock to SR output, 10 mV overdrive, latch alone | at most 1 ns | 0.888 ns | ss_cold | extracted latch | latch_tcq (latch run) |
| Clock to SR output, 10 mV overdrive, in the slicer | at most 1 ns | 0.882 ns | ss_cold | extracted | latch_tcq |
| Offset after trim, mismatch | at most 2 mV | 0.73 mV | tt, sample 13 | extracted | trim |
| Offset before trim, mismatch (reported) | none | 0.15 to 4.05 mV | tt, 20 samples | extracted | trim |
| Supply rejection at 100 MHz | at least 30 dB | 46.9 dB | ff_hot | extracted | psrr |
| Supply rejection, mismatch | at least 30 dB | 39.6 dB | tt, sample 2 | extracted | psrr |
| Self-test code against the best code | within 1 LSB | 0 LSB | every sample | extracted | selftest |
| Power at 500 Mb/s | at most 3 mW | 1.49 mW | tt | extracted | prbs |
| Start-up with the pads open | at most 500 ns | 87.5 ns | ss_cold | extracted | startup |
| Model and logic rows (open) | | not built | | | |

Over 20 samples at ss_cold and at ff_hot (`make mismatch-corners`, extracted), 3 sigma of the
untrimmed offset is 5.7 and 6.3 mV against a least span of +/-11.7 and +/-25.4 mV, the offset
after trim is at most 0.46 and 1.08 mV, and supply rejection is at least 33.8 and 41.0 dB.
The preamp's gain on the schematic and the extracted layout at every corner and crossing is
in the notes on the preamplifier (`make gain-table`), and the rows at the transistor and
passive crossings in the record of `make crossings`. Open points that no row judges yet
stand in the notes: the preamp's wiring is above the architecture's budget, the trim span at
ss_cold is +/-13 mV where +/-16 mV was the aim, the latch's own offset exceeds 10 mV in 5 of
20 samples, and the termination's mismatch moves vcm.

## Running it

The sign-off command `signoff` is a tool that this project needs, beside ngspice 45, Icarus
Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. It judges every row of the specification, and
for the drawn preamp and latch also DRC, LVS and extraction; only a run whose last line reads
SIGNOFF PASS is signed off. While rows are open, a run ends
in SIGNOFF OPEN, and every open row stands in `signoff/pending`.

The main job, the slicer deciding PRBS7 at typical:

    make main

The tests, unit tests of the measurement code and then `signoff run` on each configuration
in `signoff/`:

    make tests

Both make a Python environment in `build/venv` from `requirements.txt` first, and draw the
preamp and the latch into `build/layout` with Magic (`make layout`). The longer runs
(`make gain-table`, `make op-table`, `make wiring`, `make tcq-ss-cold`, `make latch-ramp`,
`make offset-table`, `make crossings`, `make mismatch-corners`, `make block-tables`) keep
their output, passing or not, in `doc/records`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one leaf block a file, and `pudvane_slicer.spice`, the top level |
| bench | plain ngspice decks of the benches |
| pudvane | measurement code and the command benches (Python, numpy) |
| rtl | the self-test logic in SystemVerilog |
| layout | Magic Tcl scripts of the drawn preamp and latch |
| scripts | the trim DAC's netlist generator, the layout picture, the wiring sums and the recorded-run helpers |
| signoff | the configurations, the locked limits and the pending list |
| crossings, records | configurations for recorded runs that CI does not make |
| tests | pytest tests, their cases and the planted faults |
| doc | design notes, the design review, the design failures and the recorded runs |

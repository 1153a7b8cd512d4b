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

Every figure below comes from the schematic (no layout is extracted yet, and no figure comes
from the model). They were made by `.ci/run`, and so by `signoff run signoff/pudvane.toml`,
in a clean clone of commit f8aec30, at the specification's corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 105 C), with 20 mismatch samples at tt (8 for the
self-test). The run ends in SIGNOFF OPEN, and the two rows marked open below stand in the
pending list with the parts that are not built yet.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Preamp gain, least from 1 MHz to 250 MHz | at least 16 dB | 16.36 dB | ff_hot | preamp_ac |
| Preamp gain at ff, 105 C, 1.62 V | at least 16 dB | 16.02 dB | crossing | preamp_ac |
| Preamp gain at ss, 105 C, 1.62 V (open) | at least 16 dB | 15.09 dB | crossing | preamp_ac |
| Preamp peaking | at most 3 dB | 0.22 dB | tt | preamp_ac |
| Preamp hysteresis | at most 0.5 mV | 0.0012 mV | ss_cold | preamp_sweep |
| Ring-down after a code step | at most 0.5 | 0.031 | tt, sample 10 | preamp_kick |
| Load loop ratio gm2L/gm4 | at most 0.85 | 0.74 | ss_cold | preamp_ratio |
| Load loop ratio, mismatch | at most 0.85 | 0.71 | tt, sample 17 | preamp_ratio |
| Gate-node ratio gm7/gm5 | at most 0.85 | 0.66 | every corner | preamp_ratio |
| PRBS7 errors, 10 mV at the pads | 0 | 0 | every corner | prbs |
| Clock to SR output, 10 mV overdrive | at most 1 ns | 0.65 ns | ss_cold | latch_tcq |
| Offset after trim, mismatch | at most 2 mV | 0.51 mV | tt, sample 16 | trim |
| Offset before trim, mismatch (reported) | none | 7.1 mV | tt, 20 samples | trim |
| Codes that leave the preamp bistable (open) | 0 | 7 | tt, sample 19 | trim |
| Supply rejection at 100 MHz | at least 30 dB | 41.5 dB | ss_cold | psrr |
| Supply rejection, mismatch | at least 30 dB | 38.6 dB | tt, sample 15 | psrr |
| Self-test code against the best code | within 1 LSB | 1 LSB | tt, sample 2 | selftest |
| Power at 500 Mb/s | at most 3 mW | 1.10 mW | tt | prbs |
| Start-up with the pads open | at most 500 ns | 98.5 ns | ss_cold | startup |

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

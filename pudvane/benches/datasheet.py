"""Curves and special cases for the datasheet that need the trim search or a code choice."""

import argparse
import sys

import numpy as np

from pudvane import prbs as patterns
from pudvane import search, spice
from pudvane.benches import frontend, prbs, psrr, selftest, trim

PSRR_START = 1e6
PSRR_STOP = 1e9
PSRR_POINTS = 20

TRIM_CODE = 21
TEST_FALL = 302e-9
TEST_STOP = 400e-9


def threshold(corner):
    """Preamp threshold at every code, referred to the source vx, and the chain's at the codes that the trim search bisected."""
    with spice.Session(trim.deck(corner), corner.folder, "threshold") as session:
        found = trim.search_chain(corner, session)
    table = np.column_stack([np.arange(len(found.thresholds)), 1e3 * found.thresholds])
    np.savetxt(corner.folder / "thresholds.txt", table, fmt="%.6g", header="code threshold_at_source_mv")
    chain = np.array([[code, 1e3 * value] for code, value in sorted(found.chain.items())])
    np.savetxt(corner.folder / "chain.txt", chain, fmt="%.6g", header="code chain_threshold_mv")
    step, span = search.step_and_span(found.thresholds)
    print(f"best_code = {found.best}")
    print(f"bistable_codes = {len(found.bistable)}")
    print(f"latch_share_mv = {1e3 * found.latch_share:.6g}")
    print(f"step_mv = {1e3 * step:.6g}")
    print(f"span_mv = {1e3 * span:.6g}")


def ac_sweep(session, folder, name, expression):
    """Magnitude of an expression over the PSRR band, as (frequency, value) columns."""
    session.ask(f"ac dec {PSRR_POINTS} {PSRR_START:g} {PSRR_STOP:g}\nlet {name} = {expression}\nwrdata {name}.txt {name}")
    table = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{name}.txt has {table.shape[1]} columns and {len(table)} rows")
    return table


def supply_rejection(corner):
    """Input-referred supply rejection over frequency, at the code that the psrr row uses."""
    with spice.Session(psrr.deck(corner), corner.folder, "psrr") as session:
        offsets = frontend.output_offsets(session, corner.vdd)
        code = search.best_code(-offsets, 0.0)
        frontend.set_code(session, code, corner.vdd)
        session.ask("alter @vsp[acmag] = 0.5\nalter @vsn[acmag] = 0.5\nalter @vsn[acphase] = 180")
        signal = ac_sweep(session, corner.folder, "signal", "mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))")
        session.ask("alter @vsp[acmag] = 0\nalter @vsn[acmag] = 0\nalter @vdd[acmag] = 1")
        supply = ac_sweep(session, corner.folder, "supply", "mag(v(outp) - v(outn)) / mag(v(vdd))")
    if signal.shape != supply.shape or not np.allclose(signal[:, 0], supply[:, 0]):
        raise spice.SimulationError("the two sweeps have different frequencies")
    if not (np.all(signal[:, 1] > 0) and np.all(supply[:, 1] > 0)):
        raise spice.SimulationError("a gain of zero gives no finite rejection")
    rejection = 20 * np.log10(signal[:, 1] / supply[:, 1])
    np.savetxt(corner.folder / "psrr.txt", np.column_stack([signal[:, 0], rejection]), fmt="%.6g",
               header="frequency_hz psrr_db")
    frequency = np.log10(signal[:, 0])
    print(f"code = {code}")
    print(f"psrr_1m_db = {rejection[0]:.6g}")
    print(f"psrr_100m_db = {np.interp(8.0, frequency, rejection):.6g}")
    print(f"psrr_1g_db = {rejection[-1]:.6g}")
    print(f"psrr_min_db = {rejection.min():.6g}")


def eye(corner):
    """Preamp output through the PRBS bench's run, for the eye at the latch input."""
    bits = patterns.prbs7(prbs.BITS)
    text, stop = prbs.deck(corner, bits)
    with spice.Session(text, corner.folder, "eye") as session:
        offsets = frontend.output_offsets(session, corner.vdd, "xdut.")
        code = search.best_code(-offsets, 0.0)
        frontend.set_code(session, code, corner.vdd)
        session.ask(f"save xdut.outp xdut.outn\ntran 5p {stop:.6g}\nlet output = v(xdut.outp) - v(xdut.outn)\n"
                    "wrdata eye.txt output")
    np.savetxt(corner.folder / "bits.txt", bits, fmt="%d")
    run = np.loadtxt(corner.folder / "eye.txt", ndmin=2)
    if run.shape[1] != 2 or run[-1, 0] < prbs.BITS * prbs.BIT_TIME:
        raise spice.SimulationError("eye.txt does not cover the pattern")
    print(f"code = {code}")
    print(f"bits = {len(bits)}")
    print(f"swing_mv = {1e3 * np.ptp(run[run[:, 0] > prbs.WARM_UP * prbs.BIT_TIME, 1]):.6g}")


def test_exit_deck(corner, image):
    """Self-test in d_cosim with test_en falling mid-search and trim strapped to TRIM_CODE."""
    vdd = corner.vdd
    period = selftest.PERIOD
    bits = range(frontend.CODE_BITS - 1, -1, -1)
    trims = " ".join("trimhigh" if TRIM_CODE >> bit & 1 else "trimlow" for bit in bits)
    code_sum = " + ".join(f"{2 ** bit} * v(codein{bit})" for bit in bits)
    result_sum = " + ".join(f"{2 ** bit} * v(result{bit})" for bit in bits)
    sources = f"""* 125 MHz clock, 50 ps edges, test mode raised after reset and dropped mid-search
Vck clkin 0 pulse(0 {vdd} {period / 2:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})
Vrst rst_n 0 pwl(0 0 {selftest.RESET_END:.6g} 0 {selftest.RESET_END + 50e-12:.6g} {vdd})
Vtest test_en 0 pwl(0 0 {selftest.TEST_START:.6g} 0 {selftest.TEST_START + 50e-12:.6g} {vdd} {TEST_FALL:.6g} {vdd} {TEST_FALL + 50e-12:.6g} 0)
Vtrimhigh trimhigh 0 {vdd}
Vtrimlow trimlow 0 0

{selftest.logic_lines(vdd, image, trims)}
.control
save done {" ".join(f"codein{bit}" for bit in bits)} {" ".join(f"result{bit}" for bit in bits)}
tran 20p {TEST_STOP:.6g} 0 100p
let dac = ({code_sum}) / {vdd}
let result = ({result_sum}) / {vdd}
meas tran code_before find dac at={TEST_FALL - 2e-9:.6g}
meas tran code_after find dac at={TEST_STOP - 2e-9:.6g}
meas tran result_after find result at={TEST_STOP - 2e-9:.6g}
meas tran done_after find v(done) at={TEST_STOP - 2e-9:.6g}
let miss = abs(dac - {TRIM_CODE})
meas tran returned when miss=0.5 fall=last
.endc
"""
    return frontend.chain_deck(corner, "Pudvane self-test left mid-search", sources)


def test_exit(corner):
    image = selftest.build_image(corner.folder)
    found = spice.values(spice.run(test_exit_deck(corner, image), corner.folder, "test_exit"))
    missing = [name for name in ("code_before", "code_after", "result_after", "done_after", "returned") if name not in found]
    if missing:
        raise spice.SimulationError(f"test_exit printed no {', '.join(missing)}")
    print(f"trim_code = {TRIM_CODE}")
    print(f"dac_code_before = {round(found['code_before'])}")
    print(f"dac_code_after = {round(found['code_after'])}")
    print(f"code_after = {round(found['result_after'])}")
    print(f"done_after = {int(found['done_after'] > corner.vdd / 2)}")
    print(f"return_ns = {1e9 * (found['returned'] - TEST_FALL):.6g}")


CURVES = {"threshold": threshold, "psrr": supply_rejection, "eye": eye, "test_exit": test_exit}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=sorted(CURVES))
    CURVES[parser.parse_args().curve](frontend.Corner())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"datasheet: {problem}")

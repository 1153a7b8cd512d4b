"""Best trim code of the whole chain, and the offset left at it."""

import math
import sys
from typing import NamedTuple

from pudvane import search, spice
from pudvane.benches import frontend

RESOLUTION = 20e-6
MID_CODE = 16
CLOCK_RISE = 1.0e-9
DECISION_TIME = 2.6e-9


def deck(corner):
    sources = f"""* one rising clock edge at 1 ns, 50 ps, normal mode
Vck clkin 0 pwl(0 {corner.vdd} {CLOCK_RISE - 50e-12:.6g} {corner.vdd} {CLOCK_RISE:.6g} 0)
Vtest test_en 0 0
{frontend.code_levels()}"""
    return frontend.chain_deck(corner, "Pudvane trim search", sources)


def chain_threshold(session, vdd, low, high):
    """Input at which the chain's decision changes, from one transient a probe."""

    def decides_high(x):
        session.ask(f"alter vx dc = {x:.9g}\ntran 5p {DECISION_TIME + 0.2e-9:.6g}\nmeas tran decision find v(dout) at={DECISION_TIME:.6g}")
        return session.value("decision") > vdd / 2

    return search.bisect(decides_high, low, high, RESOLUTION)


class ChainSearch(NamedTuple):
    thresholds: object
    bistable: list
    latch_share: float
    predicted: int
    best: int
    chain: dict


class MidCode(NamedTuple):
    thresholds: object
    bistable: list
    gain: float
    ratio: float
    middle: float


def mid_code(corner, session):
    """Preamp thresholds at every code, then the DC transfer and the chain's threshold at mid code.

    The thresholds are read at the preamp's own input, v(inp) - v(inn), and the chain's threshold
    at the source vx. ratio is the first over the second, which the termination's resistance
    corner moves by up to 5 %.
    """
    thresholds, bistable = frontend.thresholds_from_sweeps(session, corner.vdd, corner.folder)
    if not math.isfinite(thresholds[MID_CODE]):
        raise ValueError("the preamp cannot be balanced at mid code within the sweep")
    session.ask("alter vx dc = 0")
    frontend.set_code(session, MID_CODE, corner.vdd)
    gain, ratio = frontend.dc_transfer(session, corner.folder)
    middle = chain_threshold(session, corner.vdd, -30e-3, 30e-3)
    return MidCode(thresholds, bistable, gain, ratio, middle)


def search_chain(corner, session):
    """Preamp thresholds, latch share, chosen code and the chain's thresholds around it, all in vx."""
    found = mid_code(corner, session)
    thresholds, bistable, middle = found.thresholds / found.ratio, found.bistable, found.middle
    latch_share = middle - thresholds[MID_CODE]
    predicted = search.best_code(thresholds, latch_share)
    chain = {MID_CODE: middle}
    candidates = [code for code in search.neighbours(predicted) if math.isfinite(thresholds[code])]
    for code in candidates:
        if code not in chain:
            frontend.set_code(session, code, corner.vdd)
            guess = thresholds[code] + latch_share
            chain[code] = chain_threshold(session, corner.vdd, guess - 3e-3, guess + 3e-3)
    best = search.confirmed_code({code: chain[code] for code in candidates})
    return ChainSearch(thresholds, bistable, latch_share, predicted, best, chain)


def main():
    corner = frontend.Corner()
    with spice.Session(deck(corner), corner.folder, "trim") as session:
        thresholds, bistable, latch_share, predicted, best, chain = search_chain(corner, session)
    step, span = search.step_and_span(thresholds)
    untrimmed = (thresholds[15] + thresholds[16]) / 2 + latch_share
    print(f"best_code = {best}")
    print(f"bistable_codes = {len(bistable)}")
    print(f"predicted_code = {predicted}")
    print(f"latch_share_mv = {1e3 * latch_share:.6g}")
    print(f"step_mv = {1e3 * step:.6g}")
    print(f"span_mv = {1e3 * span:.6g}")
    for code in sorted(chain):
        print(f"chain_code{code}_mv = {1e3 * chain[code]:.6g}")
    print(f"offset_untrimmed_mv = {1e3 * abs(untrimmed):.6g}")
    print(f"offset_trimmed_mv = {1e3 * abs(chain[best]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"trim: {problem}")

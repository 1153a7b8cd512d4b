"""Self-test search in d_cosim against the chain's best code from the trim search."""

import subprocess
import sys

from pudvane import spice
from pudvane.benches import frontend, trim

PERIOD = 8e-9
RESET_END = 10e-9
TEST_START = 20e-9
STOP = 900e-9
READ_TIME = 890e-9
AGREEMENT = 2e-3


def build_image(folder):
    """Compile the logic for Icarus into the run folder."""
    image = folder / "pudvane_selftest.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/pudvane_selftest.sv"], capture_output=True, text=True)
    if done.returncode:
        raise spice.SimulationError(f"iverilog: {(done.stderr or done.stdout).strip()}")
    return image


def logic_lines(vdd, image, trims):
    """The logic in d_cosim between its bridges, with the trim inputs on the given nets."""
    bits = range(frontend.CODE_BITS - 1, -1, -1)
    return f"""* self-test logic, ports in declaration order with vectors MSB first
aconvert [clk rst_n test_en dout {trims}] [clk_d rst_n_d test_en_d dout_d trim4_d trim3_d trim2_d trim1_d trim0_d] to_digital
aselftest [clk_d rst_n_d test_en_d dout_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [{" ".join(f"dac{bit}_d" for bit in bits)} {" ".join(f"code{bit}_d" for bit in bits)} done_d] selftest
adrive [{" ".join(f"dac{bit}_d" for bit in bits)} {" ".join(f"code{bit}_d" for bit in bits)} done_d]
+ [{" ".join(f"codein{bit}" for bit in bits)} {" ".join(f"result{bit}" for bit in bits)} done] to_analog
* Both bridge thresholds sit at mid supply, because a point between two thresholds reads as X and
* Icarus counts 0 to X and X to 1 as two clock edges.
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model selftest d_cosim simulation="ivlng" sim_args=["{image}"] delay=300p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
"""


def deck(corner, image):
    vdd = corner.vdd
    bits = range(frontend.CODE_BITS - 1, -1, -1)
    sources = f"""* 125 MHz clock, 50 ps edges, test mode raised after reset
Vck clkin 0 pulse(0 {vdd} {PERIOD / 2:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})
Vrst rst_n 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + 50e-12:.6g} {vdd})
Vtest test_en 0 pwl(0 0 {TEST_START:.6g} 0 {TEST_START + 50e-12:.6g} {vdd})
Vtrim trim 0 0

{logic_lines(vdd, image, 'trim trim trim trim trim')}
.control
save outp outn done {" ".join(f"result{bit}" for bit in bits)}
* The step is capped at 100 ps, without which the clock edges stop the run with a time step too small.
tran 20p {STOP:.6g} 0 100p
let result = ({" + ".join(f"{2 ** bit} * v(result{bit})" for bit in bits)}) / {vdd}
meas tran found_code find result at={READ_TIME:.6g}
meas tran found_done find v(done) at={READ_TIME:.6g}
let output = v(outp) - v(outn)
meas tran final_output avg output from={READ_TIME - 4 * PERIOD:.6g} to={READ_TIME:.6g}
.endc
"""
    return frontend.chain_deck(corner, "Pudvane self-test in d_cosim", sources)


def main():
    corner = frontend.Corner()
    with spice.Session(trim.deck(corner), corner.folder, "trim") as session:
        best = trim.search_chain(corner, session).best
        image = build_image(corner.folder)
        log = spice.run(deck(corner, image), corner.folder, "selftest")
        found = spice.values(log)
        if "found_code" not in found or found.get("found_done", 0) < corner.vdd / 2:
            raise spice.SimulationError("the self-test did not finish with done high")
        code = round(found["found_code"])
        frontend.set_code(session, code, corner.vdd)
        session.ask(f"alter vx dc = 0\nalter Vtest dc = {corner.vdd}\nop")
        static_output = session.value("v(outp) - v(outn)")
    # Same seed and the same instance order should give the same part in both runs, which we check here
    # through the preamp output at the found code. Both are taken in test mode, where the DAC's half
    # unit has moved to gp.
    if abs(static_output - found["final_output"]) > AGREEMENT:
        raise spice.SimulationError(f"the two runs disagree on the preamp output at code {code}: "
                                    f"{1e3 * static_output:.2f} mV and {1e3 * found['final_output']:.2f} mV")
    print(f"best_code = {best}")
    print(f"found_code = {code}")
    print(f"output_at_found_mv = {1e3 * static_output:.6g}")
    print(f"code_error_lsb = {abs(code - best)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"selftest: {problem}")

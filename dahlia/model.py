import argparse
import os
import pathlib
import re
import subprocess
import sys
import warnings

import numpy
import skrf

from dahlia import errors, touchstone
from dahlia.figures import BAND, CENTRE, band_index, figure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(32)

# name, cell, code pin, nominal lag in deg, in the phase shifter's physical order
BITS = (
    ("b180", "bit180", 4, 180.0),
    ("b22p5", "bit22p5", 1, 22.5),
    ("b45", "bit45", 2, 45.0),
    ("b11p25", "bit11p25", 0, 11.25),
    ("b90", "bit90", 3, 90.0),
)

# ngspice's messages that void a run. A singular matrix that gmin stepping then resolves is not among them.
ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit"
)


class SimulationFailed(RuntimeError):
    pass


# NETWORKS


def network(s):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return skrf.Network(frequency=skrf.Frequency.from_f(BAND, unit="Hz"), s=s, z0=50)


def read_network(path):
    return network(touchstone.read_two_port(path, BAND))


def read_bits(directory):
    """Reference and shifted state of every bit, from DIRECTORY/NAME/bit_0.s2p and bit_1.s2p."""
    directory = pathlib.Path(directory)
    return {name: [read_network(directory / name / f"bit_{state}.s2p") for state in (0, 1)] for name, *_ in BITS}


def read_chain(directory):
    """S21 of the transistor chain shaped (code, frequency)."""
    directory = pathlib.Path(directory)
    return numpy.array([touchstone.read_two_port(directory / f"chain_{code}.s2p", BAND)[:, 1, 0] for code in CODES])


def code_bits(code):
    return [(code >> pin) & 1 for pin in range(5)]


def cascade(bits, vga, code):
    """Two-port of one code: the five bits in their physical order, then the VGA."""
    b = code_bits(code)
    return bits["b180"][b[4]] ** bits["b22p5"][b[1]] ** bits["b45"][b[2]] ** bits["b11p25"][b[0]] ** bits["b90"][b[3]] ** vga


def model_s21(bits, vga):
    """S21 of the cascade shaped (code, frequency)."""
    return numpy.array([cascade(bits, vga, code).s[:, 1, 0] for code in CODES])


# FIGURES


def bit_errors(bits, index):
    return {
        name: float(errors.step_error(bits[name][0].s[index, 1, 0], bits[name][1].s[index, 1, 0], nominal))
        for name, _, _, nominal in BITS
    }


def cascade_vs_sum(s21, bits, index):
    """Worst distance of each code's lag from the plain sum of its bits' 50 ohm lags, and its code."""
    steps = {name: error + nominal for (name, _, _, nominal), error in zip(BITS, bit_errors(bits, index).values())}
    lags = errors.phase_lags(s21[:, index])
    plain = numpy.array([sum(steps[name] for name, _, pin, _ in BITS if code_bits(code)[pin]) for code in CODES])
    distance = numpy.abs(errors.wrap_deg(lags - plain))
    code = int(numpy.argmax(distance))
    return float(distance[code]), code


def report(bits, vga, chain, bare=None):
    centre = band_index(CENTRE)
    s21 = model_s21(bits, vga)

    lags = errors.phase_lags(s21[:, centre])
    phase_errors = errors.phase_errors(s21[:, centre]).round(2) + 0.0  # no "-0.00" in the listing
    chain_errors = errors.phase_errors(chain[:, centre]).round(2) + 0.0
    for code in CODES:
        print(f"code {code}: model lag {round(lags[code], 2) % 360:.2f} deg, error {phase_errors[code]:+.2f} deg, "
              f"chain error {chain_errors[code]:+.2f} deg")

    model_rms = errors.rms_phase_error(s21[:, centre])
    chain_rms = errors.rms_phase_error(chain[:, centre])
    band_rms, band_point = errors.worst_band_rms_phase_error(s21)
    figure("rms_phase_deg", model_rms)
    figure("chain_rms_phase_deg", chain_rms)
    figure("agreement_deg", abs(model_rms - chain_rms))
    figure("rms_phase_band_deg", band_rms)
    print(f"worst band rms at {BAND[band_point] / 1e9:.0f} GHz")
    figure("rms_gain_db", errors.rms_gain_error(s21[:, centre]))

    step_errors = bit_errors(bits, centre)
    for name, error in step_errors.items():
        figure(f"{name}_error_deg", error)
    figure("error_sum_deg", sum(step_errors.values()))
    distance, code = cascade_vs_sum(s21, bits, centre)
    figure("cascade_vs_sum_deg", distance)
    print(f"cascade farthest from the sum of bit steps at code {code}")

    if bare is not None:
        bare_rms = errors.rms_phase_error(model_s21(bare, vga)[:, centre])
        figure("bare_rms_phase_deg", bare_rms)
        figure("bare_agreement_deg", abs(bare_rms - chain_rms))


# SIMULATION


def simulate(deck, folder, prelude=""):
    """Run one bench deck under the corner's header and cells in its own folder."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationFailed("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")

    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.s2p"):
        stale.unlink()
    title, body = (ROOT / deck).read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{prelude}{body}")

    # Nested decks name their includes as $ROOT/..., which ngspice takes from the environment.
    environment = os.environ | {"ROOT": str(ROOT)}
    with open(folder / "run.log", "w") as log:
        command = ["stdbuf", "-oL", "ngspice", "-b", "run.sp"]
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    flagged = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or flagged:
        detail = flagged[0] if flagged else f"exit status {result.returncode}"
        raise SimulationFailed(f"{folder / 'run.log'}: {detail}")


def simulate_bits(directory, suffix):
    """Every bit in both states, each as the deck's bit_under_test: CELL_fed, or CELL_wired without its feed lines."""
    for name, cell, _, _ in BITS:
        prelude = f".subckt bit_under_test in out ctl ctl_n gnd\nXbit in out ctl ctl_n gnd {cell}{suffix}\n.ends bit_under_test\n"
        simulate("bench/model_bit.sp", directory / name, prelude)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dahlia.model")
    parser.add_argument("--bare", action="store_true", help="also cascade the bits without their feed lines")
    arguments = parser.parse_args(arguments)

    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        simulate_bits(directory / "bits", "_fed")
        if arguments.bare:
            simulate_bits(directory / "bare", "_wired")
        simulate("bench/model_vga.sp", directory / "vga")
        simulate("bench/model_chain.sp", directory / "chain")
    except SimulationFailed as failure:
        print(f"simulation failed: {failure}", file=sys.stderr)
        return 1

    bits = read_bits(directory / "bits")
    bare = read_bits(directory / "bare") if arguments.bare else None
    vga = read_network(directory / "vga" / "vga.s2p")
    chain = read_chain(directory / "chain")
    report(bits, vga, chain, bare)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import pathlib
import shutil
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]

DECK = """coil check
.include {coil}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
X1 p1 0 coil l=100p q=15 cp=0
.control
ac lin 3 10g 60g
let z = v(p1)/(-i(v1))
wrdata {out} real(z) imag(z)
.endc
.end
"""


def test_coil_q_at_60ghz(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing"
    out = tmp_path / "z.txt"
    deck = tmp_path / "coil.sp"
    deck.write_text(DECK.format(coil=ROOT / "netlist/coil.sp", out=out))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    rows = numpy.loadtxt(out)
    frequency, real, imag = rows[:, 0], rows[:, 1], rows[:, 3]
    q = imag / real
    assert abs(q[2] - 15) < 0.05
    assert q[0] < q[1] < q[2]
    assert abs(imag[2] / (2 * numpy.pi * frequency[2]) - 100e-12) < 2e-12

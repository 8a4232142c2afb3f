import pathlib

import numpy
import pytest

from dahlia import touchstone

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BAND = touchstone.linear_grid(57e9, 64e9, 8)


def pad_network(frequency):
    """S-parameters of the pad.sp network from its ABCD chain, 50 ohm ports."""
    omega = 2 * numpy.pi * frequency

    def series(z):
        return numpy.array([[1, z], [0, 1]])

    def shunt(y):
        return numpy.array([[1, 0], [y, 1]])

    a, b, c, d = (series(10) @ shunt(1j * omega * 50e-15) @ series(1j * omega * 100e-12) @ series(20) @ shunt(1j * omega * 30e-15)).ravel()
    z0 = 50
    denominator = a + b / z0 + c * z0 + d
    return numpy.array(
        [
            [(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
            [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator],
        ]
    )


def test_reads_ngspice_file_against_closed_form():
    s = touchstone.read_two_port(CASES / "pad.s2p", BAND)
    assert s.shape == (8, 2, 2)
    for frequency, measured in zip(BAND, s):
        assert numpy.allclose(measured, pad_network(frequency), atol=2e-6)


def test_decade_grid_matches_ngspice():
    grid = touchstone.decade_grid(1e9, 100e9, 200)
    assert len(grid) == 401
    assert grid[0] == 1e9
    assert grid[-1] == pytest.approx(100e9, rel=1e-12)
    assert grid[200] == pytest.approx(10e9, rel=1e-12)


def cut(tmp_path, text, name="cut.s2p"):
    path = tmp_path / name
    path.write_text(text)
    return path


def lines():
    return (CASES / "pad.s2p").read_text().splitlines(keepends=True)


def test_truncated_at_line_boundary_fails(tmp_path):
    path = cut(tmp_path, "".join(lines()[:-3]))
    with pytest.raises(ValueError, match="5 frequency points, expected 8"):
        touchstone.read_two_port(path, BAND)


def test_truncated_inside_a_number_fails(tmp_path):
    text = "".join(lines())
    path = cut(tmp_path, text[: text.rstrip().rfind("e-") - 3])
    with pytest.raises(ValueError):
        touchstone.read_two_port(path, BAND)


def test_header_only_fails(tmp_path):
    path = cut(tmp_path, "".join(lines()[:5]))
    with pytest.raises(ValueError):
        touchstone.read_two_port(path, BAND)


def test_garbled_value_fails(tmp_path):
    rows = lines()
    rows[7] = rows[7].replace("e-01", "x-01", 1)
    with pytest.raises(ValueError, match="not a readable Touchstone file"):
        touchstone.read_two_port(cut(tmp_path, "".join(rows)), BAND)


def test_missing_value_fails(tmp_path):
    rows = lines()
    rows[7] = " ".join(rows[7].split()[:-1]) + "\n"
    with pytest.raises(ValueError):
        touchstone.read_two_port(cut(tmp_path, "".join(rows)), BAND)


def test_one_port_data_fails(tmp_path):
    rows = lines()[:4] + [" ".join(row.split()[:3]) + "\n" for row in lines()[5:]]
    with pytest.raises(ValueError):
        touchstone.read_two_port(cut(tmp_path, "".join(rows)), BAND)
    with pytest.raises(ValueError, match="must end in .s2p"):
        touchstone.read_two_port(cut(tmp_path, "".join(lines()), "pad.s1p"), BAND)


def test_wrong_grid_fails():
    shifted = touchstone.linear_grid(58e9, 65e9, 8)
    with pytest.raises(ValueError, match="expected 5.8"):
        touchstone.read_two_port(CASES / "pad.s2p", shifted)
    with pytest.raises(ValueError, match="8 frequency points, expected 9"):
        touchstone.read_two_port(CASES / "pad.s2p", touchstone.linear_grid(57e9, 65e9, 9))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        touchstone.read_two_port(tmp_path / "absent.s2p", BAND)

import pathlib
import warnings

import numpy
import skrf

from dahlia.files import complete_text


def linear_grid(start, stop, points):
    return numpy.linspace(start, stop, points)


def decade_grid(start, stop, per_decade):
    decades = numpy.log10(stop / start)
    points = int(round(decades * per_decade)) + 1
    return start * 10 ** (numpy.arange(points) / per_decade)


def read_two_port(path, frequencies, rtol=1e-6):
    """S-parameters (frequency, 2, 2) of a wrs2p file, checked against the expected grid."""
    path = pathlib.Path(path)
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: a two-port file must end in .s2p")
    complete_text(path)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports} ports, expected 2")
    if not numpy.allclose(network.z0, 50):
        raise ValueError(f"{path}: reference impedance is not 50 ohm")

    expected = numpy.asarray(frequencies, dtype=float)
    found = network.f
    if len(found) != len(expected):
        raise ValueError(f"{path}: {len(found)} frequency points, expected {len(expected)}")
    if not numpy.allclose(found, expected, rtol=rtol, atol=0):
        worst = numpy.argmax(numpy.abs(found / expected - 1))
        raise ValueError(f"{path}: point {worst} is at {found[worst]:.6e} Hz, expected {expected[worst]:.6e} Hz")
    if not numpy.all(numpy.isfinite(network.s)):
        raise ValueError(f"{path}: S-parameters are not finite")
    return network.s

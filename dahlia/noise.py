import io
import pathlib

import numpy
from scipy.constants import Boltzmann, zero_Celsius

from dahlia.files import complete_text

SOURCE_OHM = 50.0
STANDARD_KELVIN = 290.0


def noise_figure_db(input_noise, temperature_c, source_ohm=SOURCE_OHM):
    """Noise figure from ngspice's input-referred noise density in V/sqrt(Hz).

    The density holds the source resistor's own noise at the simulation
    temperature. That share is taken out, and what the circuit adds is
    referred to the source's noise at the standard 290 K.
    """
    input_noise = numpy.asarray(input_noise, dtype=float)
    if numpy.any(~(input_noise > 0)):
        raise ValueError("input noise density must be positive")
    kelvin = numpy.asarray(temperature_c, dtype=float) + zero_Celsius
    if numpy.any(~(kelvin > 0)):
        raise ValueError(f"simulation temperature {temperature_c} C is below absolute zero")
    source = 4 * Boltzmann * kelvin * source_ohm
    standard = 4 * Boltzmann * STANDARD_KELVIN * source_ohm
    added = input_noise**2 - source
    if numpy.any(added < -1e-6 * source):
        raise ValueError("input noise density is below the source resistor's own noise")
    return 10 * numpy.log10(1 + numpy.maximum(added, 0.0) / standard)


def read_table(path, codes):
    """Rows of code and input noise density, one for every code from 0."""
    path = pathlib.Path(path)
    text = complete_text(path)
    try:
        rows = numpy.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if rows.shape != (codes, 2):
        raise ValueError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} values, expected {codes} rows of 2")
    if sorted(rows[:, 0]) != list(range(codes)):
        raise ValueError(f"{path}: codes are not 0 to {codes - 1}, each once")
    return rows[:, 0].astype(int), rows[:, 1]

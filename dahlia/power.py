import numpy


def window_mean(time, value, start):
    """Time average of value over [start, end of record], trapezoidal on the raw points."""
    if start < time[0]:
        raise ValueError(f"record starts at {time[0]:.3e} s, after the averaging window opens at {start:.3e} s")
    inside = time > start
    t = numpy.concatenate(([start], time[inside]))
    v = numpy.concatenate(([numpy.interp(start, time, value)], value[inside]))
    return numpy.trapezoid(v, t) / (t[-1] - t[0])


def supply_power(time, i_vdd, i_logic, vdd, vdd_logic, iref, window=1e-9):
    """Supply power in W over the last window of a transient.

    ngspice reports a source's current into its positive node, so a supply
    that delivers current reads negative.
    """
    start = time[-1] - window
    terms = {
        "vdd supply": -vdd * window_mean(time, i_vdd, start),
        "logic supply": -vdd_logic * window_mean(time, i_logic, start),
        "reference current": vdd * iref,
    }
    for name, power in terms.items():
        if not power > 0:
            raise ValueError(f"{name} power is {power:.4e} W, must be positive (check the current's sign)")
    return sum(terms.values())

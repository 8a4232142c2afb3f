from dataclasses import dataclass

import numpy

from dahlia.errors import wrap_deg

BAND = 0.01  # of the logic rail, either rail
STEP_MAX_DEG = 22.5
# An advance under 1 deg is taken as none. With the latch never loading, the lag still
# moves by up to 0.02 deg between windows, and that noise would count as steps.
STEP_MIN_DEG = 1.0
LEVEL_DB = 3.0
CODES = 32


@dataclass
class Steering:
    lag_deg: numpy.ndarray
    amplitude_db: numpy.ndarray
    window_start: numpy.ndarray
    settled: numpy.ndarray
    states_in_order: int
    in_order: numpy.ndarray
    settle_latest: float
    window_start_earliest: float
    window_margin: float


def gates_quiet(gates, rail):
    """True at every sample where all gates sit within the band of a rail.

    The rail is one level, or one level a sample where the gates run from a regulated rail.
    """
    tolerance = BAND * rail
    near = (numpy.abs(gates) <= tolerance) | (numpy.abs(gates - rail) <= tolerance)
    return near.all(axis=0)


def gate_gaps(time, gates, rail, instants):
    """Rail level and the largest distance of any gate from the rail it sits nearest, at each instant.

    A gate above half the rail is taken as high and measured against the rail at that
    instant, and any other gate against ground.
    """
    gates = numpy.atleast_2d(gates)
    tops = numpy.interp(instants, time, numpy.broadcast_to(rail, time.shape))
    levels = numpy.array([numpy.interp(instants, time, gate) for gate in gates])
    gaps = numpy.where(levels > tops / 2, numpy.abs(tops - levels), numpy.abs(levels)).max(axis=0)
    return tops, gaps


def correlate(time, value, frequency, start, stop):
    """Amplitude and phase (deg) of value = A cos(w t + phase) over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    v = numpy.concatenate(([numpy.interp(start, time, value)], value[inside], [numpy.interp(stop, time, value)]))
    omega = 2 * numpy.pi * frequency
    in_phase = 2 / (stop - start) * numpy.trapezoid(v * numpy.cos(omega * t), t)
    quadrature = 2 / (stop - start) * numpy.trapezoid(v * numpy.sin(omega * t), t)
    return numpy.hypot(in_phase, quadrature), numpy.degrees(numpy.arctan2(-quadrature, in_phase))


def steps_in_order(lag, level, mean_level):
    """Which steps between successive codes advance by a bit's worth, with both levels near the mean."""
    advance = wrap_deg(numpy.diff(lag))
    near = numpy.abs(level - mean_level) <= LEVEL_DB
    return (STEP_MIN_DEG < advance) & (advance < STEP_MAX_DEG) & near[:-1] & near[1:]


def measure_steering(time, output, gates, frequency, slot, slots, cycles, rail, guard, load_delay=0.0, origin=0.0, padded=True):
    """Phase and level of each slot's window, and which steps between codes advance in order.

    Slot 0 begins at origin. A padded record ends with a slot that repeats the last code and
    is not counted, and without the pad every step up to the last slot counts.
    """
    gates = numpy.atleast_2d(gates)
    if slots < (3 if padded else 2):
        raise ValueError("steering needs at least three slots, or two without the pad")
    quiet = gates_quiet(gates, rail)
    span = cycles / frequency
    end = time[-1]

    amplitude = numpy.zeros(slots)
    phase = numpy.zeros(slots)
    window_start = numpy.zeros(slots)
    settled_at = numpy.zeros(slots)
    settle_times = []
    margins = []

    # WINDOW PER SLOT
    # The gates move only on a load edge, so each slot's edges are sought from its own load
    # edge to the next. Slow gates may then settle past the slot's end and still be timed.
    for index in range(slots):
        begin = origin + index * slot
        search = begin + load_delay
        inside = numpy.flatnonzero((time >= search) & (time < search + slot))
        if inside.size == 0:
            raise ValueError(f"slot {index}: no samples (record ends at {end * 1e9:.3f} ns)")

        moving = inside[~quiet[inside]]
        if moving.size:
            # Settled means quiet from here to the end of the slot, so a gate that
            # wanders back across the band edge still counts as settling.
            first, last = moving[0], moving[-1]
            if last == inside[-1]:
                raise ValueError(f"slot {index}: gates settle after the next load edge at {(search + slot) * 1e9:.3f} ns")
            settled = time[last + 1]
            settle_times.append(settled - time[first])
        else:
            settled = begin

        start = max(settled, begin + guard)
        stop = start + span
        later = numpy.flatnonzero((time > start) & ~quiet)
        next_edge = time[later[0]] if later.size else end
        if stop > next_edge:
            raise ValueError(
                f"slot {index}: window {start * 1e9:.3f} to {stop * 1e9:.3f} ns does not close "
                f"before the next gate edge or the record's end at {next_edge * 1e9:.3f} ns"
            )

        amplitude[index], phase[index] = correlate(time, output, frequency, start, stop)
        if not amplitude[index] > 0:
            raise ValueError(f"slot {index}: no output signal in the window")
        window_start[index] = start
        settled_at[index] = settled
        margins.append(next_edge - stop)

    # STEPS IN ORDER
    # A padded record's last slot is left out of the steps and the mean level.
    codes = slots - 1 if padded else slots
    lag = numpy.mod(-(phase - phase[0]), 360)
    level = 20 * numpy.log10(amplitude)
    in_order = steps_in_order(lag[:codes], level[:codes], level[:codes].mean())

    starts = window_start[1:] - origin - slot * numpy.arange(1, slots)
    return Steering(
        lag_deg=lag,
        amplitude_db=level,
        window_start=window_start,
        settled=settled_at,
        states_in_order=int(in_order.sum()),
        in_order=in_order,
        settle_latest=max(settle_times, default=0.0),
        window_start_earliest=float(starts.min()),
        window_margin=float(min(margins)),
    )


# SEGMENTS OF THE RAMP


def ramp_steps():
    """Every step of the code ramp 0 to 1 up to 31 and back to 0, as (from, to) pairs."""
    return [(code, (code + 1) % CODES) for code in range(CODES)]


def ramp_segments(count):
    """Code lists of count segments that share one code with their neighbours and cover the ramp."""
    if CODES % count:
        raise ValueError(f"{CODES} steps do not split into {count} equal segments")
    length = CODES // count
    return [[code % CODES for code in range(first, first + length + 1)] for first in range(0, CODES, length)]


def join_segments(segments):
    """In-order steps over segments given as (codes, in_order), each code list starting where the last one ended.

    Every step of the ramp must be covered by exactly one segment.
    """
    covered = []
    for number, (codes, in_order) in enumerate(segments):
        if len(in_order) != len(codes) - 1:
            raise ValueError(f"segment {number}: {len(in_order)} step results for {len(codes)} codes")
        if number and codes[0] != segments[number - 1][0][-1]:
            raise ValueError(
                f"segment {number} starts at code {codes[0]}, not at code {segments[number - 1][0][-1]} "
                f"where segment {number - 1} ends"
            )
        covered += list(zip(codes[:-1], codes[1:]))

    expected = ramp_steps()
    for step in covered:
        if step not in expected:
            raise ValueError(f"step {step[0]} to {step[1]} is not on the ramp")
        if covered.count(step) > 1:
            raise ValueError(f"step {step[0]} to {step[1]} is covered {covered.count(step)} times")
    missed = [step for step in expected if step not in covered]
    if missed:
        raise ValueError(f"step {missed[0][0]} to {missed[0][1]} is not covered")
    return int(sum(numpy.count_nonzero(in_order) for _, in_order in segments))

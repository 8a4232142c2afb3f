import argparse
import pathlib
import sys

import numpy

from dahlia import errors, noise, power, ratings, stability, steering, touchstone, wrdata

CODES = range(32)
VCTRL_MV = (0, 600, 1200)
SWEEP_MV = range(0, 1201, 100)
BAND = touchstone.linear_grid(57e9, 64e9, 8)
WIDE = touchstone.decade_grid(1e9, 100e9, 200)
CENTRE = 60e9


def figure(name, value):
    if not numpy.isfinite(value):
        raise ValueError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def band_index(frequency):
    return int(numpy.argmin(numpy.abs(BAND - frequency)))


def read_set(directory, pattern, grid, vctrl_mv=VCTRL_MV):
    """S-parameters shaped (vctrl, code, frequency, 2, 2) of one file per vctrl and code."""
    directory = pathlib.Path(directory)
    return numpy.array(
        [[touchstone.read_two_port(directory / pattern.format(v=v, k=k), grid) for k in CODES] for v in vctrl_mv]
    )


# SUBCOMMANDS


def mid_gain_figures(mid):
    """The listing and the error figures of the 32 codes' S21 at 60 GHz and vctrl 600 mV."""
    lags = errors.phase_lags(mid)
    phase_errors = errors.phase_errors(mid).round(2) + 0.0  # no "-0.00" in the listing
    gains = errors.gain_db(mid)
    for code in CODES:
        print(f"code {code}: lag {round(lags[code], 2) % 360:.2f} deg, error {phase_errors[code]:+.2f} deg, gain {gains[code]:.2f} dB")

    worst_error, worst_code = errors.worst_phase_error(mid)
    figure("rms_phase_deg", errors.rms_phase_error(mid))
    figure("rms_gain_db", errors.rms_gain_error(mid))
    print(f"worst phase error {worst_error:+.2f} deg at code {worst_code}")


def chain(arguments):
    s = read_set(arguments.directory, "chain_{v}_{k}.s2p", BAND)
    centre = band_index(CENTRE)
    mid_gain_figures(s[VCTRL_MV.index(600), :, centre, 1, 0])

    lowest, lowest_code = errors.lowest_gain(s[VCTRL_MV.index(1200), :, centre, 1, 0])
    figure("gain_worst_db", lowest)
    print(f"lowest gain at code {lowest_code}, vctrl 1200 mV")

    for name, row, column in (("s11", 0, 0), ("s22", 1, 1)):
        match = errors.gain_db(s[..., row, column])
        v, k, f = numpy.unravel_index(numpy.argmax(match), match.shape)
        figure(f"{name}_worst_db", match[v, k, f])
        print(f"{name} worst at {BAND[f] / 1e9:.0f} GHz, code {k}, vctrl {VCTRL_MV[v]} mV")


def chain_mid(arguments):
    s = read_set(arguments.directory, "chain_{v}_{k}.s2p", BAND, vctrl_mv=(600,))
    mid_gain_figures(s[0, :, band_index(CENTRE), 1, 0])


def chain_feed(arguments):
    """The worse of the two interconnect cases, and the input match of each across the band."""
    worst = None
    for case in ("high", "low"):
        s = read_set(arguments.directory, case + "_{k}.s2p", BAND, vctrl_mv=(600,))[0]
        rms = errors.rms_phase_error(s[:, band_index(CENTRE), 1, 0])
        s11 = errors.gain_db(s[..., 0, 0])
        code, f = numpy.unravel_index(numpy.argmax(s11), s11.shape)
        print(f"{case}: rms phase error {rms:.2f} deg, input match {s11[code, f]:.2f} dB at {BAND[f] / 1e9:.0f} GHz, code {code}")
        figure(f"{case}_rms_phase_deg", rms)
        figure(f"{case}_s11_worst_db", s11[code, f])
        worst = rms if worst is None else max(worst, rms)
    figure("rms_phase_deg", worst)


# each bit by its code and nominal lag
SHIFTER_BITS = (("b180", 16, 180.0), ("b90", 8, 90.0), ("b45", 4, 45.0), ("b22p5", 2, 22.5), ("b11p25", 1, 11.25))


def shifter(arguments):
    s = read_set(arguments.directory, "shifter_{k}.s2p", BAND, vctrl_mv=(0,))[0]
    s21 = s[:, band_index(CENTRE), 1, 0]
    mid_gain_figures(s21)

    # each bit alone against the reference state, code 0
    lags = errors.phase_lags(s21)
    gains = errors.gain_db(s21)
    for name, code, nominal in SHIFTER_BITS:
        figure(f"{name}_error_deg", float(errors.wrap_deg(lags[code] - nominal)))
        figure(f"{name}_loss_db", float(gains[0] - gains[code]))

    figure("loss_worst_db", float(-gains.min()))
    for name, row, column in (("s11", 0, 0), ("s22", 1, 1)):
        figure(f"{name}_worst_db", float(errors.gain_db(s[..., row, column]).max()))


def read_sweep(directory):
    """S21 at 60 GHz of the vga_sweep bench's files, one a vctrl step."""
    directory = pathlib.Path(directory)
    centre = band_index(CENTRE)
    return numpy.array([touchstone.read_two_port(directory / f"vga_{mv}.s2p", BAND)[centre, 1, 0] for mv in SWEEP_MV])


def vga_sweep(arguments):
    s21 = read_sweep(arguments.directory)
    gain = errors.gain_db(s21)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(s21)))
    for mv, level, angle in zip(SWEEP_MV, gain, phase):
        print(f"vctrl {mv} mV: gain {level:.2f} dB, phase {angle:.2f} deg")
    figure("range_db", gain.max() - gain.min())
    figure("phase_var_deg", phase.max() - phase.min())


def stability_figures(arguments):
    s = read_set(arguments.directory, "stab_{v}_{k}.s2p", WIDE)
    k, delta = stability.rollett(s)
    for name, values, pick in (("k_min", k, numpy.argmin), ("delta_max", delta, numpy.argmax)):
        v, code, f = numpy.unravel_index(pick(values), values.shape)
        figure(name, values[v, code, f])
        print(f"{name} at {WIDE[f] / 1e9:.3f} GHz, code {code}, vctrl {VCTRL_MV[v]} mV")


def power_figures(arguments):
    _, rows = wrdata.read_columns(arguments.file, columns=3)
    watts = power.supply_power(rows[:, 0], rows[:, 1], rows[:, 2], arguments.vdd, arguments.vdd_logic, arguments.iref)
    figure("supply_mw", watts * 1e3)


def read_steering(path, arguments, slots, origin=0.0, padded=True):
    """One steering record measured, with its rail, gains against the source and gate gaps at each window's close."""
    # With --rail-column the column after the output is the gate rail itself, and every
    # gate is judged against that rail sample by sample.
    _, rows = wrdata.read_columns(path, min_columns=4 if arguments.rail_column else 3)
    time = rows[:, 0]
    if arguments.rail_column:
        rail, gates = rows[:, 2], rows[:, 3:].T
        if not numpy.all(rail > 0):
            raise ValueError(f"{path}: the rail column is not positive throughout")
    else:
        rail, gates = arguments.rail, rows[:, 2:].T
    result = steering.measure_steering(
        time,
        rows[:, 1],
        gates,
        frequency=arguments.frequency,
        slot=arguments.slot,
        slots=slots,
        cycles=arguments.cycles,
        rail=rail,
        guard=arguments.guard,
        load_delay=arguments.load_delay,
        origin=origin,
        padded=padded,
    )
    # A source of amplitude V behind 50 ohm puts V/2 on a matched port, so S21 is the output over V/2.
    gains = result.amplitude_db - 20 * numpy.log10(arguments.source / 2)
    # gate levels at the close of each window, once their edges have died away
    closes = result.window_start + arguments.cycles / arguments.frequency
    tops, gaps = steering.gate_gaps(time, gates, rail, closes)
    return result, rail, gains, tops, gaps


def slot_line(label, lag, gain, settled, start, top, gap):
    return (
        f"{label}: lag {round(lag, 2) % 360:.2f} deg, gain {gain:.2f} dB, "
        f"gates settled at {settled * 1e9:.3f} ns, window from {start * 1e9:.3f} ns, "
        f"rail {top:.4f} V, gates within {gap * 1e3:.1f} mV of their rails"
    )


def steer(arguments):
    result, rail, gains, tops, gaps = read_steering(arguments.file, arguments, arguments.slots)
    for index in range(arguments.slots):
        print(slot_line(f"slot {index}", result.lag_deg[index], gains[index], result.settled[index],
                        result.window_start[index], tops[index], gaps[index]))

    # LATEST SETTLING AGAINST THE WINDOWS
    offsets = result.settled - arguments.slot * numpy.arange(arguments.slots)
    latest = int(numpy.argmax(offsets))
    opens = result.window_start[latest] - arguments.slot * latest
    print(
        f"latest settling in slot {latest}, {offsets[latest] * 1e9:.3f} ns into the slot, "
        f"with its window opening {opens * 1e9:.3f} ns into the slot"
    )

    figure("states_in_order", result.states_in_order)
    figure("settle_latest_ns", result.settle_latest * 1e9)
    figure("window_start_earliest_ns", result.window_start_earliest * 1e9)
    figure("window_margin_ns", result.window_margin * 1e9)
    if arguments.rail_column:
        figure("rail_min_v", float(numpy.min(rail)))
        figure("gate_gap_mv", float(gaps.max()) * 1e3)


def steer_segments(arguments):
    directory = pathlib.Path(arguments.directory)
    codes = steering.ramp_segments(arguments.segments)
    measured = [
        read_steering(directory / f"segment{number}" / "steer.txt", arguments, len(segment), origin=arguments.origin, padded=False)
        for number, segment in enumerate(codes)
    ]

    # STEPS AGAINST THE WHOLE RAMP
    # Each code's level is judged against the mean of the whole ramp, as in one record, so a
    # code shared by two segments counts once there.
    levels = numpy.concatenate([result.amplitude_db[1 if number else 0:] for number, (result, *_) in enumerate(measured)])
    mean_level = levels.mean()
    joined = []
    offset = 0.0  # lag of the segment's first code from code 0
    for number, (segment, (result, rail, gains, tops, gaps)) in enumerate(zip(codes, measured)):
        in_order = steering.steps_in_order(result.lag_deg, result.amplitude_db, mean_level)
        for index, code in enumerate(segment):
            print(slot_line(f"segment {number}, code {code}", result.lag_deg[index] + offset, gains[index],
                            result.settled[index], result.window_start[index], tops[index], gaps[index]))
        print(
            f"segment {number}: steps {segment[0]} to {segment[1]} up to {segment[-2]} to {segment[-1]}, "
            f"{numpy.count_nonzero(in_order)} of {len(in_order)} in order"
        )
        offset += result.lag_deg[-1]
        joined.append((segment, in_order))

    # LATEST SETTLING AGAINST THE WINDOWS
    begins = arguments.origin + arguments.slot * numpy.arange(len(codes[0]))
    offsets = numpy.array([result.settled - begins for result, *_ in measured])
    number, index = numpy.unravel_index(numpy.argmax(offsets), offsets.shape)
    opens = measured[number][0].window_start[index] - begins[index]
    print(
        f"latest settling in segment {number} at code {codes[number][index]}, {offsets[number, index] * 1e9:.3f} ns "
        f"into the slot, with its window opening {opens * 1e9:.3f} ns into the slot"
    )

    results = [result for result, *_ in measured]
    figure("states_in_order", steering.join_segments(joined))
    figure("settle_latest_ns", max(result.settle_latest for result in results) * 1e9)
    figure("window_start_earliest_ns", min(result.window_start_earliest for result in results) * 1e9)
    figure("window_margin_ns", min(result.window_margin for result in results) * 1e9)
    if arguments.rail_column:
        figure("rail_min_v", float(min(numpy.min(rail) for _, rail, *_ in measured)))
        figure("gate_gap_mv", float(max(gaps.max() for *_, gaps in measured)) * 1e3)


def noise_figures(arguments):
    codes, density = noise.read_table(arguments.file, len(CODES))
    nf = noise.noise_figure_db(density, arguments.temperature)
    for code, value in zip(codes, nf):
        print(f"code {code}: noise figure {value:.2f} dB")
    worst = int(numpy.argmax(nf))
    figure("nf_db", nf[worst])
    print(f"worst noise figure at code {codes[worst]}")


def rating_figures(arguments):
    directory = pathlib.Path(arguments.directory)
    devices = ratings.read_devices(directory / "listing.txt")
    files = sorted(directory.glob("op_*.raw"))
    if len(files) != arguments.points:
        raise ValueError(f"{directory}: {len(files)} operating points, expected {arguments.points}")
    points = {path.stem: ratings.read_operating_point(path) for path in files}
    worst, checked, blocks = ratings.worst_pairs(devices, points)
    print(f"{checked} MOS devices in the blocks on vdd: {', '.join(blocks)}")
    for kind in sorted(worst):
        item = worst[kind]
        print(f"{kind}: {item.volts:.4f} V across {item.pair} of {item.device} at {item.point}")
        figure(f"{kind}_worst_v", item.volts)
    figure("devices_checked", checked)


# COMMAND LINE


def steering_arguments(command):
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--slot", type=float, required=True)
    command.add_argument("--cycles", type=int, required=True)
    rails = command.add_mutually_exclusive_group(required=True)
    rails.add_argument("--rail", type=float, help="gate rail in V")
    rails.add_argument("--rail-column", action="store_true", help="the column after the output is the gate rail")
    command.add_argument("--guard", type=float, required=True)
    command.add_argument("--load-delay", type=float, default=0.0, help="load edge after each code change, in s")
    command.add_argument("--source", type=float, required=True, help="RF source amplitude in V, behind 50 ohm")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m dahlia.figures")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("chain")
    command.add_argument("directory")
    command.set_defaults(run=chain)

    command = commands.add_parser("chain_mid")
    command.add_argument("directory")
    command.set_defaults(run=chain_mid)

    command = commands.add_parser("chain_feed")
    command.add_argument("directory")
    command.set_defaults(run=chain_feed)

    command = commands.add_parser("shifter")
    command.add_argument("directory")
    command.set_defaults(run=shifter)

    command = commands.add_parser("vga_sweep")
    command.add_argument("directory")
    command.set_defaults(run=vga_sweep)

    command = commands.add_parser("stability")
    command.add_argument("directory")
    command.set_defaults(run=stability_figures)

    command = commands.add_parser("power")
    command.add_argument("file")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--vdd-logic", type=float, required=True)
    command.add_argument("--iref", type=float, required=True)
    command.set_defaults(run=power_figures)

    command = commands.add_parser("steer")
    command.add_argument("file")
    command.add_argument("--slots", type=int, required=True)
    steering_arguments(command)
    command.set_defaults(run=steer)

    command = commands.add_parser("steer_segments")
    command.add_argument("directory", help="folder holding segment0/steer.txt and the segments after it")
    command.add_argument("--segments", type=int, required=True)
    command.add_argument("--origin", type=float, default=0.0, help="start of each segment's first code slot, in s")
    steering_arguments(command)
    command.set_defaults(run=steer_segments)

    command = commands.add_parser("ratings")
    command.add_argument("directory")
    command.add_argument("--points", type=int, required=True, help="operating points the deck writes")
    command.set_defaults(run=rating_figures)

    command = commands.add_parser("noise")
    command.add_argument("file")
    command.add_argument("--temperature", type=float, required=True)
    command.set_defaults(run=noise_figures)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

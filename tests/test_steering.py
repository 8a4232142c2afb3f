import numpy
import pytest

from dahlia import figures, steering
from dahlia.errors import wrap_deg

FREQUENCY = 60e9
SLOT = 0.5e-9
SLOTS = 34
CYCLES = 10
RAIL = 1.2
GUARD = 0.1e-9
STEP = 1 / (FREQUENCY * 24)
DELAY = 50e-12  # gate edge after the slot starts
TAU = 20e-12  # gate RC
CODES = list(range(32)) + [0, 0]


def record(lags=None, levels_db=None, taus=None, delay=DELAY, codes=CODES):
    """Time, RF output and five gates for codes 0..31, 0, 0 unless told, one slot each."""
    slots = len(codes)
    lags = 11.25 * numpy.array(codes) if lags is None else numpy.asarray(lags)
    levels_db = numpy.full(slots, -6.0) if levels_db is None else numpy.asarray(levels_db)
    taus = numpy.full(slots, TAU) if taus is None else numpy.asarray(taus)
    time = numpy.arange(0, slots * SLOT, STEP)

    bits = numpy.array([[(code >> bit) & 1 for bit in range(5)] for code in codes]) * RAIL
    gates = numpy.tile(bits[0][:, None], (1, len(time)))
    for index in range(1, slots):
        edge = index * SLOT + delay
        after = time >= edge
        start = gates[:, numpy.searchsorted(time, edge) - 1]
        decay = numpy.exp(-(time[after] - edge) / taus[index])
        gates[:, after] = bits[index][:, None] + (start - bits[index])[:, None] * decay

    # the output follows each gate edge by 30 ps
    slot_of = numpy.clip(numpy.floor((time - delay - 30e-12) / SLOT).astype(int), 0, slots - 1)
    amplitude = 10 ** (levels_db[slot_of] / 20)
    phase = -numpy.radians(25.0 + lags[slot_of])
    output = amplitude * numpy.cos(2 * numpy.pi * FREQUENCY * time + phase)
    return time, output, gates


def measure(time, output, gates, load_delay=0.0):
    return steering.measure_steering(time, output, gates, FREQUENCY, SLOT, SLOTS, CYCLES, RAIL, GUARD, load_delay)


# CORRELATION


def test_correlation_on_uneven_points_within_a_tenth_of_a_degree():
    generator = numpy.random.default_rng(7)
    period = 1 / FREQUENCY
    steps = period / 66 * generator.uniform(0.5, 1.5, 66 * 40)
    time = numpy.concatenate(([0], numpy.cumsum(steps)))
    for phase in numpy.arange(-170, 181, 35.0):
        output = 0.3 * numpy.cos(2 * numpy.pi * FREQUENCY * time + numpy.radians(phase))
        amplitude, measured = steering.correlate(time, output, FREQUENCY, 3.3 * period, 23.3 * period)
        assert abs((measured - phase + 180) % 360 - 180) < 0.1
        assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_gates_quiet_band():
    gates = numpy.array([[0.0, 0.011, 0.013, 1.19, 1.187, 1.2]])
    assert list(steering.gates_quiet(gates, 1.2)) == [True, True, False, True, False, True]


# STEERING RECORD


def test_all_states_in_order():
    result = measure(*record())
    assert result.states_in_order == 32
    difference = wrap_deg(result.lag_deg - 11.25 * numpy.array(CODES))
    assert numpy.all(numpy.abs(difference) < 0.05)
    assert numpy.allclose(result.amplitude_db, -6.0, atol=0.01)

    # first sample out of band to first sample back in band
    settle = TAU * (numpy.log(100) - numpy.log(1 / 0.99))
    assert abs(result.settle_latest - settle) < 2 * STEP
    assert abs(result.window_start[5] - (5 * SLOT + DELAY + settle)) < 2 * STEP
    assert abs(result.settled[5] - (5 * SLOT + DELAY + settle)) < 2 * STEP
    assert result.settled[0] == 0.0
    assert result.window_start[33] == pytest.approx(33 * SLOT + GUARD)
    assert result.window_start_earliest == pytest.approx(GUARD)
    last_close = 33 * SLOT + GUARD + CYCLES / FREQUENCY
    assert result.window_margin == pytest.approx(SLOTS * SLOT - STEP - last_close, abs=2 * STEP)


def test_one_step_back_counts_31():
    advances = numpy.full(32, 371.25 / 31)
    advances[20] = -11.25
    lags = numpy.concatenate(([0], numpy.cumsum(advances), [360]))
    result = measure(*record(lags=lags))
    assert result.states_in_order == 31


def test_weak_state_fails_two_steps():
    levels = numpy.full(SLOTS, -6.0)
    levels[9] = -10.0
    assert measure(*record(levels_db=levels)).states_in_order == 30
    levels[9] = -8.5
    assert measure(*record(levels_db=levels)).states_in_order == 32


def test_slow_gates_fail_the_window():
    taus = numpy.full(SLOTS, TAU)
    taus[12] = 80e-12
    with pytest.raises(ValueError, match="slot 12: window"):
        measure(*record(taus=taus))
    taus[12] = 200e-12
    with pytest.raises(ValueError, match="slot 12: gates settle"):
        measure(*record(taus=taus))


def test_gate_wandering_across_the_band_edge_settles_at_its_last_crossing():
    time, output, gates = record()
    begin = 7 * SLOT
    wander = (time > begin + 0.15e-9) & (time < begin + 0.25e-9)
    level = gates[0, numpy.searchsorted(time, begin + 0.3e-9)]
    rail = RAIL if level > RAIL / 2 else 0.0
    sign = -1 if rail else 1
    ripple = 0.012 + 0.002 * numpy.sin(2 * numpy.pi * FREQUENCY * time[wander])
    gates[0, wander] = rail + sign * ripple
    result = measure(time, output, gates)
    last = time[wander][numpy.flatnonzero(ripple > 0.012)[-1]]
    assert result.window_start[7] > last
    assert result.window_start[7] - last < 2 * STEP
    assert result.states_in_order == 32


def test_late_gate_edges_open_each_window_after_its_own_edges():
    # The latch moves the gates a load delay after the code changes, here half the slot.
    delay = 0.25e-9
    result = measure(*record(delay=delay), load_delay=0.2e-9)
    assert result.states_in_order == 32
    settle = TAU * (numpy.log(100) - numpy.log(1 / 0.99))
    starts = result.window_start[1:33] - SLOT * numpy.arange(1, 33)
    assert numpy.allclose(starts, delay + settle, atol=2 * STEP)


def test_gates_settling_past_the_slot_end_are_sought_up_to_the_next_load_edge():
    delay = 0.3e-9
    taus = numpy.full(SLOTS, TAU)
    taus[12] = 60e-12
    time, output, gates = record(taus=taus, delay=delay)
    with pytest.raises(ValueError, match="slot 12: gates settle after the next load edge at 6.500 ns"):
        measure(time, output, gates)
    result = measure(time, output, gates, load_delay=0.25e-9)
    assert result.states_in_order == 32
    settle = 60e-12 * (numpy.log(100) - numpy.log(1 / 0.99))
    assert abs(result.settled[12] - (12 * SLOT + delay + settle)) < 2 * STEP
    assert result.settled[12] > 13 * SLOT


def test_gates_that_never_move_score_zero():
    # A latch that never loads holds code 0 through every slot, and the lag jitters by hundredths of a degree.
    codes = [0] * SLOTS
    jitter = numpy.random.default_rng(3).uniform(-0.02, 0.02, SLOTS)
    result = measure(*record(lags=jitter, codes=codes))
    assert result.states_in_order == 0
    assert numpy.array_equal(result.settled, SLOT * numpy.arange(SLOTS))
    assert result.settle_latest == 0.0


def test_short_record_fails():
    time, output, gates = record()
    keep = time < 33 * SLOT + 0.2e-9
    with pytest.raises(ValueError, match="slot 33"):
        measure(time[keep], output[keep], gates[:, keep])


# COMMAND LINE


def write_record(path, time, output, gates):
    columns = numpy.vstack([time, output, gates]).T
    names = ["time", "v(rf_out)"] + [f"v(xdut.gate{bit})" for bit in range(len(gates))]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) + " " for row in columns]
    path.write_text("\n".join(lines) + "\n")


def steer_arguments(path):
    return ["steer", str(path), "--frequency", "60e9", "--slot", "0.5e-9", "--slots", "34",
            "--cycles", "10", "--rail", "1.2", "--guard", "0.1e-9", "--source", "1.0"]


def figure_lines(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def test_steer_command(tmp_path, capsys):
    path = tmp_path / "steer.txt"
    write_record(path, *record())
    assert figures.main(steer_arguments(path)) == 0
    printed = figure_lines(capsys.readouterr().out)
    assert set(printed) == {"states_in_order", "settle_latest_ns", "window_start_earliest_ns", "window_margin_ns"}
    assert printed["states_in_order"] == 32
    assert printed["settle_latest_ns"] == pytest.approx(0.0919, abs=0.002)
    assert printed["window_start_earliest_ns"] == pytest.approx(0.1)


def test_steer_command_prints_the_latest_settling(tmp_path, capsys):
    taus = numpy.full(SLOTS, TAU)
    taus[9] = 40e-12
    path = tmp_path / "steer.txt"
    write_record(path, *record(taus=taus))
    assert figures.main(steer_arguments(path)) == 0
    line = [line for line in capsys.readouterr().out.splitlines() if line.startswith("latest settling")]
    assert len(line) == 1
    assert line[0].startswith("latest settling in slot 9,")
    settled = float(line[0].split(", ")[1].split(" ns")[0])
    opens = float(line[0].split("opening ")[1].split(" ns")[0])
    assert settled == pytest.approx((DELAY + 40e-12 * numpy.log(99)) * 1e9, abs=0.002)
    assert opens == pytest.approx(settled, abs=0.002)


def test_steer_command_gain_against_the_source(tmp_path, capsys):
    # -6 dB of 1 V is 0.5 V, the matched port voltage of a 1 V source, so S21 is 0 dB
    path = tmp_path / "steer.txt"
    write_record(path, *record())
    assert figures.main(steer_arguments(path)) == 0
    slots = [line for line in capsys.readouterr().out.splitlines() if line.startswith("slot ")]
    assert len(slots) == SLOTS
    gains = [float(line.split("gain ")[1].split(" dB")[0]) for line in slots]
    assert numpy.allclose(gains, 0.0, atol=0.02)


def test_steer_command_late_slot_fails(tmp_path, capsys):
    taus = numpy.full(SLOTS, TAU)
    taus[12] = 80e-12
    path = tmp_path / "steer.txt"
    write_record(path, *record(taus=taus))
    assert figures.main(steer_arguments(path)) == 1
    captured = capsys.readouterr()
    assert "slot 12" in captured.err
    assert " = " not in captured.out


def test_steer_command_needs_a_gate_column(tmp_path, capsys):
    time, output, gates = record()
    path = tmp_path / "steer.txt"
    write_record(path, time, output, gates[:0])
    assert figures.main(steer_arguments(path)) == 1
    assert "columns" in capsys.readouterr().err


def test_steer_command_missing_file(tmp_path, capsys):
    assert figures.main(steer_arguments(tmp_path / "absent.txt")) == 1
    assert "absent.txt" in capsys.readouterr().err


# REGULATED GATE RAIL


def rail_arguments(path):
    arguments = steer_arguments(path)
    at = arguments.index("--rail")
    return arguments[:at] + ["--rail-column"] + arguments[at + 2:]


def test_steer_command_against_the_rail_column(tmp_path, capsys):
    # The rail sags by 9 mV after the code-31 edge and recovers; the gates follow it, and
    # one gate of slot 20 is left 5 mV short of the rail through that slot's window.
    time, output, gates = record()
    rail = numpy.full(time.shape, RAIL)
    sag = (time > 31 * SLOT) & (time < 31 * SLOT + 0.2e-9)
    rail[sag] -= 9e-3
    gates = numpy.where(gates > RAIL / 2, rail, gates)
    short = (time > 20 * SLOT) & (time < 21 * SLOT) & (gates[2] > RAIL / 2)
    gates[2, short] -= 5e-3
    path = tmp_path / "steer.txt"
    write_record_with_rail(path, time, output, rail, gates)
    assert figures.main(rail_arguments(path)) == 0
    printed = figure_lines(capsys.readouterr().out)
    assert printed["states_in_order"] == 32
    assert printed["rail_min_v"] == pytest.approx(RAIL - 9e-3)
    assert printed["gate_gap_mv"] == pytest.approx(5.0, abs=0.01)


def test_steer_command_rail_column_must_be_positive(tmp_path, capsys):
    time, output, gates = record()
    rail = numpy.full(time.shape, RAIL)
    rail[100] = 0.0
    path = tmp_path / "steer.txt"
    write_record_with_rail(path, time, output, rail, gates)
    assert figures.main(rail_arguments(path)) == 1
    assert "rail" in capsys.readouterr().err


def write_record_with_rail(path, time, output, rail, gates):
    write_record(path, time, output, numpy.vstack([rail, gates]))


# SEGMENTS OF THE RAMP


def passing(codes):
    return codes, numpy.ones(len(codes) - 1, dtype=bool)


def test_ramp_segments_cover_every_step_once():
    segments = steering.ramp_segments(4)
    assert segments[0] == list(range(9))
    assert segments[-1] == list(range(24, 32)) + [0]
    assert steering.join_segments([passing(codes) for codes in segments]) == 32


def test_join_counts_the_steps_in_order_of_every_segment():
    segments = [passing(codes) for codes in steering.ramp_segments(4)]
    segments[2][1][5] = False
    segments[3][1][-1] = False
    assert steering.join_segments(segments) == 30


def test_join_fails_a_missed_step():
    segments = [passing(codes) for codes in steering.ramp_segments(4)]
    segments[3] = passing(list(range(24, 32)))
    with pytest.raises(ValueError, match="step 31 to 0 is not covered"):
        steering.join_segments(segments)


def test_join_fails_a_doubled_step():
    segments = [passing(codes) for codes in steering.ramp_segments(4)]
    segments.append(passing([0, 1]))
    with pytest.raises(ValueError, match="step 0 to 1 is covered 2 times"):
        steering.join_segments(segments)


def test_join_fails_a_gap_between_segments():
    segments = [passing(codes) for codes in steering.ramp_segments(4)]
    segments[2] = passing(list(range(17, 25)))
    with pytest.raises(ValueError, match="segment 2 starts at code 17, not at code 16"):
        steering.join_segments(segments)


def test_join_fails_a_step_off_the_ramp():
    segments = [passing(codes) for codes in steering.ramp_segments(4)]
    segments[1] = passing([8, 10, 9, 10, 11, 12, 13, 14, 15, 16])
    with pytest.raises(ValueError, match="step 8 to 10 is not on the ramp"):
        steering.join_segments(segments)


def test_join_fails_results_that_do_not_match_the_codes():
    segments = [passing(codes) for codes in steering.ramp_segments(4)]
    segments[0] = (segments[0][0], segments[0][1][:-1])
    with pytest.raises(ValueError, match="segment 0: 7 step results for 9 codes"):
        steering.join_segments(segments)


# SEGMENT RECORDS

def segment_record(codes, lags=None):
    """A segment's record: a reset slot at code 0, its codes, and an end just after the last code's window."""
    held = [0] + list(codes) + [codes[-1]]
    lags = 11.25 * numpy.array(held) if lags is None else numpy.concatenate(([0.0], lags, [lags[-1]]))
    time, output, gates = record(lags=lags, codes=held)
    keep = time < len(codes) * SLOT + DELAY + GUARD + CYCLES / FREQUENCY + 20e-12
    return time[keep], output[keep], gates[:, keep]


def measure_segment(time, output, gates, count):
    return steering.measure_steering(time, output, gates, FREQUENCY, SLOT, count, CYCLES, RAIL, GUARD,
                                     origin=SLOT, padded=False)


def test_segment_counts_every_step_without_a_pad():
    codes = list(range(24, 32)) + [0]
    result = measure_segment(*segment_record(codes), len(codes))
    assert result.states_in_order == 8
    assert result.in_order.tolist() == [True] * 8
    difference = wrap_deg(result.lag_deg - 11.25 * (numpy.array(codes) - 24))
    assert numpy.all(numpy.abs(difference) < 0.05)
    assert result.window_start[0] == pytest.approx(SLOT + DELAY + TAU * (numpy.log(100) - numpy.log(1 / 0.99)), abs=2 * STEP)


def test_segment_marks_the_step_out_of_order():
    codes = list(range(8, 17))
    lags = 11.25 * numpy.array(codes, dtype=float)
    lags[4] = lags[2] - 5
    result = measure_segment(*segment_record(codes, lags=lags), len(codes))
    assert result.in_order.tolist() == [True, True, True, False, False, True, True, True]


def write_segments(directory, records):
    for number, (time, output, gates) in enumerate(records):
        folder = directory / f"segment{number}"
        folder.mkdir()
        rail = numpy.full(time.shape, RAIL)
        write_record_with_rail(folder / "steer.txt", time, output, rail, gates)


def segment_arguments(directory):
    return ["steer_segments", str(directory), "--segments", "4", "--frequency", "60e9", "--slot", "0.5e-9",
            "--cycles", "10", "--rail-column", "--guard", "0.1e-9", "--source", "1.0", "--origin", "0.5e-9"]


def test_steer_segments_command(tmp_path, capsys):
    write_segments(tmp_path, [segment_record(codes) for codes in steering.ramp_segments(4)])
    assert figures.main(segment_arguments(tmp_path)) == 0
    out = capsys.readouterr().out
    printed = figure_lines(out)
    assert printed["states_in_order"] == 32
    assert printed["rail_min_v"] == pytest.approx(RAIL)
    assert "segment 3: steps 24 to 25 up to 31 to 0, 8 of 8 in order" in out
    lags = [float(line.split("lag ")[1].split(" deg")[0]) for line in out.splitlines() if line.startswith("segment 2, code")]
    assert numpy.allclose(lags, 11.25 * numpy.arange(16, 25), atol=0.05)


def test_steer_segments_command_counts_a_failed_step_once(tmp_path, capsys):
    records = [segment_record(codes) for codes in steering.ramp_segments(4)]
    codes = list(range(16, 25))
    lags = 11.25 * numpy.array(codes, dtype=float)
    lags[3] = lags[2] - 5
    records[2] = segment_record(codes, lags=lags)
    write_segments(tmp_path, records)
    assert figures.main(segment_arguments(tmp_path)) == 0
    out = capsys.readouterr().out
    assert figure_lines(out)["states_in_order"] == 30
    assert "segment 2: steps 16 to 17 up to 23 to 24, 6 of 8 in order" in out


def test_steer_segments_command_missing_segment_fails(tmp_path, capsys):
    write_segments(tmp_path, [segment_record(codes) for codes in steering.ramp_segments(4)[:3]])
    assert figures.main(segment_arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "segment3" in captured.err
    assert " = " not in captured.out

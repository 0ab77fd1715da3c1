import pathlib
import sys

import pytest

import timing_figures
from piecewise import EDGE, Signal, sample

ROOT = pathlib.Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases" / "timing"
VDD = 1.8
FRAME = 20e-9
EN_RISE = 50e-9
T0 = 2e-9
STEP = 78e-12


def write_table(path, errors, delays=None, pen_frame=8, first_frame=3, missed=(), unit_start=1.0,
                clamped=(), kick=0.0):
    """Frames start at first_frame x 20 ns; errors[k] is replica A's edge less B's in frame k."""
    names = ["en", "ra", "rb", "fa", "fb", "tck", "lat", "pen", "clamp", "vctrl", "code", "units", "ramp"]
    signals = {name: Signal() for name in names}
    signals["en"].set(EN_RISE, VDD)
    code_level = 0
    lock_slope = 0.05e9
    for k, error in enumerate(errors):
        start = (first_frame + k) * FRAME
        signals["ra"].set(start, VDD)
        signals["ra"].set(start + 15e-9, 0.0)
        signals["rb"].set(start + 10e-9, VDD)
        signals["rb"].set(start + 25e-9, 0.0)
        signals["lat"].set(start + 15e-9, VDD)
        signals["lat"].set(start + 20e-9, 0.0)
        if k == pen_frame:
            signals["pen"].set(start - 1e-9, VDD)
        if k in clamped:
            signals["clamp"].set(start + 15e-9, VDD)
            signals["clamp"].set(start + 35e-9, 0.0)
        if k not in missed:
            signals["fa"].set(start + 10e-9 + T0 + error, VDD)
            signals["fa"].set(start + 15.5e-9, 0.0)
        signals["fb"].set(start + 10e-9 + T0, VDD)
        signals["fb"].set(start + 25.5e-9, 0.0)
        slope = lock_slope * (1 + (-error) / (10e-9 + T0)) if k not in missed else 0.01e9
        signals["ramp"].ramp(start, start + 15e-9, slope)
        if delays is not None and k in delays:
            code, delay = delays[k]
            signals["tck"].set(start + delay, VDD)
            signals["tck"].set(start + 15.5e-9, 0.0)
        if delays is not None and k + 1 in delays:
            next_code = delays[k + 1][0]
            if next_code != code_level:
                signals["code"].points.append((start + 11e-9, code_level))
                signals["code"].points.append((start + 11e-9 + EDGE, next_code))
                code_level = next_code
    stop = (first_frame + len(errors)) * FRAME + 5e-9
    pen_time = (first_frame + pen_frame) * FRAME - 1e-9
    signals["units"].points = [(0.0, 0.0), (EN_RISE, 0.0), (EN_RISE + 50e-9, unit_start * 0.5),
                               (pen_time + 22e-9, unit_start * 0.5), (pen_time + 60e-9, 0.5)]
    # kickback after the pump starts: up by kick for 5 ns after replica B's release, down as much after
    for k in range(pen_frame + 3, len(errors)):
        start = (first_frame + k) * FRAME
        signals["units"].points += [(start + 10e-9, 0.5), (start + 10e-9 + EDGE, 0.5 + kick),
                                    (start + 15e-9, 0.5 + kick), (start + 15e-9 + EDGE, 0.5 - kick),
                                    (start + 20e-9 - EDGE, 0.5 - kick), (start + 20e-9, 0.5)]
    signals["units"].points.append((stop, 0.5))
    signals["vctrl"].points = [(0.0, 1.0)]

    times = sorted({t for signal in signals.values() for t, _ in signal.points if t <= stop} | {stop})
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({n})" if n not in ("code", "units", "ramp") else n
                                         for n in names) + "\n")
        for t in times:
            handle.write(" ".join(f"{value:.9e}" for value in [t] + [sample(signals[n], t) for n in names]))
            handle.write("\n")


def geometric(start, gain, count, pen_frame=8):
    errors = [start] * pen_frame
    error = start
    while len(errors) < count:
        errors.append(error)
        error *= 1 - gain
    return errors


def code_frames(first, bumps=None, settling=None):
    """Two frames per code from frame first; bumps adds LSB of INL to a code, settling to its first frame."""
    bumps = bumps or {}
    settling = settling or {}
    delays = {}
    for index, code in enumerate(timing_figures.CODES):
        delay = T0 + code * STEP + bumps.get(code, 0.0) * STEP
        delays[first + 2 * index] = (code, delay + settling.get(code, 0.0) * STEP)
        delays[first + 2 * index + 1] = (code, delay)
    return delays


def figures(tmp_path, *args, codes=True, **kwargs):
    path = tmp_path / "timing.dat"
    write_table(path, *args, **kwargs)
    return timing_figures.analyse(timing_figures.read_table(path), with_codes=codes)


def test_geometric_lock_gives_its_gain_lock_time_and_no_reversal(tmp_path):
    errors = geometric(-6e-9, 0.4, 60)
    result = figures(tmp_path, errors, codes=False)
    entry = next(k for k, e in enumerate(errors) if abs(e) <= 200e-12)
    expected = ((3 + entry) * FRAME + 10e-9 + T0 - EN_RISE) * 1e6
    assert result["lock_us"] == pytest.approx(expected, abs=1e-4)
    assert result["loop_gain"] == pytest.approx(0.4, abs=0.01)
    assert result["reversals"] == 0
    assert result["clamp_frames"] == 0


def test_sign_change_and_growth_count_as_reversals(tmp_path):
    errors = geometric(-6e-9, 0.4, 60)
    errors[12] = -errors[11] * 0.5
    errors[14] = errors[13] * 1.5
    result = figures(tmp_path, errors, codes=False)
    assert result["reversals"] == 3


def test_start_ratio_follows_the_ramp_slope(tmp_path):
    errors = geometric(-6e-9, 0.4, 60)
    result = figures(tmp_path, errors, codes=False)
    assert result["start_ratio"] == pytest.approx(1 + 6e-9 / 12e-9, rel=0.01)


def test_counting_starts_after_the_last_clamp_frame(tmp_path):
    errors = geometric(-6e-9, 0.4, 60, pen_frame=10)
    errors[8] = errors[9] = 3e-9
    result = figures(tmp_path, errors, codes=False, missed=(10,))
    assert result["clamp_frames"] == 1
    assert result["reversals"] == 0


def test_loop_gain_and_static_error_around_an_offset_lock(tmp_path):
    errors = [-60e-12 + (-6e-9 + 60e-12) * 0.7 ** k for k in range(60)]
    result = figures(tmp_path, errors, codes=False, pen_frame=0)
    assert result["loop_gain"] == pytest.approx(0.3, abs=0.01)
    assert result["lock_error_ps"] == pytest.approx(-60, abs=0.5)


def test_static_error_is_read_before_the_code_sweep(tmp_path):
    errors = [-60e-12 + (-6e-9 + 60e-12) * 0.6 ** k for k in range(80)]
    errors[42:] = [error + 50e-12 for error in errors[42:]]
    result = figures(tmp_path, errors, delays=code_frames(40), pen_frame=0)
    assert result["static_error_ps"] == pytest.approx(-60, abs=0.5)
    assert result["lock_error_ps"] == pytest.approx(-10, abs=0.5)
    assert result["sweep_shift_ps"] == pytest.approx(50, abs=0.5)


def test_frames_while_clamped_are_not_counted(tmp_path):
    errors = geometric(-6e-9, 0.4, 60, pen_frame=10)
    errors[11] = 3e-9
    result = figures(tmp_path, errors, codes=False, missed=(10,), clamped=(10,))
    assert result["clamp_frames"] == 2
    assert result["reversals"] == 0


def test_first_frame_of_a_code_gives_the_settling_error_and_not_the_inl(tmp_path):
    errors = geometric(-6e-9, 0.4, 70, pen_frame=2)
    result = figures(tmp_path, errors, delays=code_frames(24, settling={64: -0.5, 8: 0.3}), pen_frame=2)
    assert result["settle_lsb"] == pytest.approx(0.5, abs=0.01)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=0.01)


def test_a_code_held_one_frame_fails(tmp_path):
    errors = geometric(-6e-9, 0.4, 70, pen_frame=2)
    delays = code_frames(24)
    del delays[24 + 2 * 5 + 1]
    with pytest.raises(timing_figures.DataError, match="second frame"):
        figures(tmp_path, errors, delays=delays, pen_frame=2)


def test_span_and_inl_pick_the_worst_code_in_either_order(tmp_path):
    errors = geometric(-6e-9, 0.4, 70, pen_frame=2)
    low = figures(tmp_path, errors, delays=code_frames(24, {32: 0.7, 96: -0.4}), pen_frame=2)
    high = figures(tmp_path, errors, delays=code_frames(24, {32: -0.4, 96: 0.7}), pen_frame=2)
    assert low["span_ns"] == pytest.approx(127 * STEP * 1e9, abs=1e-4)
    assert low["t0_ns"] == pytest.approx(T0 * 1e9, abs=1e-4)
    assert low["inl_lsb"] == pytest.approx(0.7, abs=0.01)
    assert high["inl_lsb"] == pytest.approx(0.7, abs=0.01)


def test_unit_current_short_of_final_at_pump_start(tmp_path):
    errors = geometric(-6e-9, 0.4, 60)
    result = figures(tmp_path, errors, codes=False, unit_start=0.95)
    assert result["unit_error_pct"] == pytest.approx(5, abs=0.1)


def test_kickback_within_a_frame_is_not_a_unit_error(tmp_path):
    errors = geometric(-6e-9, 0.4, 60)
    result = figures(tmp_path, errors, codes=False, kick=0.02)
    assert result["unit_error_pct"] == pytest.approx(0, abs=0.05)


def test_no_lock_fails(tmp_path):
    errors = geometric(-6e-9, 0.4, 60)
    errors[-1] = 1e-9
    with pytest.raises(timing_figures.DataError):
        figures(tmp_path, errors, codes=False)


def test_codes_before_lock_are_not_used(tmp_path):
    errors = geometric(-6e-9, 0.4, 40, pen_frame=2)
    with pytest.raises(timing_figures.DataError, match="second frame|before the code sweep"):
        figures(tmp_path, errors, delays=code_frames(4), pen_frame=2)


@pytest.mark.parametrize("name", ["garbled.dat", "no_ramp_column.dat", "empty.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(timing_figures.DataError):
        timing_figures.read_table(CASES / name)


def test_missing_file_exits_non_zero(tmp_path, capsys):
    assert timing_figures.main([str(tmp_path / "absent.dat")]) == 1
    assert "=" not in capsys.readouterr().out


def test_lock_after_a_clock_restart_counts_from_the_restart(tmp_path):
    errors = geometric(-6e-9, 0.4, 30) + geometric(-6e-9, 0.4, 40, pen_frame=0)
    path = tmp_path / "timing.dat"
    write_table(path, errors)
    restart = (3 + 30) * FRAME - 1e-9
    result = timing_figures.analyse(timing_figures.read_table(path), with_codes=False, after=restart)
    entry = next(k for k, e in enumerate(errors[30:]) if abs(e) <= 200e-12)
    expected = ((3 + 30 + entry) * FRAME + 10e-9 + T0 - restart) * 1e6
    assert result["lock_us"] == pytest.approx(expected, abs=1e-4)
    assert "unit_error_pct" not in result


def test_prefixed_cases_print_apart_and_a_bad_case_fails(tmp_path, capsys):
    good = tmp_path / "good.dat"
    write_table(good, geometric(-6e-9, 0.4, 60))
    status = timing_figures.main(["--no-codes", f"zero={good}", f"half={tmp_path / 'absent.dat'}"])
    out = capsys.readouterr().out
    assert status == 1
    assert "zero_lock_us = " in out
    assert "half_" not in out

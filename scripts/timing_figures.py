#!/usr/bin/env python3
"""Lock, monotonicity, span and INL of the delay loop from a timing deck's wrdata table."""

import argparse
import os
import sys

import wrdata
from wrdata import DataError, crossings

PERIOD = 10e-9
BAND = 0.02 * PERIOD
CODES = list(range(0, 121, 8)) + [127]

# ramp levels for the slope that stands for the ramp current
SLOPE_LOW = 0.15
SLOPE_HIGH = 0.45

# distances from the settled error in this range give the small-signal loop gain
GAIN_MIN_ERROR = 100e-12
GAIN_MAX_ERROR = 1e-9

# frames averaged for the static error
STATIC_FRAMES = 5


COLUMNS = ["time", "v(en)", "v(ra)", "v(rb)", "v(fa)", "v(fb)", "v(tck)", "v(lat)",
           "v(pen)", "v(clamp)", "v(vctrl)", "code", "units", "ramp"]


def read_table(path):
    return wrdata.read_table(path, COLUMNS)


def first_between(edges, start, stop):
    for edge in edges:
        if start <= edge < stop:
            return edge
    return None


def value_at(time, values, instant):
    low, high = 0, len(time) - 1
    if instant <= time[0]:
        return values[0]
    if instant >= time[high]:
        return values[high]
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    fraction = (instant - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def mean_between(time, values, start, stop):
    """Time average of a column from start to stop, trapezoidal on the table's own points."""
    inside = [index for index, instant in enumerate(time) if start < instant < stop]
    points = [(start, value_at(time, values, start))]
    points += [(time[index], values[index]) for index in inside]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def build_frames(table, half):
    time = table["time"]
    ra = crossings(time, table["v(ra)"], half)
    rb = crossings(time, table["v(rb)"], half)
    fa = crossings(time, table["v(fa)"], half)
    fb = crossings(time, table["v(fb)"], half)
    tck = crossings(time, table["v(tck)"], half)
    lat_fall = crossings(time, table["v(lat)"], half, rising=False)
    clamp_rise = crossings(time, table["v(clamp)"], half)
    clamp_fall = crossings(time, table["v(clamp)"], half, rising=False)
    ramp = table["ramp"]
    low = crossings(time, ramp, SLOPE_LOW)
    high = crossings(time, ramp, SLOPE_HIGH)

    frames = []
    for index, start in enumerate(ra):
        stop = ra[index + 1] if index + 1 < len(ra) else time[-1]
        if stop - start < 1.5 * PERIOD:
            continue
        release_b = first_between(rb, start, stop)
        edge_a = first_between(fa, start, stop)
        edge_b = None
        if release_b is not None:
            edge_b = first_between(fb, release_b, release_b + 2 * PERIOD)
        error = None
        if edge_a is not None and edge_b is not None:
            error = edge_a - edge_b
        latched = [edge for edge in lat_fall if edge <= start + 0.1 * PERIOD]
        code = None
        if latched:
            code = int(round(value_at(time, table["code"], latched[-1] - 20e-12)))
        slope = None
        cross_low = first_between(low, start, stop)
        cross_high = first_between(high, start, stop)
        if cross_low is not None and cross_high is not None and cross_high > cross_low:
            slope = (SLOPE_HIGH - SLOPE_LOW) / (cross_high - cross_low)
        clamped = (first_between(clamp_rise, start, stop) is not None
                    or first_between(clamp_fall, start, stop) is not None
                    or value_at(time, table["v(clamp)"], start) > half)
        frames.append({
            "start": start,
            "clamped": clamped or edge_a is None,
            "edge_a": edge_a,
            "edge_b": edge_b,
            "error": error,
            "tck": first_between(tck, start, stop),
            "code": code,
            "slope": slope,
        })
    return frames


def lock_frame(frames):
    """Index of the first frame after which every error stays inside the band."""
    last_out = None
    for index, frame in enumerate(frames):
        error = frame["error"]
        if error is None or abs(error) > BAND:
            last_out = index
    if last_out is None:
        return 0
    if last_out + 1 >= len(frames):
        return None
    return last_out + 1


def count_reversals(frames, first, entry):
    """Frames from first up to the band entry whose error grows or changes sign."""
    reversals = 0
    previous = None
    for frame in frames[first:entry + 1]:
        error = frame["error"]
        if error is None:
            previous = None
            continue
        if previous is not None:
            if error * previous < 0 or abs(error) > abs(previous):
                reversals += 1
        previous = error
    return reversals


def loop_gain(frames, first, settled):
    """Median fraction of the distance to the settled error that one frame removes."""
    ratios = []
    for current, following in zip(frames[first:], frames[first + 1:]):
        error, next_error = current["error"], following["error"]
        if error is None or next_error is None or current["clamped"] or following["clamped"]:
            continue
        distance = error - settled
        if GAIN_MIN_ERROR <= abs(distance) <= GAIN_MAX_ERROR:
            ratios.append(1 - (next_error - settled) / distance)
    if not ratios:
        return None
    ratios.sort()
    return ratios[len(ratios) // 2]


def delay_figures(frames, lock_index):
    """Each code is held for two frames, as the sequencer holds it, and only the second counts.

    The first frame after a change of code gives the settling error.
    """
    delays, first = {}, {}
    run_code, run_length, changed = None, 0, False
    for frame in frames[lock_index:]:
        code = frame["code"]
        if code is None or frame["tck"] is None:
            run_code, run_length, changed = None, 0, False
            continue
        if code != run_code:
            changed = run_code is not None
            run_code, run_length = code, 0
        run_length += 1
        delay = frame["tck"] - frame["start"]
        if run_length == 1 and changed:
            first[code] = delay
        elif run_length == 2:
            delays[code] = delay
    missing = [code for code in CODES if code not in delays]
    if missing:
        raise DataError(f"no second frame after lock for codes {missing}")
    span = delays[127] - delays[0]
    if span <= 0:
        raise DataError(f"delay falls from code 0 to 127 ({span * 1e9:.3f} ns)")
    step = span / 127
    inl = max(abs(delays[code] - delays[0] - code * step) / step for code in CODES)
    settled = [code for code in CODES if code in first]
    if not settled:
        raise DataError("no code change after lock")
    settle = max(abs(first[code] - delays[code]) / step for code in settled)
    return delays, span, inl, settle


def analyse(table, with_codes=True, after=0.0):
    """Figures from en's first rise, or from time after (a clock restart) when it is set."""
    time = table["time"]
    half = 0.5 * max(table["v(en)"])
    if half < 0.3:
        raise DataError("en never rises")
    en_edges = crossings(time, table["v(en)"], half)
    if not en_edges:
        raise DataError("no rising edge of en")
    en_rise = en_edges[0]
    reference = max(en_rise, after)
    pen_edges = [edge for edge in crossings(time, table["v(pen)"], half) if edge >= en_rise]
    if not pen_edges:
        raise DataError("the pump is never enabled")
    pen_rise = pen_edges[0]

    frames = [frame for frame in build_frames(table, half) if frame["start"] >= reference]
    if len(frames) < 10:
        raise DataError(f"only {len(frames)} frames after {reference * 1e9:.1f} ns")

    figures = {}
    # a frame is pumped when pen is high by the time replica B is released
    pumped = [index for index, frame in enumerate(frames) if frame["start"] + PERIOD >= pen_rise]
    if not pumped:
        raise DataError("no frame after the pump start")
    first_pumped = pumped[0]
    figures["clamp_frames"] = sum(1 for frame in frames[first_pumped:] if frame["clamped"])

    # the comparators' kickback moves the unit threshold by a few percent within a frame, in a
    # pattern that depends on which replicas fired, so its mean over a whole frame is compared
    if reference == en_rise and first_pumped + 1 < len(frames):
        units_start = mean_between(time, table["units"], frames[first_pumped]["start"],
                                   frames[first_pumped + 1]["start"])
        units_final = mean_between(time, table["units"], frames[-2]["start"], frames[-1]["start"])
        if units_final <= 0:
            raise DataError("no unit current on replica A's threshold")
        figures["unit_error_pct"] = abs(units_start / units_final - 1) * 100

    lock_index = lock_frame(frames)
    if lock_index is None:
        raise DataError("the replica error never stays inside the band", figures)
    lock_edge = frames[lock_index]["edge_b"]
    figures["lock_us"] = (lock_edge - reference) * 1e6

    entry = next(index for index, frame in enumerate(frames)
                 if frame["error"] is not None and abs(frame["error"]) <= BAND)
    missed = [index for index in range(first_pumped, entry) if frames[index]["clamped"]]
    count_from = missed[-1] + 1 if missed else first_pumped
    figures["reversals"] = count_reversals(frames, count_from, entry)

    start_slope = frames[count_from]["slope"]
    lock_slopes = [frame["slope"] for frame in frames[lock_index:] if frame["slope"] is not None]
    if start_slope is None or not lock_slopes:
        raise DataError("ramp slope not measured at start or at lock", figures)
    figures["start_ratio"] = start_slope / lock_slopes[-1]

    locked = [frame["error"] for frame in frames[lock_index:]][-10:]
    if any(error is None for error in locked):
        raise DataError("a locked frame lacks a replica edge", figures)
    settled = sum(locked) / len(locked)
    figures["lock_error_ps"] = settled * 1e12

    # the loop's own balance, before the delay code first changes
    idle = frames[lock_index:]
    first_code = idle[0]["code"]
    for index, frame in enumerate(idle):
        if frame["code"] != first_code:
            idle = idle[:index]
            break
    idle = [frame["error"] for frame in idle if frame["error"] is not None][-STATIC_FRAMES:]
    if len(idle) < STATIC_FRAMES:
        raise DataError("fewer than five locked frames before the code sweep", figures)
    static = sum(idle) / len(idle)
    figures["static_error_ps"] = static * 1e12
    if with_codes:
        swept = [frame["error"] for frame in frames[lock_index:] if frame["code"] != first_code
                 and frame["error"] is not None]
        if swept:
            figures["sweep_shift_ps"] = max(abs(error - static) for error in swept) * 1e12

    gain = loop_gain(frames, first_pumped, settled)
    if gain is None:
        raise DataError("no pair of frames near lock for the loop gain", figures)
    figures["loop_gain"] = gain
    figures["vctrl_lock_v"] = table["v(vctrl)"][-1]

    if with_codes:
        delays, span, inl, settle = delay_figures(frames, lock_index)
        figures["t0_ns"] = delays[0] * 1e9
        figures["span_ns"] = span * 1e9
        figures["inl_lsb"] = inl
        figures["settle_lsb"] = settle
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="*", metavar="[PREFIX=]DATA",
                        help="wrdata tables in $SIGNOFF_DIR, timing.dat by default; PREFIX names their figures")
    parser.add_argument("--from-ns", type=float, default=0.0,
                        help="count lock time and frames from this time rather than from en")
    parser.add_argument("--no-codes", action="store_true", help="lock figures only")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cases = arguments.cases or ["timing.dat"]

    status = 0
    for case in cases:
        prefix, _, path = case.rpartition("=")
        path = os.path.join(folder, path)
        prefix = prefix + "_" if prefix else ""
        try:
            figures = analyse(read_table(path), not arguments.no_codes, arguments.from_ns * 1e-9)
        except DataError as error:
            figures = error.args[1] if len(error.args) > 1 else {}
            print(f"timing_figures: {path}: {error.args[0]}", file=sys.stderr)
            status = 1
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())

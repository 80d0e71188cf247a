import argparse
import math
import sys

import numpy as np

from caebuf.rawfile import read_raw
from caebuf.settling import settling_time


class MeasureError(ValueError):
    pass


# share of the source swing within which vsrc counts as flat before an edge
PLATEAU_TOLERANCE = 0.01

# mode change: the held levels are averages over this long before each edge and at the
# end of each segment, and OUT has settled once it stays within the band of the later one
HOLD_WINDOW = 1e-6
MODE_BAND = 0.5e-3
# OUT starts to move as soon as FAST leaves its rail
EDGE_GUARD = 50e-9


def crossings(time, signal, level):
    above = signal > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = time[index], time[index + 1]
        s0, s1 = signal[index], signal[index + 1]
        found.append((t0 + (level - s0) * (t1 - t0) / (s1 - s0), bool(above[index + 1])))
    return found


def step_figures(raw, t_stop):
    time = raw.time
    out = raw["v(out)"]
    source = raw["v(vsrc)"]
    reference = raw["v(vref)"]
    ideal = 2 * reference - source

    low, high = float(source.min()), float(source.max())
    swing = high - low
    middle = (low + high) / 2
    edges = [t for t, _ in crossings(time, source, middle)] if swing > 0 else []
    if len(edges) < 2:
        raise MeasureError(
            f"v(vsrc) crosses {middle:.6g} V {len(edges)} times, at least two edges are needed")
    if edges[-1] >= t_stop:
        raise MeasureError(f"last edge at {edges[-1]:.6g} s is not before the stop time {t_stop:.6g} s")

    # a segment ends where vsrc leaves its plateau for the next edge, not at the next
    # middle crossing, because OUT already moves during the 10 ns source edge
    starts = []
    previous = time[0]
    for t_edge in edges:
        span = (time >= previous) & (time <= t_edge)
        plateau_index = np.flatnonzero(span)[np.argmax(np.abs(source[span] - middle))]
        flat = span & (np.abs(source - source[plateau_index]) <= PLATEAU_TOLERANCE * swing)
        starts.append(float(time[np.flatnonzero(flat)[-1]]))
        previous = t_edge

    ends = starts[1:] + [t_stop]
    times = {"rising": [], "falling": []}
    for t_edge, t_start, t_end in zip(edges, starts, ends):
        y_start = float(np.interp(t_start, time, ideal))
        y_ideal = float(np.interp(t_end, time, ideal))
        result = settling_time(time, out, t_edge, y_start, y_ideal, t_end, t_before=t_start)
        times["rising" if y_ideal > y_start else "falling"].append(result)

    for direction, found in times.items():
        if not found:
            raise MeasureError(f"no edge with the output {direction}")
    rise = max(times["rising"])
    fall = max(times["falling"])
    return [("settle_rise_us", rise * 1e6), ("settle_fall_us", fall * 1e6),
            ("settle_us", max(rise, fall) * 1e6)]


def wake_figures(raw, t_stop):
    time = raw.time
    out = raw["v(out)"]
    enable = raw["v(en)"]
    source = raw["v(vsrc)"]
    reference = raw["v(vref)"]

    threshold = float(enable.max()) / 2
    rising = [t for t, up in crossings(time, enable, threshold) if up] if threshold > 0 else []
    if not rising:
        raise MeasureError("v(en) never rises")
    t_edge = rising[0]

    y_start = float(np.interp(t_edge, time, source))
    y_ideal = float(np.interp(t_stop, time, 2 * reference - source))
    wake = settling_time(time, out, t_edge, y_start, y_ideal, t_stop)

    # excursions, taken against OUT's own levels at the edge and at the stop time
    direction = np.sign(y_ideal - y_start)
    after = time >= t_edge
    moved = (out[after] - float(np.interp(t_edge, time, out))) * direction
    beyond = (out[after] - float(np.interp(t_stop, time, out))) * direction
    wrong_way = max(0.0, -float(moved.min()))
    overshoot = max(0.0, float(beyond.max()))
    return [("wake_us", wake * 1e6), ("wrong_way_mv", wrong_way * 1e3),
            ("overshoot_mv", overshoot * 1e3)]


def mode_figures(raw, t_stop):
    time = raw.time
    out = raw["v(out)"]
    fast = raw["v(fast)"]
    if time[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the stop time {t_stop:.6g} s")

    threshold = float(fast.max()) / 2
    edges = crossings(time, fast, threshold) if threshold > 0 else []
    if [up for _, up in edges] != [True, False]:
        raise MeasureError(f"v(fast) must rise once and then fall once, it crosses {threshold:.6g} V "
                           f"{len(edges)} times")

    # a level counts as held only where OUT is flat to a fifth of the band
    def held(t_end):
        window = (time >= t_end - HOLD_WINDOW) & (time <= t_end)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"too few samples in the {HOLD_WINDOW:g} s before {t_end:.6g} s")
        span = float(np.ptp(out[window]))
        if span > MODE_BAND / 5:
            raise MeasureError(f"OUT moves by {span * 1e3:.3g} mV in the {HOLD_WINDOW:g} s before "
                               f"{t_end:.6g} s, so it holds no level there")
        return float(out[window].mean())

    # an edge starts where FAST leaves its rail, which for a slow edge is well before its middle
    starts = []
    for t_edge, up in edges:
        on_rail = (fast <= 0.01 * 2 * threshold) if up else (fast >= 0.99 * 2 * threshold)
        before_edge = np.flatnonzero(on_rail & (time < t_edge))
        if before_edge.size == 0:
            raise MeasureError(f"v(fast) is never at its rail before the edge at {t_edge:.6g} s")
        starts.append(float(time[before_edge[-1]]) - EDGE_GUARD)

    settle = {}
    levels = []
    excursion = 0.0
    ends = starts[1:] + [t_stop]
    for (t_edge, up), t_start, t_end in zip(edges, starts, ends):
        if t_end - t_edge < 2 * HOLD_WINDOW or t_start - time[0] < HOLD_WINDOW:
            raise MeasureError(f"the edge at {t_edge:.6g} s leaves too little record to hold a level")
        before, after = held(t_start), held(t_end)
        segment = (time > t_start) & (time <= t_end)
        outside = np.abs(out[segment] - after) > MODE_BAND
        last = max(time[segment][outside][-1], t_edge) if np.any(outside) else t_edge
        if t_end - last < HOLD_WINDOW:
            raise MeasureError(f"OUT is still outside +-{MODE_BAND * 1e3:g} mV of its level "
                               f"{HOLD_WINDOW:g} s before {t_end:.6g} s")
        settle["rise" if up else "fall"] = last - t_edge
        excursion = max(excursion, float(np.abs(out[segment] - before).max()))
        levels.append((before, after))

    shift = levels[0][1] - levels[0][0]
    return [("mode_rise_settle_us", settle["rise"] * 1e6), ("mode_fall_settle_us", settle["fall"] * 1e6),
            ("mode_settle_us", max(settle.values()) * 1e6), ("excursion_mv", excursion * 1e3),
            ("shift_mv", shift * 1e3)]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def _fail(message):
    print("caebuf.measure: " + " ".join(str(message).split()), file=sys.stderr)
    return 1


def main(argv=None):
    parser = _Parser(prog="python3 -m caebuf.measure")
    parser.add_argument("bench", choices=["step", "wake", "mode"])
    parser.add_argument("raw")
    parser.add_argument("--tstop", type=float, required=True)

    try:
        options = parser.parse_args(argv)
        if not (math.isfinite(options.tstop) and options.tstop > 0):
            raise MeasureError(f"--tstop must be a positive time in seconds, not {options.tstop!r}")
        raw = read_raw(options.raw)
        measure = {"step": step_figures, "wake": wake_figures, "mode": mode_figures}[options.bench]
        figures = measure(raw, options.tstop)
    except (ValueError, OSError) as error:
        return _fail(error)
    except Exception as error:
        return _fail(f"{type(error).__name__}: {error}")

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

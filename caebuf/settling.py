import numpy as np


class SettlingError(ValueError):
    pass


# slack allowed between the last sample and the stop time
END_SLACK = 1e-9


def settling_time(time, y, t_edge, y_start, y_ideal, t_stop,
                  band=1e-3, final_tolerance=0.02, min_settled=1e-6, t_before=None):
    time = np.asarray(time, dtype=float)
    y = np.asarray(y, dtype=float)

    # record checks
    if time.ndim != 1 or y.ndim != 1:
        raise SettlingError("time and y must be one-dimensional")
    if time.size == 0 or y.size == 0:
        raise SettlingError("empty record")
    if time.size != y.size:
        raise SettlingError(f"time holds {time.size} samples and y holds {y.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(y))):
        raise SettlingError("record holds NaN or infinite samples")
    if time.size > 1 and np.any(np.diff(time) <= 0):
        raise SettlingError("time is not increasing")
    if t_before is None:
        t_before = t_edge
    for name, value in (("t_edge", t_edge), ("t_before", t_before),
                        ("y_start", y_start), ("y_ideal", y_ideal),
                        ("t_stop", t_stop), ("band", band),
                        ("final_tolerance", final_tolerance), ("min_settled", min_settled)):
        if not np.isfinite(value):
            raise SettlingError(f"{name} is {value!r}")

    step = y_ideal - y_start
    if step == 0:
        raise SettlingError(f"no step expected: y_start and y_ideal are both {y_ideal!r}")
    if time[-1] < t_stop - END_SLACK:
        raise SettlingError(
            f"record ends at {time[-1]:.6g} s, before the stop time {t_stop:.6g} s")
    if not time[0] <= t_edge < t_stop:
        raise SettlingError(
            f"edge at {t_edge:.6g} s lies outside the record {time[0]:.6g} s to {t_stop:.6g} s")
    if not time[0] <= t_before <= t_edge:
        raise SettlingError(
            f"level before the edge is taken at {t_before:.6g} s, outside {time[0]:.6g} s "
            f"to the edge at {t_edge:.6g} s")

    # segment from the edge to the stop time
    inside = (time > t_edge) & (time < t_stop)
    t_segment = np.concatenate(([t_edge], time[inside], [t_stop]))
    y_segment = np.interp(t_segment, time, y)
    final = y_segment[-1]

    # settled step
    # the output's own step is judged, not its absolute level, so that a dc error (offset,
    # source resistance) is not taken for a settling error while a short step still fails
    y_before = float(np.interp(t_before, time, y))
    settled_step = final - y_before
    allowed = final_tolerance * abs(step)
    if abs(settled_step - step) > allowed:
        raise SettlingError(
            f"final value {final:.6g} makes a step of {settled_step:.6g} from {y_before:.6g}, "
            f"{abs(settled_step - step):.3g} from the ideal step {step:.6g}, more than the "
            f"{allowed:.3g} allowed")

    # start of the swing
    direction = np.sign(step)
    middle = (y_before + final) / 2
    beyond = (y_segment - middle) * direction > 0
    if beyond[0]:
        raise SettlingError(
            f"output is already past the middle {middle:.6g} of its swing at the edge "
            f"({y_segment[0]:.6g} at {t_edge:.6g} s)")

    # last exit from the band
    half_width = band * abs(step)
    outside = np.abs(y_segment - final) > half_width
    if not np.any(outside):
        raise SettlingError(f"output never leaves the band of +-{half_width:.3g} around {final:.6g}")
    last = int(np.flatnonzero(outside)[-1])
    level = final + half_width if y_segment[last] > final else final - half_width
    t_left, t_right = t_segment[last], t_segment[last + 1]
    y_left, y_right = y_segment[last], y_segment[last + 1]
    t_settled = t_left + (level - y_left) * (t_right - t_left) / (y_right - y_left)

    # settled stretch at the end
    if t_stop - t_settled < min_settled:
        raise SettlingError(
            f"still moving at the end: only {t_stop - t_settled:.3g} s of record lie in the band "
            f"of +-{half_width:.3g} around {final:.6g}, less than {min_settled:.3g} s")

    return float(t_settled - t_edge)

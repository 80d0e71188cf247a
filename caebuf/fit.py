import dataclasses
import math

import numpy as np
from scipy.optimize import least_squares

from caebuf.measure import crossings
from caebuf.model import Circuit, replay, source_points, two_pole


class FitError(ValueError):
    pass


# largest rms misfit of the open-loop fit, in natural-log units (about 0.9 dB and 6 deg)
OPEN_LOOP_TOLERANCE = 0.1

# the fit stops at this multiple of the unity-gain frequency, above which the
# transistors' phase falls faster than a second pole allows
OPEN_LOOP_SPAN = 1.5

MIRROR_STARTS = (3e-9, 30e-9, 300e-9)

# largest rms misfit of the large-signal fit, in asinh units of the 1 mV band
LARGE_SIGNAL_TOLERANCE = 1.0


@dataclasses.dataclass
class OpenLoop:
    """The fitted response; p2_bounded is set when p2 ends on a bound of its range,
    where the data do not place it."""
    a0: float
    p1: float
    p2: float
    zero: float
    p2_bounded: bool


def fit_open_loop(frequency, gain, span=OPEN_LOOP_SPAN):
    """A0, then p1, p2 and the zero in rad/s (the zero negative in the right
    half-plane), fitted to the complex gain up to span times its unity-gain frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 8:
        raise FitError("the response needs matching frequency and gain vectors of 8 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise FitError("the response holds zero or non-finite values")
    below = np.flatnonzero(np.abs(gain) < 1)
    if below.size == 0:
        raise FitError("the gain does not fall below 1 in the data")
    unity = frequency[below[0]]
    used = frequency <= span * unity
    if used.sum() < 8:
        raise FitError(f"fewer than 8 points below {span * unity:.3g} Hz")
    frequency, gain = frequency[used], gain[used]

    # starting point: the DC gain, the -3 dB frequency and the -135 deg frequency
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    if np.angle(gain[0]) < -0.3 or magnitude[-1] > a0 / 2:
        raise FitError("the response starts too late or ends too early to show its dominant pole")
    p1 = 2 * math.pi * float(np.interp(3.0, -20 * np.log10(magnitude / a0), frequency))
    late = np.flatnonzero(np.unwrap(np.angle(gain)) < -3 * math.pi / 4)
    p2 = 2 * math.pi * (frequency[late[0]] if late.size else 3 * unity)

    def zero_of(q):
        return p2 / q[3] if q[3] != 0 else math.inf

    def residual(q):
        model = two_pole(frequency, math.exp(q[0]), math.exp(q[1]), math.exp(q[2]), zero_of(q))
        ratio = np.log(model / gain)
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    # the second pole is kept between the unity-gain frequency, where Miller compensation
    # places it, and 40 times the last fitted frequency, beyond which the data cannot place it
    lowest, highest = math.log(2 * math.pi * unity), math.log(2 * math.pi * 40 * span * unity)
    start = [math.log(a0), math.log(p1), min(max(math.log(p2), lowest + 0.1), highest - 0.1), 0.0]
    bounds = ([-math.inf, -math.inf, lowest, -math.inf], [math.inf, math.inf, highest, math.inf])
    result = least_squares(residual, start, bounds=bounds, max_nfev=2000)
    if not result.success:
        raise FitError(f"open-loop fit did not converge: {result.message}")
    misfit = math.sqrt(np.mean(result.fun ** 2))
    if misfit > OPEN_LOOP_TOLERANCE:
        raise FitError(f"open-loop fit leaves an rms misfit of {misfit:.3g}, more than {OPEN_LOOP_TOLERANCE}")
    q = result.x
    bounded = not lowest + 1e-6 < q[2] < highest - 1e-6
    return OpenLoop(math.exp(q[0]), math.exp(q[1]), math.exp(q[2]), zero_of(q), bounded)


def segments(raw):
    """(start, end) of each step of a record, from the corners of its recorded source."""
    # a step starts where the source leaves a flat stretch
    points = source_points(raw)
    flat = [abs(following - level) < 1e-9 for (_, level), (_, following) in zip(points, points[1:])]
    edges = [points[index][0] for index in range(len(flat))
             if not flat[index] and (index == 0 or flat[index - 1])]
    if not edges:
        raise FitError(f"{raw.path}: the source makes no step")
    return list(zip(edges, edges[1:] + [float(raw.time[-1])]))


def slew_rates(time, output, steps):
    """SR+ and SR- (V/s), the slowest of each direction: half of each output step over the
    time between its own 25% and 75% crossings. Steps under 0.2 V are left out."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    rates = {True: [], False: []}
    for start, end in steps:
        before = float(np.interp(start, time, output))
        after = float(np.interp(end - 20e-9, time, output))
        step = after - before
        if abs(step) < 0.2:
            continue
        inside = (time >= start) & (time <= end)
        times = []
        for share in (0.25, 0.75):
            found = [t for t, _ in crossings(time[inside], output[inside], before + share * step)]
            if not found:
                raise FitError(f"the step at {start:.3g} s never crosses {share:.0%} of its way")
            times.append(found[0])
        if times[1] <= times[0]:
            raise FitError(f"the step at {start:.3g} s crosses 75% of its way before 25%")
        rates[step > 0].append(0.5 * abs(step) / (times[1] - times[0]))
    if not rates[True] or not rates[False]:
        raise FitError("the output does not make both a rising and a falling step of 0.2 V or more")
    return min(rates[True]), min(rates[False])


def fit_large_signal(buffer, application, transistors, settle_band=1e-3):
    """SR+, SR- and the summing mirror's time constant, from the transistors' large steps.

    The model replays the recorded source, and the misfit of OUT is taken on an asinh
    scale about each segment's final level, so that the slewing volts and the last
    millivolts of settling both count. SR+ and SR- start from slew_rates.
    """
    time = transistors.time
    output = transistors["v(out)"]
    steps = segments(transistors)

    grid = np.arange(0.0, time[-1], 2e-9)
    measured = np.interp(grid, time, output)
    final = np.zeros_like(grid)
    judged = np.zeros_like(grid, dtype=bool)
    for start, end in steps:
        inside = (grid >= start) & (grid < end)
        final[inside] = float(np.interp(end - 20e-9, time, output))
        judged |= inside
    target = np.arcsinh((measured - final) / settle_band)[judged]

    def residual(q):
        trial = dataclasses.replace(buffer, slew_rise=math.exp(q[0]), slew_fall=math.exp(q[1]),
                                    mirror_time=math.exp(q[2]))
        model = replay(Circuit(trial, application), transistors)
        shaped = np.arcsinh((np.interp(grid, model.time, model["v(out)"]) - final) / settle_band)
        return shaped[judged] - target

    # three starts for the mirror, because the misfit has local minima in its time constant
    rise, fall = slew_rates(time, output, steps)
    bounds = ([math.log(rise / 3), math.log(fall / 3), math.log(1e-10)],
              [math.log(rise * 3), math.log(fall * 3), math.log(1e-6)])
    best = None
    for mirror in MIRROR_STARTS:
        result = least_squares(residual, [math.log(rise), math.log(fall), math.log(mirror)], bounds=bounds,
                               diff_step=1e-3, max_nfev=60)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("large-signal fit did not converge from any start")
    misfit = math.sqrt(np.mean(best.fun ** 2))
    if misfit > LARGE_SIGNAL_TOLERANCE:
        raise FitError(f"large-signal fit leaves an rms misfit of {misfit:.3g}, more than "
                       f"{LARGE_SIGNAL_TOLERANCE}")
    if np.any(best.active_mask != 0):
        names = [name for name, active in zip(("SR+", "SR-", "mirror time"), best.active_mask) if active]
        raise FitError(f"large-signal fit ends on a bound of {', '.join(names)}")
    return tuple(math.exp(value) for value in best.x)


def fit_noise(frequency, density, f_max):
    """White density ew (V/rtHz), flicker corner fc (Hz) and flicker slope a of
    en^2 = ew^2 * (1 + (fc / f)^a), by least squares on log(en) up to f_max."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    used = (frequency <= f_max) & (frequency > 0)
    if used.sum() < 6:
        raise FitError(f"fewer than 6 noise points below {f_max:.3g} Hz")
    if not (np.all(np.isfinite(density[used])) and np.all(density[used] > 0)):
        raise FitError("the noise density is not positive and finite")
    frequency, density = frequency[used], density[used]

    def residual(q):
        white, corner, slope = math.exp(q[0]), math.exp(q[1]), q[2]
        return 0.5 * np.log(1 + (corner / frequency) ** slope) + math.log(white) - np.log(density)

    start = [math.log(density.min()), math.log(frequency[np.argmin(np.abs(density - 1.41 * density.min()))]), 1.0]
    result = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 2.0]))
    misfit = math.sqrt(np.mean(result.fun ** 2))
    if not result.success or misfit > 0.1:
        raise FitError(f"noise fit leaves an rms misfit of {misfit:.3g} in log(en)")
    return math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import expm

from caebuf.rawfile import Raw

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# the summing mirror's current never falls below this share of its idle value
MIRROR_FLOOR = 1e-2

# the recycling mirrors' ratio K in caebuf_rfc
RECYCLING = 3.0


class ModelError(ValueError):
    pass


def two_pole(frequency, a0, p1, p2, zero):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return a0 * (1 + s / zero) / ((1 + s / p1) * (1 + s / p2))


@dataclass
class Buffer:
    a0: float
    p1: float
    p2: float
    zero: float
    slew_rise: float
    slew_fall: float
    offset: float
    noise_white: float
    flicker_corner: float
    flicker_slope: float = 1.0
    mirror_time: float = 0.0

    @property
    def gbw(self):
        return self.a0 * self.p1

    @property
    def half_tail(self):
        # J, half the tail current in volts per second of the Miller node: K J is the mean slew
        return (self.slew_rise + self.slew_fall) / (2 * RECYCLING)

    @property
    def slope_voltage(self):
        # vt, the pair's I / gm, from gm = GBW at ve = 0
        return (RECYCLING + 1) * self.half_tail / (2 * self.gbw)

    @property
    def idle(self):
        return self.half_tail * (RECYCLING - 1) / 2

    def open_loop(self, frequency):
        return two_pole(frequency, self.a0, self.p1, self.p2, self.zero)

    def input_noise(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.noise_white * np.sqrt(1 + (self.flicker_corner / frequency) ** self.flicker_slope)

    def branches(self, ve):
        """How far the currents of the two folding cascodes stand from their idle values,
        in V/s of the Miller node: M5 feeds the summing mirror and M6 the Miller node,
        and neither current can go below zero."""
        # J (K s - (1 - s)) - J (K - 1) / 2 = J (K + 1) tanh(ve / 2 vt) / 2, free of cancellation
        swing = self.half_tail * (RECYCLING + 1) / 2 * math.tanh(ve / (2 * self.slope_voltage))
        return max(-self.idle, swing), max(-self.idle, -swing)

    def first_stage(self, ve, mirror=None):
        """The current into the Miller node; the summing branch arrives through the
        mirror when the mirror's current is given. The branches slew at K J either way,
        and a factor that is 1 at ve = 0 turns that into SR+ and SR-."""
        summing, direct = self.branches(ve)
        if mirror is not None:
            summing = mirror - self.idle
        spread = (self.slew_rise - self.slew_fall) / (self.slew_rise + self.slew_fall)
        return (1 + spread * math.tanh(ve / (2 * self.slope_voltage))) * (summing - direct)

    def check(self):
        for name in ("a0", "p1", "p2", "slew_rise", "slew_fall", "noise_white"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} is {value!r}, it must be positive and finite")
        if math.isnan(self.zero) or self.zero == 0:
            raise ModelError(f"zero is {self.zero!r}")
        if not math.isfinite(self.offset):
            raise ModelError(f"offset is {self.offset!r}")
        if not math.isfinite(self.flicker_corner) or self.flicker_corner < 0:
            raise ModelError(f"flicker corner is {self.flicker_corner!r}")
        if not 0 < self.flicker_slope < 3:
            raise ModelError(f"flicker slope is {self.flicker_slope!r}")
        if not math.isfinite(self.mirror_time) or self.mirror_time < 0:
            raise ModelError(f"mirror time is {self.mirror_time!r}")


@dataclass
class Application:
    temperature: float
    r_input: float = 100e3
    r_feedback: float = 100e3
    r_source: float = 1e3
    r_reference: float = 1e3
    reference: float = 0.9

    @property
    def beta(self):
        return (self.r_input + self.r_source) / (self.r_input + self.r_source + self.r_feedback)

    def ideal(self, source):
        return 2 * self.reference - np.asarray(source, dtype=float)


class Circuit:
    """The buffer in the inverting application, by its state equations.

    The first stage is the recycling folded cascode. With s = 1 / (1 + exp(-ve / vt)),
    the folding branches carry, in volts per second of the Miller node,

        i5 = max(0, J (K s - (1 - s)))          into the summing mirror (M5)
        i6 = max(0, J (K (1 - s) - s))          into the Miller node (M6)

    so that each runs dry once |ve| exceeds vt ln K. Their difference saturates at
    K J, the mean of SR+ and SR-, and the factor 1 + d tanh(ve / 2 vt), with
    d = (SR+ - SR-) / (SR+ + SR-), sets the two slews apart without touching the
    transconductance, which is GBW at ve = 0 and fixes vt. The summing mirror's
    output m follows i5 at a speed proportional to m, as a diode node in weak
    inversion does, so it returns late after a falling slew has emptied it. x2
    follows the Miller node x1 through the second pole, and the zero feeds x1
    forward:

        ve   = VREF + Vos - beta * OUT - (1 - beta) * vsrc
        m'   = (i5 - m) * m / (m0 * tm)                     m0 = J (K - 1) / 2
        x1'  = (1 + d tanh(ve / 2 vt)) ((m - m0) - (i6 - m0)) - p1 * x1
        x2'  = p2 * (x1 - x2)
        OUT  = x2 + (p2 / z) * (x1 - x2)

    With tm = 0 the mirror is instant and m = i5. x1 and OUT are measured from 0 V,
    so Vos is the offset that brings OUT to its level at ve = 0.
    """

    def __init__(self, buffer, application):
        buffer.check()
        self.buffer = buffer
        self.application = application

    def output(self, state):
        x1, x2 = state[0], state[1]
        return x2 + self.buffer.p2 / self.buffer.zero * (x1 - x2)

    def error(self, output, source):
        beta = self.application.beta
        node = beta * output + (1 - beta) * source
        return self.application.reference + self.buffer.offset - node

    def derivative(self, state, source):
        buffer = self.buffer
        x1, x2, mirror = state
        ve = self.error(self.output(state), source)
        if buffer.mirror_time == 0:
            return [buffer.first_stage(ve) - buffer.p1 * x1, buffer.p2 * (x1 - x2), 0.0]

        idle = buffer.idle
        summing = idle + buffer.branches(ve)[0]
        speed = max(mirror, MIRROR_FLOOR * idle) / (idle * buffer.mirror_time)
        return [buffer.first_stage(ve, mirror) - buffer.p1 * x1, buffer.p2 * (x1 - x2),
                (summing - mirror) * speed]

    def settled(self, source):
        # at rest x1 = x2 = OUT and f(ve) = p1 * OUT, solved by Newton's method
        buffer, beta = self.buffer, self.application.beta
        output = float(self.application.ideal(source))
        for _ in range(50):
            ve = self.error(output, source)
            residual = buffer.first_stage(ve) - buffer.p1 * output
            delta = 1e-6 * buffer.slope_voltage
            slope = (buffer.first_stage(ve + delta) - buffer.first_stage(ve - delta)) / (2 * delta)
            step = residual / (slope * beta + buffer.p1)
            output += step
            if abs(step) < 1e-13:
                return output
        raise ModelError(f"no rest point found for a source at {source} V")

    def rest(self, source):
        output = self.settled(source)
        summing = self.buffer.idle + self.buffer.branches(self.error(output, source))[0]
        return np.array([output, output, summing])

    def linear(self, state, source, tolerance=1e-3):
        buffer = self.buffer
        ve = self.error(self.output(state), source)
        mirror = state[2] - self.rest(source)[2]
        return (abs(ve) < tolerance * buffer.slope_voltage
                and abs(mirror) < tolerance * buffer.idle)

    def linear_hold(self, state, duration, source):
        """The rest state, and the distance from it after a time with the source held,
        once the first stage is linear.

        Near rest x' = J (x - x_rest), so x(t) - x_rest = exp(J t) (x(0) - x_rest). The
        distance is returned apart from the rest state, because it can be far smaller
        than the resolution of a level near 1 V.
        """
        rest = self.rest(source)
        jacobian = np.empty((3, 3))
        for column in range(3):
            step = np.zeros(3)
            step[column] = 1e-6 * max(1.0, abs(rest[column]))
            jacobian[:, column] = (np.subtract(self.derivative(rest + step, source),
                                               self.derivative(rest - step, source)) / (2 * step[column]))
        return rest, expm(jacobian * duration) @ (np.asarray(state) - rest)

    def respond(self, times, source_points, state=None):
        """OUT at the given times for a piecewise-linear source, and the final state."""
        times = np.asarray(times, dtype=float)
        corners = np.array([t for t, _ in source_points], dtype=float)
        levels = np.array([v for _, v in source_points], dtype=float)
        if np.any(np.diff(corners) <= 0):
            raise ModelError("source points must have increasing times")
        if state is None:
            state = self.rest(levels[0])

        # source corners within a picosecond of a segment end are merged into it
        inner = corners[(corners > times[0] + 1e-12) & (corners < times[-1] - 1e-12)]
        breaks = np.unique(np.concatenate([[times[0]], inner, [times[-1]]]))
        output = np.empty_like(times)
        for start, stop in zip(breaks[:-1], breaks[1:]):
            inside = (times >= start) & (times <= stop)
            begin = float(np.interp(start, corners, levels))
            rate = (float(np.interp(stop, corners, levels)) - begin) / (stop - start)

            def slope(t, x, begin=begin, rate=rate, start=start):
                return self.derivative(x, begin + rate * (t - start))

            # LSODA, because a second pole far above the loop's bandwidth makes the equations stiff
            solution = solve_ivp(slope, (start, stop), state, method="LSODA", rtol=1e-10, atol=1e-13,
                                 t_eval=times[inside] if inside.any() else None, max_step=(stop - start) / 4)
            if not solution.success:
                raise ModelError(f"integration failed between {start} and {stop} s: {solution.message}")
            if inside.any():
                output[inside] = self.output(solution.y)
            state = solution.y[:, -1]
        return output, state


def source_points(raw):
    """The corners of the recorded piecewise-linear source, where its slope changes."""
    time, source = raw.time, raw["v(vsrc)"]
    slope = np.diff(source) / np.diff(time)
    keep = [0]
    for index in range(1, len(time) - 1):
        if abs(slope[index] - slope[index - 1]) > 1e-3 * (abs(slope[index]) + abs(slope[index - 1]) + 1.0):
            keep.append(index)
    keep.append(len(time) - 1)
    return [(float(time[i]), float(source[i])) for i in keep]


def replay(circuit, transistors, spacing=2e-9):
    """The model's run of the source that a transistor run recorded, as a raw record."""
    points = source_points(transistors)
    time = np.arange(0.0, transistors.time[-1] + spacing / 2, spacing)
    output, _ = circuit.respond(time, points)
    source = np.interp(time, [t for t, _ in points], [v for _, v in points])
    reference = np.full_like(time, float(np.mean(transistors["v(vref)"])))
    vectors = {"time": time, "v(out)": output, "v(vsrc)": source, "v(vref)": reference}
    return Raw("model", "caebuf model", "Transient Analysis", list(vectors), vectors)


def settling_error_pct(model_times, transistor_times):
    """Larger of the rising and falling steps' |t_model - t_transistor| / t_transistor, in percent."""
    worst = 0.0
    for direction in ("rising", "falling"):
        model, transistor = model_times[direction], transistor_times[direction]
        if not (math.isfinite(model) and math.isfinite(transistor)) or model <= 0 or transistor <= 0:
            raise ModelError(f"{direction} settling times {model!r} and {transistor!r} are not both positive")
        worst = max(worst, abs(model - transistor) / transistor)
    return 100 * worst


def frame_error_lsb(circuit, levels, window=5e-6, edge=10e-9, chunk=0.25e-6, bits=10, full_scale=1.0):
    """Worst distance of OUT from its settled level at the end of each window, in LSB.

    Each window is integrated in full until the first stage and the mirror are near
    rest, and the rest of it is solved by the equations linearised there.
    """
    sources = circuit.application.ideal(levels)
    state = circuit.rest(sources[0])
    previous = sources[0]
    share = circuit.buffer.p2 / circuit.buffer.zero
    chunks = math.ceil(window / chunk - 1e-9)
    worst = 0.0
    for source in sources:
        points = [(0.0, previous), (edge, source), (window, source)]
        done = 0
        while done < chunks and (done == 0 or not circuit.linear(state, source)):
            start, stop = done * chunk, min(window, (done + 1) * chunk)
            _, state = circuit.respond([start, stop], points, state)
            done += 1
        if done < chunks:
            rest, distance = circuit.linear_hold(state, window - done * chunk, source)
            error = share * distance[0] + (1 - share) * distance[1]
            state = rest + distance
        else:
            error = circuit.output(state) - circuit.settled(source)
        worst = max(worst, abs(error))
        previous = source
    return worst / (full_scale / 2 ** bits)


def frame_levels(count=1024, seed=1, full_scale=1.0, middle=0.9):
    """Output levels spread evenly over the ADC's range, from a fixed seed."""
    generator = np.random.default_rng(seed)
    return middle + full_scale * (generator.random(count) - 0.5)


def output_noise_uvrms(buffer, application, low=1.0, high=100e3, points_per_decade=200):
    """Output noise of the application, buffer and resistors, integrated over the band."""
    count = int(points_per_decade * math.log10(high / low)) + 1
    frequency = np.logspace(math.log10(low), math.log10(high), count)
    gain = buffer.open_loop(frequency)
    beta = application.beta
    loop = 1 + gain * beta
    thermal = 4 * BOLTZMANN * (application.temperature + KELVIN)

    # buffer and reference resistor at INP, feedback resistor, input resistor with the source
    at_input = buffer.input_noise(frequency) ** 2 + thermal * application.r_reference
    density = (at_input * np.abs(gain / loop) ** 2
               + thermal * application.r_feedback * np.abs(gain * beta / loop) ** 2
               + thermal * (application.r_input + application.r_source)
               * np.abs(gain * (1 - beta) / loop) ** 2)
    return 1e6 * math.sqrt(np.trapezoid(density, frequency))

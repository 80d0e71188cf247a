#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caebuf.netlists import description  # noqa: E402
from caebuf.rawfile import RawFileError, read_raw  # noqa: E402

CONFIG = "signoff/caebuf.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
JOBS = 3
DPI = 100
SIZE = (7.0, 4.6)


class PlotError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    command: str
    folder: Path
    corners: tuple
    fast: bool = False

    def raw(self, corner, name, scale="time"):
        folder = self.folder / "spec" / self.bench / corner
        if self.fast:
            folder = folder.with_name(f"{corner}_fast_1.0")
        return read_raw(folder / name, scale)


# simulation

def simulate(bench, figure, corners, fast=False):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(min(JOBS, len(corners)))]
    if fast:
        command += ["--at", "fast=1"]
    shown = " ".join(command)
    print(shown, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    finished = re.search(r"^Not a sign-off\..*; runs in (\S+)/spec$", text, re.M)
    if not finished:
        raise PlotError(f"{shown} did not finish (exit {result.returncode}):\n{text[-2000:]}")

    # a limit missed is no reason to stop, but a run without its figure is
    for corner in corners:
        label = f"{corner} fast=1(?:\\.0)?" if fast else re.escape(corner)
        line = re.search(rf"^{re.escape(bench)} {label}: (.*)$", text, re.M)
        if not line or not re.search(rf"(^|, ){re.escape(figure)}=[-+.0-9]", line.group(1)):
            printed = line.group(1) if line else "nothing"
            raise PlotError(f"{shown}: the {corner} run printed no {figure} ({printed})")
    return Run(bench, shown, ROOT / finished.group(1), tuple(corners), fast)


def netlist_words(folder):
    words = description(folder)
    return words[0].upper() + words[1:]


def corner_labels():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners = list(config.get("corner", []))
    for include in includes:
        corners += tomllib.loads((ROOT / include).read_text()).get("corner", [])

    labels = {}
    for corner in corners:
        labels[corner["name"]] = f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"
    missing = [name for name in CORNERS if name not in labels]
    if missing:
        raise PlotError(f"{CONFIG} has no corner {', '.join(missing)}")
    return labels


# data of each plot

def sweep(raw, scale, names):
    vectors = [raw[scale], *(raw[name] for name in names)]
    if len(vectors[0]) < 2:
        raise PlotError(f"{raw.path}: {len(vectors[0])} point, too few to draw")
    return vectors


def edges(raw, name):
    signal = raw[name]
    middle = 0.5 * (signal.min() + signal.max())
    above = signal > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    return raw.time[crossings + 1], above[crossings + 1]


def loop_gain_data(run):
    return {corner: sweep(run.raw(corner, "ac.raw", "frequency"), "frequency",
                          ("loop_db", "loop_deg"))
            for corner in run.corners}


def step_data(run):
    data = {}
    for corner in run.corners:
        raw = run.raw(corner, "step.raw")
        times, rising = edges(raw, "vsrc")
        if len(times) != 2 or not rising[0] or rising[1]:
            raise PlotError(f"{raw.path}: vsrc has {len(times)} edges, not one up and one down")
        data[corner] = (raw.time, raw["out"], times)
    return data


def wake_data(run):
    data = {}
    for corner in run.corners:
        raw = run.raw(corner, "wake.raw")
        times, rising = edges(raw, "en")
        if len(times) != 1 or not rising[0]:
            raise PlotError(f"{raw.path}: en has {len(times)} edges, not a single rise")
        data[corner] = (raw.time - times[0], raw["out"])
    return data


def aol_data(run):
    return {corner: sweep(run.raw(corner, "aol.raw", "target"), "target", ("gain_db",))
            for corner in run.corners}


def noise_data(run):
    data = {}
    for corner in run.corners:
        frequency, density = sweep(run.raw(corner, "noise.raw", "frequency"), "frequency",
                                   ("inoise_spectrum",))
        if np.any(density <= 0):
            raise PlotError(f"{run.bench} {corner}: noise density is not positive everywhere")
        data[corner] = (frequency, density)
    return data


def model_data(run):
    data = {}
    for corner, (time, out, times) in step_data(run).items():
        model = run.raw(corner, "model_step.raw")
        data[corner] = [(time, out), (model.time, model["out"]), times]
    return data


# drawing

def figure(rows=1, columns=1, **options):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return fig, np.atleast_1d(axes)


def finish(fig, axes, run, title, path):
    fig.suptitle(title, fontsize=11)
    for ax in axes:
        ax.grid(True, which="major", color="0.85", linewidth=0.6)
    fig.text(0.01, 0.01, f"{netlist_words(run.folder)}\n{run.command}",
             fontsize=7, color="0.3", va="bottom")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size / 1000:.0f} kB)")


def mode_words(run):
    return ", fast mode" if run.fast else ""


def draw_loop_gain(run, data, labels, path):
    fig, (magnitude, phase) = figure(2, 1, sharex=True)
    for corner, (frequency, loop_db, loop_deg) in data.items():
        magnitude.semilogx(frequency, loop_db, linewidth=1, label=labels[corner])
        phase.semilogx(frequency, loop_deg, linewidth=1, label=labels[corner])
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("Magnitude (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.legend(fontsize=7, loc="upper right")
    finish(fig, (magnitude, phase), run,
           "Loop gain, unity-gain follower into 10 pF" + mode_words(run), path)


def draw_step(run, data, labels, path):
    fig, axes = figure(1, 2, sharey=True)
    names = ("Input rises", "Input falls")
    for corner, (time, out, times) in data.items():
        for ax, start in zip(axes, times):
            window = (time >= start - 0.5e-6) & (time <= start + 3.5e-6)
            ax.plot(time[window] * 1e6, out[window], linewidth=1, label=labels[corner])
    first_times = next(iter(data.values()))[2]
    for ax, name, start in zip(axes, names, first_times):
        ax.set_title(f"{name} at {start * 1e6:.2g} us", fontsize=9)
        ax.set_xlabel("Time (us)")
    axes[0].set_ylabel("OUT (V)")
    axes[1].legend(fontsize=7, loc="lower right")
    finish(fig, axes, run, "Inverting step of 0.5 V, gain -1 into 10 pF" + mode_words(run), path)


def draw_wake(run, data, labels, path):
    fig, axes = figure()
    for corner, (time, out) in data.items():
        window = (time >= -0.5e-6) & (time <= 3e-6)
        axes[0].plot(time[window] * 1e6, out[window], linewidth=1, label=labels[corner])
    axes[0].set_xlabel("Time after EN crosses VDD/2 (us)")
    axes[0].set_ylabel("OUT (V)")
    axes[0].legend(fontsize=7, loc="lower right")
    finish(fig, axes, run, "Wake-up from EN, output moving from 0.65 V to 1.15 V", path)


def draw_aol(run, data, labels, path):
    fig, axes = figure()
    for corner, (target, gain_db) in data.items():
        axes[0].plot(target, gain_db, marker=".", markersize=4, linewidth=1, label=labels[corner])
    axes[0].set_xlabel("Output level (V)")
    axes[0].set_ylabel("Open-loop gain (dB)")
    axes[0].legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    finish(fig, axes, run, "Open-loop gain against output level, 100 kohm to VDD/2", path)


def draw_noise(run, data, labels, path):
    fig, axes = figure()
    for corner, (frequency, density) in data.items():
        axes[0].loglog(frequency, density * 1e9, linewidth=1, label=labels[corner])
        point = np.flatnonzero(np.isclose(frequency, 1e4, rtol=1e-9))
        if point.size:
            value = density[point[0]] * 1e9
            axes[0].plot(1e4, value, "o", markersize=4, color="0.2",
                         label=f"{value:.0f} nV/rtHz at 10 kHz, {corner}")
    axes[0].set_xlabel("Frequency (Hz)")
    axes[0].set_ylabel("Input-referred noise (nV/rtHz)")
    axes[0].legend(fontsize=7, loc="upper right")
    finish(fig, axes, run, "Input-referred noise density, unity-gain follower at 0.9 V", path)


def draw_model(run, data, labels, path):
    fig, axes = figure(1, 2, sharey=True)
    names = ("Input rises, OUT falls", "Input falls, OUT rises")
    for corner, (transistors, model, times) in data.items():
        ends = list(times[1:]) + [transistors[0][-1]]
        for ax, start, end in zip(axes, times, ends):
            for (time, out), source, style in ((transistors, "transistors", "-"), (model, "model", "--")):
                final = np.interp(end - 20e-9, time, out)
                window = (time >= start) & (time <= start + 2.5e-6)
                ax.semilogy((time[window] - start) * 1e6, np.abs(out[window] - final) * 1e3 + 1e-4,
                            style, linewidth=1, label=f"{source}, {labels[corner]}")
    for ax, name in zip(axes, names):
        ax.axhline(0.5, color="0.4", linewidth=0.8, linestyle=":")
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("Time after the source edge (us)")
        ax.set_ylim(1e-2, 1e3)
    axes[0].set_ylabel("|OUT - final level| (mV), 0.1% band dotted")
    axes[1].legend(fontsize=6, loc="upper right")
    finish(fig, axes, run, "Model against transistors, inverting 0.5 V step into 10 pF", path)


PLOTS = {
    "loop_gain": ("ac", "pm_deg", CORNERS, loop_gain_data, draw_loop_gain),
    "step": ("step", "settle_us", CORNERS, step_data, draw_step),
    "wake": ("wake", "wake_us", CORNERS, wake_data, draw_wake),
    "aol": ("aol", "gain_min_db", CORNERS, aol_data, draw_aol),
    "noise": ("noise", "en_nv", ("tt",), noise_data, draw_noise),
    "model": ("model", "settle_error_pct", ("tt", "ff_hot"), model_data, draw_model),
    "fast_loop_gain": ("ac", "pm_deg", CORNERS, loop_gain_data, draw_loop_gain, True),
    "fast_step": ("step", "settle_us", CORNERS, step_data, draw_step, True),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)}, all when none is given")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(argv)
    chosen = options.plots or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    # every plot's runs are read before any file is written, so a failure leaves no mixed set
    try:
        labels = corner_labels()
        ready = []
        for name in chosen:
            bench, figure_name, corners, read, draw, *fast = PLOTS[name]
            run = simulate(bench, figure_name, corners, bool(fast))
            ready.append((name, run, read(run), draw))
    except (PlotError, RawFileError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tools/plots.py: {error}", file=sys.stderr)
        return 1

    options.output.mkdir(parents=True, exist_ok=True)
    for name, run, data, draw in ready:
        draw(run, data, labels, options.output / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from caebuf.fit import FitError, fit_large_signal, fit_noise, fit_open_loop
from caebuf.measure import MeasureError, step_figures
from caebuf.model import (Application, Buffer, Circuit, ModelError, frame_error_lsb, frame_levels,
                          output_noise_uvrms, replay, settling_error_pct)
from caebuf.rawfile import RawFileError, read_raw, write_raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "openloop": ROOT / "benches" / "model" / "openloop.sp",
    "slew": ROOT / "benches" / "slew.sp",
    "noise": ROOT / "benches" / "noise.sp",
    "step": ROOT / "benches" / "step.sp",
    "small_step": ROOT / "benches" / "model" / "small_step.sp",
}
STEP_STOP = 12e-6
OPEN_LOOP_LEVEL = 0.9
NOISE_FIT_HZ = 300e3
FRAME_SEED = 1
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def compose(deck, header, netlist):
    """The deck with the corner's header and cells in place of its own models, cells and .param vdd."""
    lines = deck.read_text().splitlines()
    composed = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".param"] and words[1:2] and words[1].lower().startswith("vdd="):
            continue
        if words[:1] == [".include"] and len(words) == 2:
            included = (deck.parent / words[1]).resolve()
            # the netlist brings the macro and its blocks, so the deck's own copies are left out
            if included.parent == ROOT / "spice":
                continue
            line = f".include {included}"
        composed.append(line)
    return "\n".join(composed) + "\n"


def run_deck(name, header, netlist, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(compose(DECKS[name], header, netlist))
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish in 600 s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def needed(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


def directions(figures):
    named = dict(figures)
    return {"rising": named["settle_rise_us"], "falling": named["settle_fall_us"]}


def compare(circuit, record):
    """The model replayed from a transistor step record, and both settling times."""
    transistors = read_raw(record)
    model = replay(circuit, transistors)
    return (model, directions(step_figures(model, STEP_STOP)),
            directions(step_figures(transistors, STEP_STOP)))


def run(folder, header, netlist, temperature):
    openloop = run_deck("openloop", header, netlist, folder)
    vos = needed(openloop, "vos_mv", "openloop") * 1e-3
    resistor = needed(openloop, "resistor_kohm", "openloop") * 1e3
    run_deck("slew", header, netlist, folder)
    noise = run_deck("noise", header, netlist, folder)
    needed(noise, "en_nv", "noise")
    run_deck("step", header, netlist, folder)
    run_deck("small_step", header, netlist, folder)

    record = read_raw(folder / "openloop.raw", scale="frequency")
    response = fit_open_loop(record.frequency, record["gain"])
    a0, p1, p2, zero = response.a0, response.p1, response.p2, response.zero

    # the deck holds OUT at 0.9 V with V(INP) - V(INN) = vos, and the model's OUT is
    # A0 ve from 0 V, so its offset is what moves ve from vos to 0.9 V / A0
    offset = OPEN_LOOP_LEVEL / a0 - vos
    density = read_raw(folder / "noise.raw", scale="frequency")
    white, corner, slope = fit_noise(density.frequency, density["inoise_spectrum"], NOISE_FIT_HZ)
    application = Application(temperature, r_input=resistor, r_feedback=resistor)

    # SR+ and SR- start from the 25-75% slopes of the large step and are refined
    # with the mirror's time constant against its whole record
    slew = read_raw(folder / "slew.raw")
    linear = Buffer(a0, p1, p2, zero, 1.0, 1.0, offset, white, corner, slope)
    slew_rise, slew_fall, mirror = fit_large_signal(linear, application, slew)
    buffer = Buffer(a0, p1, p2, zero, slew_rise, slew_fall, offset, white, corner, slope, mirror)
    circuit = Circuit(buffer, application)

    model, model_times, transistor_times = compare(circuit, folder / "step.raw")
    write_raw(folder / "model_step.raw", model.vectors, title="caebuf model, 0.5 V step")

    # the judged step at half its height
    _, small_model_times, small_transistor_times = compare(circuit, folder / "small_step.raw")

    figures = [
        ("a0_db", 20 * math.log10(a0)),
        ("gbw_mhz", buffer.gbw / (2 * math.pi) / 1e6),
        ("p1_hz", p1 / (2 * math.pi)),
        ("p2_mhz", p2 / (2 * math.pi) / 1e6),
        ("p2_bound", float(response.p2_bounded)),
        ("zero_mhz", zero / (2 * math.pi) / 1e6),
        ("slew_rise_v_us", slew_rise / 1e6),
        ("slew_fall_v_us", slew_fall / 1e6),
        ("vos_mv", vos * 1e3),
        ("mirror_ns", mirror * 1e9),
        ("noise_white_nv", white * 1e9),
        ("flicker_corner_khz", corner / 1e3),
        ("flicker_slope", slope),
        ("resistor_kohm", resistor / 1e3),
        ("model_rise_us", model_times["rising"]),
        ("model_fall_us", model_times["falling"]),
        ("transistor_rise_us", transistor_times["rising"]),
        ("transistor_fall_us", transistor_times["falling"]),
        ("settle_error_pct", settling_error_pct(model_times, transistor_times)),
        ("small_model_rise_us", small_model_times["rising"]),
        ("small_model_fall_us", small_model_times["falling"]),
        ("small_transistor_rise_us", small_transistor_times["rising"]),
        ("small_transistor_fall_us", small_transistor_times["falling"]),
        ("small_settle_error_pct", settling_error_pct(small_model_times, small_transistor_times)),
        ("frame_error_lsb", frame_error_lsb(circuit, frame_levels(seed=FRAME_SEED))),
        ("noise_uvrms", output_noise_uvrms(buffer, application)),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caebuf.model_bench")
    parser.parse_args(argv)
    try:
        environment = {name: os.environ[name] for name in
                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")}
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    try:
        figures = run(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"],
                      environment["SIGNOFF_NETLIST"], float(environment["SIGNOFF_TEMP"]))
    except (BenchError, FitError, MeasureError, ModelError, RawFileError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

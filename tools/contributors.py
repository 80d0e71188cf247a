#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caebuf.rawfile import RawFileError, read_raw  # noqa: E402

CONFIG = "signoff/caebuf.toml"
INSTANCES = {"caebuf_bias": "xbias", "caebuf_rfc": "xrfc", "caebuf_classab": "xab",
             "caebuf_output": "xout"}
NOISE_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
               "rd", "rg", "rs")

# a known threshold shift on one device at a time, both ways, at tight tolerances
# because the shift moves OUT by well under a millivolt
SHIFT = 2e-3
TOLERANCES = "option reltol=1e-6 vntol=1e-10 abstol=1e-16"


class ContributorError(RuntimeError):
    pass


def simulate(bench, out, schematic, samples=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1", "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "Not a sign-off." not in result.stdout + result.stderr:
        raise ContributorError(f"{' '.join(command)} did not finish:\n{result.stdout[-2000:]}")
    runs = sorted((ROOT / out / "spec" / bench).glob("tt*"))
    if not runs:
        raise ContributorError(f"{' '.join(command)} left no run folder")
    return runs[0]


def copy_run(run, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(run / name, folder / name)
    shutil.copy(run.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")


def ngspice(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ContributorError(f"ngspice failed in {folder}, see run.log")


def replace_control(deck, lines):
    deck, count = re.subn(r"\.control.*?\.endc", lambda _: ".control\n" + "\n".join(lines) + "\n.endc",
                          deck, flags=re.S)
    if count != 1:
        raise ContributorError("the bench deck has no single .control block")
    return deck


def noise(schematic):
    run = simulate("noise", "build/contributors/noise_run", schematic)
    folder = ROOT / "build" / "contributors" / "noise"
    copy_run(run, folder)

    # one summary point makes ngspice keep every generator's own density
    deck = (folder / "run.sp").read_text()
    deck = replace_control(deck, ["set num_threads=1", "noise v(out) vin lin 1 10k 10k 1",
                                  "setplot noise1", "set filetype=ascii", "write noise.raw"])
    (folder / "run.sp").write_text(deck)
    ngspice(folder)
    raw = read_raw(folder / "noise.raw", scale="frequency")
    vectors = {name: float(raw[name][0]) for name in raw.names}

    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    cells = {instance: cell for cell, instance in INSTANCES.items()}
    names = schematic_names()
    wiring = {(device["cell"], device["name"].lower()): device
              for device in transistors((folder / "cells.spice").read_text().splitlines())}
    devices = {}
    for name, value in vectors.items():
        if not name.startswith("onoise.") or name == "onoise_spectrum":
            continue
        path = name[len("onoise."):].split(".")
        part = path[-1] if path[-1] in NOISE_PARTS else "total"
        cell = cells.get(path[2], path[2])
        device = wiring.get((cell, path[3]))
        group = "/".join(names.get(connection(device), [path[3].upper()])) if device else path[3].upper()
        parts = devices.setdefault((cell, group), {})
        parts[part] = parts.get(part, 0.0) + (value / gain) ** 2
    total = sum(parts.get("total", 0.0) for parts in devices.values())

    print(f"input-referred noise at 10 kHz: {vectors['inoise_spectrum'] * 1e9:.1f} nV/rtHz, "
          f"root sum of squares of the devices {math.sqrt(total) * 1e9:.1f} nV/rtHz")
    print()
    print("| Block | Device | Total (nV/rtHz) | Flicker (nV/rtHz) | Channel thermal (nV/rtHz) | Share of the power |")
    print("|---|---|---|---|---|---|")
    for (cell, group), parts in sorted(devices.items(), key=lambda item: -item[1].get("total", 0.0)):
        power = parts.get("total", 0.0)
        if math.sqrt(power) * 1e9 < 1.0:
            continue
        print(f"| {cell} | {group} | {math.sqrt(power) * 1e9:.1f} | "
              f"{math.sqrt(parts.get('1overf', 0.0)) * 1e9:.1f} | "
              f"{math.sqrt(parts.get('id', 0.0)) * 1e9:.1f} | {power / total * 100:.1f}% |")


def mismatch_slopes():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    text = models.read_text()
    slopes = {}
    for kind in ("nfet", "pfet"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_01v8\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise ContributorError(f"no threshold mismatch slope of {kind}_01v8 in {models}")
        slopes[kind] = float(match.group(1))
    return slopes


def threshold_sigma(kind, width, length, slopes):
    sigma = slopes[kind] / math.sqrt(width * length)
    if kind == "nfet":
        # the kit's nfet_01v8 scales its threshold shift, mismatch included, by its size
        sigma *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return sigma


def transistors(lines):
    cell = None
    for number, line in enumerate(lines):
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            cell = match.group(1).lower()
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        kind = re.search(r"sky130_fd_pr__([np]fet)_01v8$", fields[5])
        if not kind or cell not in INSTANCES:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        drain, gate, source, body = (node.lower() for node in fields[1:5])
        yield dict(number=number, cell=cell, name=fields[0], kind=kind.group(1), drain=drain,
                   gate=gate, source=source, body=body, width=float(parameters["w"]),
                   length=float(parameters["l"]))


def connection(device):
    return (device["cell"], device["kind"], frozenset((device["drain"], device["source"])),
            device["gate"], device["body"])


def schematic_names():
    names = {}
    for cell in INSTANCES:
        lines = (ROOT / "spice" / f"{cell}.spice").read_text().splitlines()
        for device in transistors(lines):
            names.setdefault(connection(device), []).append(device["name"])
    return names


def offset(schematic):
    run = simulate("offset", "build/contributors/offset_run", schematic, samples=2)
    folder = ROOT / "build" / "contributors" / "offset"
    copy_run(run, folder)
    slopes = mismatch_slopes()
    names = schematic_names()

    # a source in series with each gate, dummies with every terminal on one net left out
    lines = (folder / "cells.spice").read_text().splitlines()
    devices = []
    for device in transistors(lines):
        if len({device["drain"], device["gate"], device["source"]}) == 1:
            continue
        source = f"vshift{device['name'].lower()}"
        fields = lines[device["number"]].split()
        fields[2] = f"shifted_{device['name'].lower()}"
        lines[device["number"]] = " ".join(fields) + f"\n{source} {fields[2]} {device['gate']} 0"
        device["source_path"] = f"v.xdut.{INSTANCES[device['cell']]}.{source}"
        device["sigma"] = threshold_sigma(device["kind"], device["width"], device["length"], slopes)
        device["group"] = "/".join(names.get(connection(device), [f"unmatched {device['name']}"]))
        devices.append(device)
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")

    control = ["set num_threads=1", TOLERANCES, "op", "let offset = v(out) - v(inp)",
               "echo nominal $&offset > shifts.txt"]
    for device in devices:
        for shift in (SHIFT, -SHIFT):
            control += [f"alter @{device['source_path']}[dc] = {shift}", "op",
                        "let offset = v(out) - v(inp)",
                        f"echo {device['source_path']} $&offset >> shifts.txt", "destroy all"]
        control.append(f"alter @{device['source_path']}[dc] = 0")
    deck = replace_control((folder / "run.sp").read_text(), control)
    deck = re.sub(r"\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", deck)
    (folder / "run.sp").write_text(deck)
    ngspice(folder)

    readings = {}
    for line in (folder / "shifts.txt").read_text().splitlines():
        key, value = line.split()
        readings.setdefault(key, []).append(float(value))
    groups = {}
    for device in devices:
        shifted = readings.get(device["source_path"], [])
        if len(shifted) != 2:
            raise ContributorError(f"no offset readings for {device['source_path']}")
        slope = (shifted[0] - shifted[1]) / (2 * SHIFT)
        group = groups.setdefault((device["cell"], device["group"]),
                                  dict(variance=0.0, count=0, slope=0.0, sigma=0.0))
        group["variance"] += (slope * device["sigma"]) ** 2
        group["count"] += 1
        group["slope"] += abs(slope)
        group["sigma"] += device["sigma"]
    total = sum(group["variance"] for group in groups.values())

    print(f"nominal offset {readings['nominal'][0] * 1e3:.3f} mV, linear sigma "
          f"{math.sqrt(total) * 1e3:.2f} mV over {len(devices)} instances")
    print()
    print("| Block | Device | Instances | Offset per mV of threshold, each | Threshold sigma, each (mV) | Offset sigma (mV) | Share of the variance |")
    print("|---|---|---|---|---|---|---|")
    for (cell, group), values in sorted(groups.items(), key=lambda item: -item[1]["variance"]):
        if values["variance"] < 1e-3 * total:
            continue
        count = values["count"]
        print(f"| {cell} | {group} | {count} | {values['slope'] / count:.3f} | "
              f"{values['sigma'] / count * 1e3:.2f} | {math.sqrt(values['variance']) * 1e3:.2f} | "
              f"{values['variance'] / total * 100:.1f}% |")


def main():
    parser = argparse.ArgumentParser(description="Per-device noise and offset contributors of caebuf at tt.")
    parser.add_argument("figure", choices=("noise", "offset"))
    parser.add_argument("--schematic", action="store_true", help="the schematics even where there is a layout")
    arguments = parser.parse_args()
    try:
        if arguments.figure == "noise":
            noise(arguments.schematic)
        else:
            offset(arguments.schematic)
    except (ContributorError, RawFileError) as error:
        sys.exit(f"contributors: {error}")


if __name__ == "__main__":
    main()

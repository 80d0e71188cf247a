#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caebuf.rawfile import RawFileError, read_raw  # noqa: E402
from tools.sweeps import CROSSINGS  # noqa: E402

COMMON_MODES = (0.65, 0.9, 1.15)
STEP_LEVELS = (0.65, 1.15)
APPLICATION_LEVEL = 0.9
STOP_TIME = 20e-6
TIME_STEP = 20e-9
SETTLE_WINDOW = 4e-6
SETTLE_TOLERANCE = 1e-3

MOSFETS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
PASSIVES = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1")

TOP = "caebuf"
INPUT_BLOCK = "caebuf_rfc"
OUTPUT_BLOCK = "caebuf_output"
SWITCH_BLOCK = "caebuf_pd"
# the mode buffers and switches of caebuf_bias and caebuf_output
SWITCH_PREFIXES = ("xms", "xmf")
# a device under this drain current is off, as the parts switched in by FAST are in the default mode
OFF_CURRENT = 1e-9

HEADROOM_LIMITS = {
    "vdd_t": ("VDD - V(T)", 0.2),
    "vabp": ("V(VABP)", 0.1),
    "vdd_vabn": ("VDD - V(VABN)", 0.1),
    "t_vgn": ("V(T) - V(VGN)", 0.15),
    "m1b": ("V(P1) - V(S), M1b", 0.1),
    "m2b": ("V(P2) - V(S), M2b", 0.1),
    "float_p": ("I(MFP) / I(MFP + MFN)", 0.2),
}
FLOATING_BLOCK = "caebuf_classab"
# saturation margin that the design aims at for every amplifier device, a design aim and not a row
MARGIN_AIM = 0.05


class OperatingPointError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass
class Device:
    block: str
    path: str
    kind: str
    width: str
    length: str

    @property
    def probe(self):
        model = "sky130_fd_pr__" + ("nfet_01v8" if self.kind == "nfet" else "pfet_01v8")
        return f"@m.{self.path}.m{model}"


def read_corners(limits):
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OperatingPointError(f"{limits}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", ""), entry.get("cap", "")))
        except KeyError as missing:
            raise OperatingPointError(f"{limits}: a corner has no {missing}") from None
    if not corners:
        raise OperatingPointError(f"{limits}: no [[corner]] entries")
    return corners


def model_header(corner, pdk):
    # the same includes, in the same order, as the signoff run decks
    library = pdk / "sky130A" / "libs.tech" / "combined"
    res = corner.res or "nom"
    cap = corner.cap or "nom"
    rescap = f"res_{corner.res or 'typical'}__cap_{corner.cap or 'typical'}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = library / name
        if not path.is_file():
            raise OperatingPointError(f"corner {corner.name}: model file {path} is missing")
        lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return lines


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OperatingPointError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(folder):
    subcircuits = {}
    files = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise OperatingPointError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                if current in subcircuits:
                    raise OperatingPointError(f"{path}: subcircuit {current} is defined twice")
                subcircuits[current] = {"ports": words[2:], "instances": []}
                files[current] = path
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x":
                positional = [word for word in words if "=" not in word]
                params = dict(word.split("=", 1) for word in words if "=" in word)
                subcircuits[current]["instances"].append(
                    {"name": positional[0], "nodes": positional[1:-1], "model": positional[-1],
                     "params": params})
            elif current is not None and words[0][0] == "m":
                raise OperatingPointError(
                    f"{path}: {words[0]} is a bare MOSFET; only the kit's subcircuits are read")
        if current is not None:
            raise OperatingPointError(f"{path}: .subckt {current} has no .ends")
    return subcircuits, files


def collect_devices(subcircuits, name, path, block, found, used):
    used.add(name)
    for instance in subcircuits[name]["instances"]:
        model = instance["model"]
        child = f"{path}.{instance['name']}"
        if model in subcircuits:
            collect_devices(subcircuits, model, child, block or model, found, used)
        elif model in MOSFETS:
            if len(instance["nodes"]) != 4:
                raise OperatingPointError(f"{child}: a MOSFET needs four nodes")
            params = instance["params"]
            found.append(Device(block or name, child, MOSFETS[model], params.get("w", "?"),
                                params.get("l", "?")))
        elif not model.startswith(PASSIVES):
            raise OperatingPointError(f"{child}: model {model} is neither a block nor a kit device")
    return found


def block_instance(subcircuits, block):
    names = [item["name"] for item in subcircuits[TOP]["instances"] if item["model"] == block]
    if len(names) != 1:
        raise OperatingPointError(f"{TOP} holds {len(names)} instances of {block}, not one")
    return names[0]


def find_instance(subcircuits, block, name):
    for item in subcircuits[block]["instances"]:
        if item["name"] == name:
            return item
    raise OperatingPointError(f"{block} has no instance {name}")


class Design:
    def __init__(self, root, fast=False):
        self.fast = fast
        self.subcircuits, self.files = read_subcircuits(root / "spice")
        if TOP not in self.subcircuits:
            raise OperatingPointError(f"{root / 'spice'}: no subcircuit {TOP}")
        used = set()
        self.devices = collect_devices(self.subcircuits, TOP, "xdut", None, [], used)
        self.includes = sorted({self.files[name] for name in used})
        self.application = root / "benches" / "application.spice"
        if not self.application.is_file():
            raise OperatingPointError(f"{self.application} is missing")

        top_nets = {node for item in self.subcircuits[TOP]["instances"] for node in item["nodes"]}
        for net in ("t", "vgn", "vabp", "vabn"):
            if net not in top_nets:
                raise OperatingPointError(f"{TOP} has no net {net.upper()}")

        # M1b and M2b drain and tail nodes, as drawn
        rfc = block_instance(self.subcircuits, INPUT_BLOCK)
        half_1 = find_instance(self.subcircuits, INPUT_BLOCK, "xm1b")["nodes"]
        half_2 = find_instance(self.subcircuits, INPUT_BLOCK, "xm2b")["nodes"]
        if half_1[2] != half_2[2]:
            raise OperatingPointError(f"{INPUT_BLOCK}: XM1B and XM2B have different sources")
        self.nodes = {
            "out": "v(out)", "inn": "v(inn)",
            "t": "v(xdut.t)", "vgn": "v(xdut.vgn)", "vabp": "v(xdut.vabp)",
            "vabn": "v(xdut.vabn)",
            "p1": f"v(xdut.{rfc}.{half_1[0]})", "p2": f"v(xdut.{rfc}.{half_2[0]})",
            "s": f"v(xdut.{rfc}.{half_1[2]})",
        }
        # the floating source, whose pmos must keep part of the branch current
        floating = block_instance(self.subcircuits, FLOATING_BLOCK)
        self.floating = (f"xdut.{floating}.xmfp", f"xdut.{floating}.xmfn")
        paths = {device.path for device in self.devices}
        if not set(self.floating) <= paths:
            raise OperatingPointError(f"{FLOATING_BLOCK} has no XMFP and XMFN")
        self.step_devices = [device for device in self.devices if device.block == INPUT_BLOCK
                             and device.path.split(".")[-1] in ("xm1b", "xm2b")]
        self.output_devices = [device for device in self.devices if device.block == OUTPUT_BLOCK]
        if not {device.kind for device in self.output_devices} == {"nfet", "pfet"}:
            raise OperatingPointError(f"{OUTPUT_BLOCK} needs both an nfet and a pfet")

    def deck(self, corner, level, pdk, raw_name, step=False):
        lines = [f"caebuf operating point, {corner.name}, "
                 + (f"INN at {level:g} V, INP at {APPLICATION_LEVEL:g} V" if step
                    else f"INP and input at {level:g} V")]
        lines += model_header(corner, pdk)
        lines += [f".include {path}" for path in self.includes]
        lines += [f".include {self.application}", ""]
        lines += [
            "vdd vdd 0 {vdd}",
            "vbias bias_supply 0 {vdd}",
            "iref bias_supply iref 1u",
            "ven en_source 0 {vdd}",
            "ren en_source en 1k",
            "vfast fast 0 " + ("{vdd}" if self.fast else "0"),
        ]
        if step:
            # the first instant of a step: OUT has not moved yet, so INN sits at the input
            # level while INP stays at rest, and the loop is open
            lines += [
                f"vref ref_source 0 {APPLICATION_LEVEL:g}",
                "rref ref_source vref 1k",
                f"vsrc vsrc 0 {level:g}",
                "rsrc vsrc inn 1k",
                "rload out vref 100k",
            ]
        else:
            lines += [
                f"vref ref_source 0 {level:g}",
                "rref ref_source vref 1k",
                f"vsrc vsrc 0 {level:g}",
                "rsrc vsrc input 1k",
                "xapp input inn out vref application",
            ]
        lines += [
            "xdut vdd 0 vref inn out en iref fast caebuf",
            "cload out 0 10p",
            "",
            ".control",
            "set num_threads=1",
        ]
        saves = list(self.nodes.values()) + ["i(vdd)"]
        for device in self.devices:
            saves += [f"{device.probe}[vds]", f"{device.probe}[vdsat]", f"{device.probe}[id]"]
        lines += [f"save {name}" for name in saves]
        lines += [f"tran {TIME_STEP:g} {STOP_TIME:g}", f"write {raw_name}", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def final_value(raw, name, label):
    try:
        values = raw[name]
    except RawFileError as error:
        raise OperatingPointError(f"{label}: {error}") from None
    return float(values[-1])


def simulate(design, corner, level, folder, pdk, step=False):
    stem = ("step_" if step else "") + f"inn_{level:g}".replace(".", "p")
    raw_path = folder / f"{stem}.raw"
    raw_path.unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(design.deck(corner, level, pdk, raw_path.name, step))
    label = f"{corner.name}, INN {level:g} V" + (", open loop" if step else "")

    with open(folder / f"{stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{stem}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise OperatingPointError(f"{label}: ngspice exited with {result.returncode}, see {folder / stem}.log")
    for line in text.splitlines():
        if re.search(r"\berror\b|timestep too small|not available|no such vector", line, re.I):
            raise OperatingPointError(f"{label}: ngspice says {line.strip()!r}")

    try:
        raw = read_raw(raw_path)
    except RawFileError as error:
        raise OperatingPointError(f"{label}: {error}") from None
    time = raw.time
    if time[-1] < STOP_TIME * (1 - 1e-6):
        raise OperatingPointError(f"{label}: the transient ended at {time[-1]:.3g} s, before {STOP_TIME:g} s")

    # the last values stand for the operating point only if the circuit has stopped moving
    window = time >= time[-1] - SETTLE_WINDOW
    for key, name in design.nodes.items():
        trace = raw[name][window]
        if trace.max() - trace.min() > SETTLE_TOLERANCE:
            raise OperatingPointError(
                f"{label}: {name} still moves by {1e3 * (trace.max() - trace.min()):.2f} mV "
                f"over the last {SETTLE_WINDOW * 1e6:g} us")

    values = {key: final_value(raw, name, label) for key, name in design.nodes.items()}
    values["idd"] = -final_value(raw, "i(vdd)", label)
    for device in design.devices:
        values[device.path] = {
            "vds": abs(final_value(raw, f"v({device.probe}[vds])", label)),
            "vdsat": abs(final_value(raw, f"v({device.probe}[vdsat])", label)),
            "id": abs(final_value(raw, f"i({device.probe}[id])", label)),
        }
    raw_path.unlink()
    return values


def run_corner(design, corner, build, pdk):
    folder = build / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    results = {level: simulate(design, corner, level, folder, pdk) for level in COMMON_MODES}
    for level in STEP_LEVELS:
        results[("step", level)] = simulate(design, corner, level, folder, pdk, step=True)
    return results


def headroom(values, vdd, floating):
    pmos, nmos = (values[path]["id"] for path in floating)
    return {
        "float_p": pmos / (pmos + nmos),
        "vdd_t": vdd - values["t"],
        "vabp": values["vabp"],
        "vdd_vabn": vdd - values["vabn"],
        "t_vgn": values["t"] - values["vgn"],
        "m1b": values["p1"] - values["s"],
        "m2b": values["p2"] - values["s"],
    }


def flagged(text, fails):
    return f"{text} **fail**" if fails else text


def volts(value, limit):
    # a value just under its limit gets a fourth digit, so that it does not print as the limit
    text = f"{value:.3f}"
    if value < limit <= float(text):
        text = f"{value:.4f}"
    return text


def condition_row(key, level, points, corners, failures, where, floating):
    label, limit = HEADROOM_LIMITS[key]
    cells = []
    for corner in corners:
        value = headroom(points[corner.name], corner.vdd, floating)[key]
        fails = value < limit
        if fails:
            failures.append(f"{label} is {volts(value, limit)} V at {corner.name}, {where}")
        cells.append(flagged(volts(value, limit), fails))
    return f"| {level:g} | {label} | {limit:g} | " + " | ".join(cells) + " |"


def is_switch(device):
    return device.block == SWITCH_BLOCK or device.path.split(".")[-1].startswith(SWITCH_PREFIXES)


def device_name(device):
    return device.path.split(".", 2)[-1].upper()


def table_section(title, text, columns, names, rows):
    """A section: its heading, a paragraph, and a table whose last columns are the corners."""
    return [f"## {title}", "", text, "",
            "| " + " | ".join(list(columns) + list(names)) + " |",
            "|---" * (len(columns) + len(names)) + "|", *rows, ""]


def ngspice_version():
    try:
        banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as error:
        raise OperatingPointError(f"ngspice cannot be started: {error}") from None
    match = re.search(r"ngspice-(\S+)", banner)
    if not match:
        raise OperatingPointError("ngspice -v does not name its version")
    return match.group(1)


def report(design, corners, results, version, crossings=False):
    names = [corner.name for corner in corners]
    failures = []
    out = []

    target = "doc/operating_points_fast.md" if design.fast else "doc/operating_points.md"
    where = "the five corners of signoff/caebuf.limits.toml"
    if crossings:
        where += " and the crossings of tools/sweeps.py"
    out.append(
        f"Written by tools/operating_points.py through `make {target}`. The figures "
        f"are from the schematic: ngspice {version} ran the caebuf top cell, with no wiring "
        f"between its blocks, in the application circuit at {where}, "
        f"and each figure is the final value of a {STOP_TIME * 1e6:g} us transient that has "
        "reached a steady state.")
    out.append("")
    out.append("# Operating points, " + ("fast mode" if design.fast else "default mode"))
    out.append("")
    out.append("FAST is " + ("at VDD, so every bias current runs at 2 uA per unit." if design.fast
                             else "at VSS, so every bias current runs at 1 uA per unit."))
    out.append("")
    out.append(
        "The macro is simulated in its application, an inverting gain of -1 with two 100 kohm "
        "res_high_po resistors, 10 pF on OUT, EN at VDD and 1 uA into IREF. INP and the input "
        "source are set to the same level, so OUT and INN settle at that level and the input "
        "pair sees it as its common mode, as a follower would. Three levels are run at every "
        f"corner, {', '.join(f'{level:g}' for level in COMMON_MODES[:-1])} and {COMMON_MODES[-1]:g} V, "
        f"and {APPLICATION_LEVEL:g} V "
        "is the application at rest. A run fails unless every node read here moves by less than "
        f"{SETTLE_TOLERANCE * 1e3:g} mV over the last {SETTLE_WINDOW * 1e6:g} us.")
    out.append("")
    out.append("| Corner | Process | VDD (V) | Temperature (C) |")
    out.append("|---|---|---|---|")
    for corner in corners:
        out.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} |")
    out.append("")

    # headroom
    rows = []
    for level in COMMON_MODES:
        cells = [f"{results[corner.name][level]['inn']:.3f}" for corner in corners]
        rows.append(f"| {level:g} | V(INN) | | " + " | ".join(cells) + " |")
        points = {corner.name: results[corner.name][level] for corner in corners}
        rows += [condition_row(key, level, points, corners, failures, f"level {level:g} V",
                               design.floating)
                 for key in HEADROOM_LIMITS]

    # input stage at the first instant of a step
    step_rows = []
    step_margins = []
    for level in STEP_LEVELS:
        points = {corner.name: results[corner.name][("step", level)] for corner in corners}
        where = f"INN at {level:g} V with INP at {APPLICATION_LEVEL:g} V"
        step_rows += [condition_row(key, level, points, corners, failures, where,
                                    design.floating)
                      for key in ("m1b", "m2b")]
        for device in design.step_devices:
            cells = []
            for corner in corners:
                point = points[corner.name][device.path]
                if point["id"] < OFF_CURRENT:
                    cells.append("off")
                    continue
                margin = point["vds"] - point["vdsat"]
                step_margins.append((margin, device, corner.name, f"step to {level:g}"))
                cells.append(flagged(f"{1e3 * margin:.0f}", margin < 0))
                if margin < 0:
                    failures.append(f"{device_name(device)} is out of saturation by "
                                    f"{-1e3 * margin:.0f} mV at {corner.name}, {where}")
            step_rows.append(f"| {level:g} | saturation margin of {device_name(device)} (mV) | 0 | "
                             + " | ".join(cells) + " |")

    # idle current
    current_rows = []
    for kind in ("pfet", "nfet"):
        devices = [device for device in design.output_devices if device.kind == kind]
        label = ", ".join(device.path.split(".")[-1].upper() for device in devices)
        cells = [f"{1e6 * sum(results[c.name][APPLICATION_LEVEL][d.path]['id'] for d in devices):.2f}"
                 for c in corners]
        current_rows.append(f"| Drain current of {label} | " + " | ".join(cells) + " |")
    cells = [f"{1e6 * results[c.name][APPLICATION_LEVEL]['idd']:.2f}" for c in corners]
    current_rows.append("| VDD pin current | " + " | ".join(cells) + " |")

    # saturation
    saturation_rows = []
    other_levels = []
    least_margins = []
    for device in design.devices:
        switch = is_switch(device)
        cells = []
        margins = []
        for corner in corners:
            point = results[corner.name][APPLICATION_LEVEL][device.path]
            if not switch and point["id"] < OFF_CURRENT:
                cells.append("off")
                continue
            margin = point["vds"] - point["vdsat"]
            fails = margin < 0 and not switch
            if fails:
                failures.append(f"{device_name(device)} of {device.block} is out of saturation by "
                                f"{-1e3 * margin:.0f} mV at {corner.name}, level {APPLICATION_LEVEL:g} V")
            cells.append(flagged(f"{1e3 * margin:.0f}", fails))
            margins.append((margin, corner.name, APPLICATION_LEVEL))
            for level in COMMON_MODES:
                if level == APPLICATION_LEVEL or switch:
                    continue
                other = results[corner.name][level][device.path]
                if other["id"] < OFF_CURRENT:
                    continue
                other_margin = other["vds"] - other["vdsat"]
                margins.append((other_margin, corner.name, level))
                if other_margin < 0:
                    other_levels.append((device, corner.name, level, other_margin))
                    failures.append(f"{device_name(device)} of {device.block} is out of saturation by "
                                    f"{-1e3 * other_margin:.0f} mV at {corner.name}, level {level:g} V")
        least = "" if switch or not margins else f"{1e3 * min(margins)[0]:.0f}"
        if not switch:
            least_margins += [(margin, device, name, level) for margin, name, level in margins]
        saturation_rows.append(f"| {device.block} | {device_name(device)} | {device.kind} | {device.width} / "
                               f"{device.length} | {least} | " + " | ".join(cells) + " |")

    out.append("## Result")
    out.append("")
    if failures:
        out.append(f"{len(failures)} conditions fail:")
        out.append("")
        out += [f"- {text}" for text in failures]
    else:
        out.append("Every headroom condition holds at every corner and level, and every amplifier "
                   "device is saturated.")
    least, device, name, level = min(least_margins, key=lambda entry: entry[0])
    out.append("")
    out.append(f"The least saturation margin of an amplifier device over every corner and level is "
               f"{1e3 * least:.0f} mV, in {device_name(device)} of {device.block} at {name}, "
               f"level {level:g} V.")
    least_step, device, name, level = min(step_margins, key=lambda entry: entry[0])
    out.append(f"At the first instant of a step the least margin of the conducting input half is "
               f"{1e3 * least_step:.0f} mV, in {device_name(device)} at {name}, {level} V.")
    least_margins += [(margin, device, name, level) for margin, device, name, level in step_margins]
    out.append("")
    thin = [entry for entry in least_margins if 0 <= entry[0] < MARGIN_AIM]
    if thin:
        out.append(f"Under the {1e3 * MARGIN_AIM:.0f} mV that the design aims at: " + "; ".join(
            f"{device_name(d)} of {d.block}, {1e3 * m:.0f} mV at {n}, "
            + (f"level {lv:g} V" if isinstance(lv, float) else f"{lv} V")
            for m, d, n, lv in sorted(thin, key=lambda entry: entry[0])) + ".")
    else:
        out.append(f"Every amplifier device keeps the {1e3 * MARGIN_AIM:.0f} mV that the design aims at.")
    out.append("")

    out += table_section(
        "Headroom",
        "Voltages are in volts. The level is that of INP and the input source, and the "
        "V(INN) row gives the voltage that INN reached at each corner. I(MFP) / I(MFP + MFN) "
        "is the share of the floating source's current that its pmos carries: below about "
        "0.2 the pmos is near cut-off and node A becomes a slow pole of the recycling path.",
        ("Level", "Condition", "At least"), names, rows)

    out += table_section(
        "Input stage during a step",
        "At the first instant of a 0.5 V input step the output has not moved, so INN sits at the "
        f"new input level while INP stays at {APPLICATION_LEVEL:g} V and the whole tail current "
        "flows in one side of the pair. These runs hold INN at the level through 1 kohm with the "
        "feedback network removed, and OUT rails against 100 kohm to the reference.",
        ("INN (V)", "Condition", "At least"), names, step_rows)

    out += table_section(
        "Output idle current",
        f"The idle current is the drain current of the output devices of {OUTPUT_BLOCK}, read from "
        "each device's [id] in the kit's inner model, at the application's rest "
        f"({APPLICATION_LEVEL:g} V). The VDD pin current of the whole macro is given beside it. "
        "Currents are in uA.",
        ("Current",), names, current_rows)

    out += table_section(
        "Saturation margins",
        "The margin is |Vds| - |Vdsat| in mV, from [vds] and [vdsat] of each device's inner model, "
        f"at the application's rest ({APPLICATION_LEVEL:g} V) at each corner, and the least over "
        f"every corner and all three levels. A negative margin fails. The devices "
        f"of {SWITCH_BLOCK} are switches and logic, fully on or off in operation, and are listed "
        "without a flag. The slew-recovery clamp XMCA of caebuf_classab is off at rest and "
        "conducts only in a falling slew.",
        ("Block", "Device", "Type", "W / L (um)", "Least"), names, saturation_rows)
    if other_levels:
        out.append("Amplifier devices out of saturation at the other levels, margin in mV:")
        out.append("")
        out.append("| Block | Device | Corner | Level (V) | Margin |")
        out.append("|---|---|---|---|---|")
        for device, corner_name, level, margin in other_levels:
            out.append(f"| {device.block} | {device_name(device)} | {corner_name} | {level:g} | "
                       f"{1e3 * margin:.0f} **fail** |")
    else:
        out.append(f"Every amplifier device is also saturated at "
                   f"{' and '.join(f'{level:g}' for level in COMMON_MODES if level != APPLICATION_LEVEL)} V.")
    out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Operating-point tables of caebuf at every corner.")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root (default: this checkout)")
    parser.add_argument("--output", type=Path, default=Path("doc/operating_points.md"))
    parser.add_argument("--build", type=Path, default=Path("build/operating_points"))
    parser.add_argument("--jobs", type=int, choices=range(1, 9), default=2)
    parser.add_argument("--fast", action="store_true", help="FAST high")
    parser.add_argument("--crossings", action="store_true",
                        help="add the crossings of tools/sweeps.py as corners")
    arguments = parser.parse_args()

    root = arguments.root.resolve()
    output = arguments.output if arguments.output.is_absolute() else root / arguments.output
    build = arguments.build if arguments.build.is_absolute() else root / arguments.build
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    try:
        version = ngspice_version()
        corners = read_corners(root / "signoff" / "caebuf.limits.toml")
        if arguments.crossings:
            names = {corner.name for corner in corners}
            corners += [Corner(name, process, vdd, temp, rc, rc)
                        for name, process, vdd, temp, rc in CROSSINGS if name not in names]
        design = Design(root, arguments.fast)
        build.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            folder = build / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(
                "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {corner.name: pool.submit(run_corner, design, corner, build, pdk)
                       for corner in corners}
        results = {}
        errors = []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (OperatingPointError, OSError) as error:
                errors.append(str(error))
        if errors:
            raise OperatingPointError("\n".join(errors))

        text = report(design, corners, results, version, arguments.crossings)
    except OperatingPointError as error:
        print(f"operating_points: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    print(f"operating_points: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

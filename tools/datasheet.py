#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caebuf.corners import worst  # noqa: E402
from caebuf.netlists import description, source as netlist_source  # noqa: E402

MODELS_RUN = "build/signoff/caebuf"
CORE_RUN = "build/signoff/caebuf_core"
MACRO_RUN = "build/signoff/caebuf_macro"
LIMITS = "signoff/caebuf.limits.toml"
CONFIG = "signoff/caebuf.toml"
CORE_CONFIG = "signoff/caebuf_core.toml"
MACRO_CONFIG = "signoff/caebuf_macro.toml"
LEF = "build/layout/caebuf.lef"
ANTENNA_LOG = "build/antenna/antenna.log"
PENDING = "signoff/pending"
MISMATCH = "doc/mismatch.md"
CROSSINGS = "doc/crossings.md"
MODELS_COMMAND = "`signoff run signoff/caebuf.toml`"
CORE_COMMAND = "`signoff run signoff/caebuf_core.toml`"
MACRO_COMMAND = "`signoff run signoff/caebuf_macro.toml`"

MODEL_PARAMETERS = (
    ("a0_db", "Open-loop gain A0", "dB"),
    ("gbw_mhz", "Gain-bandwidth product", "MHz"),
    ("p2_mhz", "Second pole p2 (bound: not placed by the data, at the top of its range)", "MHz"),
    ("zero_mhz", "Zero, as fitted", "MHz"),
    ("slew_rise_v_us", "Slew rate SR+", "V/us"),
    ("slew_fall_v_us", "Slew rate SR-", "V/us"),
    ("mirror_ns", "Summing mirror time constant", "ns"),
    ("vos_mv", "V(INP) - V(INN) with OUT held at 0.9 V", "mV"),
    ("noise_white_nv", "White input noise density", "nV/rtHz"),
    ("flicker_corner_khz", "Flicker noise corner", "kHz"),
    ("flicker_slope", "Flicker noise slope", ""),
    ("model_rise_us", "0.1% settling of the rising step, model", "us"),
    ("model_fall_us", "0.1% settling of the falling step, model", "us"),
    ("transistor_rise_us", "0.1% settling of the rising step, transistors", "us"),
    ("transistor_fall_us", "0.1% settling of the falling step, transistors", "us"),
    ("settle_error_pct", "Settling-time error of the model", "%"),
    ("small_settle_error_pct", "Settling-time error of the model, 0.25 V step", "%"),
    ("frame_error_lsb", "Worst frame settling error, 10-bit LSB", "LSB"),
    ("noise_uvrms", "Output noise over the ADC band", "uVrms"),
)
# the project's own rows of the characterisation table, each with the end of its range that is worst
CHARACTERISATION = (
    ("psrr_1k", "min"),
    ("psrr_100k", "min"),
    ("slew_rise", "min"),
    ("slew_fall", "min"),
    ("current_source", "min"),
    ("current_sink", "min"),
    ("en_rise", "max"),
    ("en_fall", "min"),
    ("fast_rise", "max"),
    ("fast_fall", "min"),
    ("iref_voltage", "max"),
)
MODE_LABEL = re.compile(r"(\w+) fast=([01])(?:\.0)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DatasheetError(RuntimeError):
    pass


def number(value):
    if value == 0:
        return "0"
    return f"{value:#.4g}".removesuffix(".")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# rows

def read_rows(root):
    """The locked rows of the specification, then the project's own rows of the same run.

    The characterisation rows are left out, since they have a table of their own."""
    rows = tomllib.loads((root / LIMITS).read_text()).get("spec", [])
    own = [row for row in tomllib.loads((root / CONFIG).read_text()).get("spec", [])
           if row["name"] not in dict(CHARACTERISATION)]
    return rows + [dict(row, own=True) for row in own]


def read_values(values, run):
    figures = {}
    with values.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            figures.setdefault(record["row"], {})[record["where"]] = (
                float(record["value"]), netlist_source(record["netlist"], run))
    return figures


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "none"
    return f"{text} (own)" if row.get("own") and text != "none" else text


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def judge(row, found):
    """Worst figure of a row over its corners and samples, as (where, value, source, status)."""
    stretch = " (stretch)" if row.get("stretch") else ""
    if not found:
        return None, None, None, f"not measured{stretch}"

    # the rows without a limit print an error, an excursion or a noise, so their greatest
    # figure is the worst
    sense = "min" if "min" in row else "max"
    where, value = worst({label: figure for label, (figure, _) in found.items()}, sense)
    source = found[where][1]
    if row["figure"].startswith("model."):
        source = f"model fitted from the {source}"
    if "min" not in row and "max" not in row:
        return where, value, source, f"no limit{stretch}"

    met = within(row, value)
    missing = ""
    if "samples" in row and "sigma" not in row.get("statistic", "") \
            and len(found) < row["samples"]:
        met = False
        missing = f", {row['samples'] - len(found)} of {row['samples']} samples unmeasured"
    return where, value, source, ("met" if met else "missed") + stretch + missing


# inputs

def read_report(run, name):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run `signoff run signoff/{name}.toml` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not {name}")
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path} has no spec check")
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    report["date"] = stamp.strftime("%Y-%m-%d %H:%M UTC")
    return report


def read_figures(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return read_values(path, run)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None


def read_pending(path):
    items = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(maxsplit=1)
        items[key] = reason[0].strip() if reason else ""
    return items


def pending_reason(pending, config, name):
    for key in (f"{config}:spec:{name}", name):
        if key in pending:
            return pending[key]
    return None


def corner_names(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise DatasheetError("no [[corner]] in the configuration")
    return names


def read_model_log(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def netlist_sentence(run):
    return f"on the {description(run)}"


def read_lef(path):
    """Size and pins of the macro's LEF abstract, as {'size': (w, h), 'pins': [...]}."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make layout first")
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise DatasheetError(f"{path} has no SIZE")
    pins = []
    for match in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        name, body = match.groups()
        fields = {key: re.search(rf"{key}\s+(\S+)\s*;", body) for key in ("DIRECTION", "USE", "LAYER")}
        rect = re.search(r"RECT\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*;", body)
        if not rect or not all(fields.values()):
            raise DatasheetError(f"{path}: pin {name} lacks a direction, use, layer or rectangle")
        pins.append({"name": name, **{key.lower(): value.group(1) for key, value in fields.items()},
                     "rect": tuple(float(value) for value in rect.groups())})
    if not pins:
        raise DatasheetError(f"{path} has no PIN")
    return {"size": (float(size.group(1)), float(size.group(2))), "pins": pins}


def read_antenna(path):
    text = path.read_text() if path.is_file() else ""
    counts = re.findall(r"^antenna feedback: (\d+)$", text, re.M)
    if len(counts) != 1:
        raise DatasheetError(f"{path} holds no antenna count; run make antenna first")
    return int(counts[0])


# generated blocks

def corner_definitions(limits):
    lines = []
    for corner in limits.get("corner", []):
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"resistors {passives}, capacitors {corner['cap']}"
        lines.append((corner["name"], corner["process"], f"{corner['vdd']:g}",
                      f"{corner['temp']:g}", passives))
    if not lines:
        raise DatasheetError(f"{LIMITS} has no [[corner]]")
    return table(("Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"),
                 lines)


def characteristics(rows, figures, report, pending):
    run = f"{MODELS_COMMAND}, {report['date']}"
    lines = []
    for row in rows:
        found = figures.get(row["name"])
        reported = report["figures"].get(f"spec.{row['name']}")
        where, value, source, status = judge(row, found)
        if value is None:
            if reported is not None:
                raise DatasheetError(f"row {row['name']}: report.json has a figure that "
                                     f"values.csv lacks, so the two are from different runs")
            if pending_reason(pending, "caebuf", row["name"]) is None:
                raise DatasheetError(f"row {row['name']} has no figure and no entry in {PENDING}")
            lines.append((row["about"], limit_text(row), "none", row["unit"], "", "", run, status))
            continue

        if reported is None:
            raise DatasheetError(f"row {row['name']}: report.json has no figure spec.{row['name']}")
        if ("min" in row or "max" in row) and not math.isclose(reported, value, rel_tol=1e-4):
            raise DatasheetError(f"row {row['name']}: {value:g} in values.csv against {reported:g} "
                                 f"in report.json, so the two are from different runs")
        if status.startswith("missed") and pending_reason(pending, "caebuf", row["name"]) is None:
            raise DatasheetError(f"row {row['name']} is missed and has no reason in {PENDING}")
        lines.append((row["about"], limit_text(row), number(value), row["unit"], where, source,
                      run, status))

    header = ("Row", "Limit", "Worst", "Unit", "Where", "Source", "Run", "Status")
    return (f"Worst figure of each row of the specification over its corners and samples, from "
            f"{MODELS_COMMAND} of {report['date']}, {report['netlists']}.\n\n"
            + table(header, lines))


def corner_table(rows, figures, corners, report):
    lines = []
    for row in rows:
        if "samples" in row or "corners" in row:
            continue
        found = {where.split()[0]: figure for where, figure in figures.get(row["name"], {}).items()}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}")
        lines.append((row["about"], row["unit"],
                      *(number(found[corner][0]) for corner in corners)))

    return (f"Figures of the rows that are judged at every corner, from {MODELS_COMMAND} of "
            f"{report['date']}, {report['netlists']}. The model rows come from the "
            f"model fitted at each corner.\n\n" + table(("Row", "Unit", *corners), lines))


def by_mode(name, found, corners):
    """Figures of a row as {mode: {corner: (value, source)}}, from labels such as 'tt fast=1'.

    A row whose labels are bare corners (the FAST thresholds, one ramp through both modes)
    comes back as {None: {corner: (value, source)}}."""
    if found and all(" " not in where for where in found):
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise DatasheetError(f"row {name} has no figure at {', '.join(missing)}")
        return {None: found}
    modes = {0: {}, 1: {}}
    for where, figure in found.items():
        match = MODE_LABEL.fullmatch(where)
        if not match:
            raise DatasheetError(f"row {name}: {where!r} does not name a corner and a mode")
        modes[int(match.group(2))][match.group(1)] = figure
    for mode, figures in modes.items():
        missing = [corner for corner in corners if corner not in figures]
        if missing:
            raise DatasheetError(f"row {name} has no figure at {', '.join(missing)} with fast={mode}")
    return modes


def characterisation_table(config, figures, report, corners):
    rows = {row["name"]: dict(row, own=True) for row in config.get("spec", [])}
    lines = []
    for name, sense in CHARACTERISATION:
        if name not in rows:
            raise DatasheetError(f"{CONFIG} has no row {name}")
        cells = []
        sources = set()
        for figures_of_mode in by_mode(name, figures.get(name, {}), corners).values():
            where, value = worst({corner: figures_of_mode[corner][0] for corner in corners}, sense)
            cells += [number(value), where]
            sources |= {source for _, source in figures_of_mode.values()}
        # a row of one ramp through both modes leaves the fast-mode cells empty
        cells += [""] * (4 - len(cells))
        lines.append((rows[name]["about"], limit_text(rows[name]), rows[name]["unit"], *cells,
                      ", ".join(sorted(sources))))

    return (f"Worst figure of each row over the five corners in either mode, from "
            f"{MODELS_COMMAND} of {report['date']}, {report['netlists']}. "
            f"The worst is the lowest rejection, slew rate, current limit and falling threshold, "
            f"and the highest rising threshold and IREF voltage. A FAST threshold is one ramp from "
            f"the default mode into the fast mode and back, so it has no column of its own in "
            f"the fast mode.\n\n"
            + table(("Row", "Limit", "Unit", "Default mode", "Where", "Fast mode", "Where", "Source"),
                    lines))


def model_table(run, corners, report):
    logs = {corner: read_model_log(run / "spec" / "model" / corner / "command.log")
            for corner in corners}
    lines = []
    for name, about, unit in MODEL_PARAMETERS:
        missing = [corner for corner in corners if name not in logs[corner]]
        if missing:
            raise DatasheetError(f"the model bench printed no {name} at {', '.join(missing)}")
        values = [logs[corner][name] for corner in corners]
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"the model bench printed {name} = {values} over {corners}")
        cells = [number(value) for value in values]
        if name == "p2_mhz":
            flags = [logs[corner].get("p2_bound") for corner in corners]
            if any(flag not in (0.0, 1.0) for flag in flags):
                raise DatasheetError(f"the model bench printed p2_bound = {flags} over {corners}")
            cells = [f"{cell} (bound)" if flag else cell for cell, flag in zip(cells, flags)]
        lines.append((about, unit, *cells))

    return (f"Parameters fitted by the model bench of {MODELS_COMMAND} of {report['date']} at "
            f"each corner, from block benches {report['netlists']}, and the "
            f"figures of the model run with them.\n\n"
            + table(("Parameter", "Unit", *corners), lines))


def block_table(config, figures, report, command, what):
    corners = corner_names(config)
    lines = []
    for row in config.get("spec", []):
        # a row at one setting of a parameter (fast = 1) is labelled "tt fast=1"
        found = {where.split()[0]: value for where, value in figures.get(row["name"], {}).items()}
        if len(found) != len(figures.get(row["name"], {})):
            raise DatasheetError(f"row {row['name']} of {command} has more than one figure a corner")
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise DatasheetError(f"row {row['name']} of {command} has no figure at "
                                 f"{', '.join(missing)}")
        if f"spec.{row['name']}" not in report["figures"]:
            raise DatasheetError(f"row {row['name']} of {command}: report.json has no figure")
        met = all(within(row, found[corner][0]) for corner in corners)
        lines.append((row["cell"], row["about"], limit_text(row), row["unit"],
                      *(number(found[corner][0]) for corner in corners),
                      "met" if met else "missed"))

    return (f"Rows of {what}, on the netlist that Magic extracts from its layout, from "
            f"{command} of {report['date']}. The limits are the project's own (Hand "
            f"calculations, Design values of the block benches).\n\n"
            + table(("Cell", "Row", "Limit", "Unit", *corners, "Status"), lines))


def area_table(config, report, lef, antenna):
    cells = config.get("library", {}).get("cells", [])
    if "caebuf" not in cells:
        raise DatasheetError(f"{MACRO_CONFIG} does not list the macro")
    items = {check: {item["name"]: item["status"] for item in report["checks"].get(check, {})
                     .get("items", [])} for check in ("drc", "lvs", "lef")}
    # the lef check judges the macro's abstract in parts (caebuf/size, caebuf/pins, ...)
    parts = {name: status for name, status in items["lef"].items() if name.startswith("caebuf/")}
    if not parts:
        raise DatasheetError("the macro's report has no lef item for caebuf")
    failed = sorted(name for name, status in parts.items() if status != "pass")
    lef_status = "pass" if not failed else "fail (" + ", ".join(failed) + ")"
    lines = []
    for cell in cells:
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise DatasheetError(f"the macro's report has no {cell}.area_um2")
        missing = [check for check in ("drc", "lvs") if cell not in items[check]]
        if missing:
            raise DatasheetError(f"the macro's report has no {' or '.join(missing)} item for {cell}")
        name = "caebuf (the macro)" if cell == "caebuf" else cell
        lines.append((name, f"{area:.0f}", items["drc"][cell], items["lvs"][cell],
                      lef_status if cell == "caebuf" else ""))
    width, height = lef["size"]
    antenna_text = "none" if antenna == 0 else f"{antenna} feedback entries"
    return (f"Area of each cell as the lvs check measures it, with the DRC, LVS and LEF results, "
            f"from {MACRO_COMMAND} of {report['date']}. The macro's outline in its LEF is "
            f"{width:g} um by {height:g} um. Antenna violations found by `make antenna` on the "
            f"macro: {antenna_text}.\n\n"
            + table(("Cell", "Area (um^2)", "DRC", "LVS", "LEF"), lines))


def pin_table(lef):
    width, height = lef["size"]
    lines = []
    for pin in lef["pins"]:
        x1, y1, x2, y2 = pin["rect"]
        if y1 == 0:
            edge, at = "bottom", f"x {x1:g} to {x2:g}"
        elif y2 == height:
            edge, at = "top", f"x {x1:g} to {x2:g}"
        elif x1 == 0:
            edge, at = "left", f"y {y1:g} to {y2:g}"
        elif x2 == width:
            edge, at = "right", f"y {y1:g} to {y2:g}"
        else:
            raise DatasheetError(f"pin {pin['name']} does not reach the macro's edge")
        lines.append((pin["name"], pin["direction"].lower(), pin["use"].lower(), pin["layer"],
                      edge, at))
    return (f"Pins of the LEF abstract that `make layout` writes ({LEF}), in um from the macro's "
            f"lower left corner.\n\n"
            + table(("Pin", "Direction", "Use", "Layer", "Edge", "Position on the edge (um)"), lines))


def pending_table(pending):
    if not pending:
        return "signoff/pending lists no open item."
    return table(("Item", "Reason"), [(f"`{key}`", reason) for key, reason in pending.items()])


def tables_of(text):
    found = []
    current = []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            current.append(line)
        elif current:
            found.append("\n".join(current))
            current = []
    return found


def provenance(text, path):
    first = text.strip().split("\n\n", 1)[0]
    match = re.match(r"Written by \S+ through (`[^`]+`)\. (.*)", first, re.S)
    if not match:
        raise DatasheetError(f"{path} does not begin by naming the run that wrote it")
    return match.group(1), match.group(2).strip()


def copied(path, title, keep):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    command, run = provenance(text, path)
    tables = tables_of(text)
    if len(tables) < keep:
        raise DatasheetError(f"{path} holds {len(tables)} tables, fewer than {keep}")
    return (f"Copied from [{title}]({path.name}), which {command} writes. {run}\n\n"
            + "\n\n".join(tables[:keep]))


def crossings_block(path):
    text = path.read_text() if path.is_file() else ""
    result = re.search(r"^## Result\n\n(.+?)\n", text, re.M)
    if not result:
        raise DatasheetError(f"{path} has no Result section")
    return (copied(path, "Corner crossings", 1) + f"\n\n{result.group(1)} The figures of each "
            f"bench at each crossing are in [Corner crossings](crossings.md), section Figures.")


# markers

def replace_blocks(text, blocks, path):
    for name, body in blocks.items():
        begin = f"<!-- {name}: written by tools/datasheet.py -->"
        end = f"<!-- end of {name} -->"
        pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
        if not pattern.search(text):
            raise DatasheetError(f"{path} has no {name} block ({begin} ... {end})")
        text = pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)
    return text


def build(root):
    limits = tomllib.loads((root / LIMITS).read_text())
    config = tomllib.loads((root / CONFIG).read_text())
    core = tomllib.loads((root / CORE_CONFIG).read_text())
    macro = tomllib.loads((root / MACRO_CONFIG).read_text())
    pending = read_pending(root / PENDING)
    models_run = root / MODELS_RUN
    core_run = root / CORE_RUN
    macro_run = root / MACRO_RUN

    report = read_report(models_run, "caebuf")
    report["netlists"] = netlist_sentence(models_run)
    core_report = read_report(core_run, "caebuf_core")
    macro_report = read_report(macro_run, "caebuf_macro")
    lef = read_lef(root / LEF)
    rows = read_rows(root)
    figures = read_figures(models_run)
    corners = corner_names(limits)

    return {
        "corner definitions": corner_definitions(limits),
        "characteristics": characteristics(rows, figures, report, pending),
        "corners": corner_table(rows, figures, corners, report),
        "characterisation": characterisation_table(config, figures, report, corners),
        "model": model_table(models_run, corners, report),
        "blocks": block_table(core, read_figures(core_run), core_report, CORE_COMMAND,
                              "each drawn block simulated alone, loaded by its next stage"),
        "macro rows": block_table(macro, read_figures(macro_run), macro_report, MACRO_COMMAND,
                                  "the macro simulated alone"),
        "area": area_table(macro, macro_report, lef, read_antenna(root / ANTENNA_LOG)),
        "pins": pin_table(lef),
        "mismatch": copied(root / MISMATCH, "Mismatch over corners", 1),
        "crossings": crossings_block(root / CROSSINGS),
        "pending": pending_table(pending),
    }


def readme_block(rows, figures, report):
    lines = []
    for row in rows:
        where, value, source, status = judge(row, figures.get(row["name"]))
        shown = "none" if value is None else number(value)
        lines.append((row["about"], limit_text(row), shown, row["unit"], where or "",
                      source or "", status))
    return (table(("Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"), lines)
            + f"\n\nWorst figure of each row over its corners and samples, from {MODELS_COMMAND} "
            f"of {report['date']}, {report['netlists']}. A limit marked own is the project's, "
            f"not the specification's.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    options = parser.parse_args(argv)

    # every table is built before a file is touched, so a failure leaves both as they were
    try:
        blocks = build(ROOT)
        text = replace_blocks(options.output.read_text(), blocks, options.output)
        report = read_report(ROOT / MODELS_RUN, "caebuf")
        report["netlists"] = netlist_sentence(ROOT / MODELS_RUN)
        results = readme_block(read_rows(ROOT), read_figures(ROOT / MODELS_RUN), report)
        readme = replace_blocks(options.readme.read_text(), {"results": results}, options.readme)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tools/datasheet.py: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"tools/datasheet.py: an entry lacks the key {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    options.readme.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())

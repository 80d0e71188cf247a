#!/usr/bin/env python3
import argparse
import csv
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caebuf.netlists import description  # noqa: E402

MODELS_CONFIG = "signoff/caebuf.toml"
CORE_CONFIG = "signoff/caebuf_core.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
SAMPLES = 30
PM_WATCH = 60.0

# process, supply, temperature and passives of each crossing; the passives run against
# the transistors, fast resistors and capacitors with slow devices and the other way round
CROSSINGS = (
    ("sf_cold", "sf", 1.62, -40, "high"),
    ("sf_cold_fastrc", "sf", 1.62, -40, "low"),
    ("fs_cold", "fs", 1.62, -40, "high"),
    ("fs_cold_fastrc", "fs", 1.62, -40, "low"),
    ("ss_hot_highvdd", "ss", 1.98, 85, "low"),
    ("ff_cold_lowvdd", "ff", 1.62, -40, "high"),
    ("ff_hot_lowvdd", "ff", 1.62, 85, "high"),
)
CROSSING_BENCHES = ((MODELS_CONFIG, ("ac", "sleep", "wake")),
                    (CORE_CONFIG, ("bias", "rfc", "classab", "output", "pd")))

ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")


class SweepError(RuntimeError):
    pass


def run_sim(config, benches, corner, samples, out, schematic=False):
    command = ["signoff", "sim", config, *benches, "--corner", corner,
               "--samples", str(samples), "--out", str(out), "-j", "2"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if "Not a sign-off." not in text:
        raise SweepError(f"{' '.join(command)} did not finish:\n{text[-2000:]}")
    return text


# one entry for each bench and each combination of its rows' parameters, such as fast=1
def figure_lines(text, benches, corner):
    figures = {}
    for bench in benches:
        found = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$", text, re.M)
        if not any(at == "" for at, _ in found):
            raise SweepError(f"no figures of {bench} at {corner}")
        for at, line in found:
            figures[bench + at] = line
    return figures


def row_lines(text):
    rows = []
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows.append(match.groups())
    if not rows:
        raise SweepError("the run judged no row")
    return rows


def read_values(out):
    path = ROOT / out / "spec" / "values.csv"
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def netlist_of(out):
    return description(ROOT / out)


# mismatch

def mismatch(build, output, schematic):
    lines = []
    sources = set()
    for corner in CORNERS:
        out = build / "mismatch" / corner
        text = run_sim(MODELS_CONFIG, ("ac", "iq"), corner, SAMPLES, out, schematic)
        values = read_values(out)
        sources.add(netlist_of(out))
        nominal = {row["row"]: float(row["value"]) for row in values if row["where"] == corner}
        pm = [float(row["value"]) for row in values if row["row"] == "pm_mismatch"]
        iq = [float(row["value"]) for row in values if row["row"] == "iq_mismatch"]
        fast = [float(row["value"]) for row in values if row["row"] == "fast_pm_mismatch"]
        if not len(pm) == len(iq) == len(fast) == SAMPLES:
            raise SweepError(f"{corner}: {len(pm)} phase margins, {len(fast)} in the fast mode and "
                             f"{len(iq)} currents, not {SAMPLES} of each")
        fast_nominal = [float(row["value"]) for row in values if row["row"] == "fast_pm"]
        if "pm" not in nominal or len(fast_nominal) != 1:
            raise SweepError(f"{corner}: no nominal phase margin in both modes\n{text[-1000:]}")
        iq_nominal = nominal.get("iq")
        lines.append(
            f"| {corner} | {nominal['pm']:.1f} | {min(pm):.1f} | {statistics.mean(pm):.1f} | "
            f"{statistics.stdev(pm):.2f} | {sum(value < PM_WATCH for value in pm)} | "
            f"{sum(value < 55 for value in pm)} | "
            + (f"{iq_nominal:.1f}" if iq_nominal is not None else "")
            + f" | {min(iq):.1f} | {max(iq):.1f} | {fast_nominal[0]:.1f} | {min(fast):.1f} |")

    body = [
        f"Written by tools/sweeps.py through `make mismatch`. ngspice 45 ran the ac and iq benches of "
        f"{MODELS_CONFIG} through `signoff sim` with {SAMPLES} fixed-seed mismatch samples at each of "
        f"the five corners, on the {'; '.join(sorted(sources))}.",
        "",
        "# Mismatch over corners",
        "",
        "The phase margin is that of the unity-gain follower loop into 10 pF, which the ac bench "
        "breaks with a loop-gain probe. The quiescent current is the VDD pin current of the "
        "application at rest. Nominal is the run without mismatch at that corner. The fast "
        "columns are the phase margin with FAST high, from the same samples.",
        "",
        "| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | "
        f"Samples under {PM_WATCH:g} deg | Samples under 55 deg | Iq nominal (uA) | "
        "Iq least (uA) | Iq greatest (uA) | Fast PM nominal (deg) | Fast PM worst (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
        *lines,
        "",
    ]
    output.write_text("\n".join(body))


# crossings

def crossing_config(config, folder):
    text = (ROOT / config).read_text()
    # a crossing that the configuration already lists as a corner of its own is not added twice
    present = {corner["name"] for corner in tomllib.loads(text).get("corner", [])}
    for name, process, vdd, temp, passives in CROSSINGS:
        if name in present:
            continue
        text += (f"\n[[corner]]\nname = \"{name}\"\nprocess = \"{process}\"\nvdd = {vdd}\n"
                 f"temp = {temp}\nres = \"{passives}\"\ncap = \"{passives}\"\n")
    path = folder / Path(config).name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.relative_to(ROOT)


def crossings(build, output, schematic):
    folder = ROOT / build / "crossings"
    figure_rows = []
    judged = []
    sources = set()
    for config, benches in CROSSING_BENCHES:
        generated = crossing_config(config, folder)
        for name, *_ in CROSSINGS:
            out = build / "crossings" / f"{Path(config).stem}_{name}"
            text = run_sim(str(generated), benches, name, 0, out, schematic)
            read_values(out)
            sources.add(netlist_of(out))
            for bench, figures in figure_lines(text, benches, name).items():
                figure_rows.append(f"| {name} | {bench} | {figures} |")
            for row, status, detail in row_lines(text):
                judged.append((name, row, status, detail))

    missed = [item for item in judged if item[2] != "met"]
    corners = ["| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
               "|---|---|---|---|---|"]
    corners += [f"| {name} | {process} | {vdd} | {temp} | {passives} |"
                for name, process, vdd, temp, passives in CROSSINGS]
    body = [
        "Written by tools/sweeps.py through `make crossings`. ngspice 45 ran each block's shortest "
        "bench once through `signoff sim` at every crossing below, without mismatch, on the "
        f"{' and the '.join(sorted(sources))}. The ac, sleep and wake benches are those "
        f"of {MODELS_CONFIG} (whole macro), the others those of {CORE_CONFIG} (one block each).",
        "",
        "# Corner crossings",
        "",
        "The crossings combine ends of the specification's ranges that the five locked corners do "
        "not: skewed processes cold at low supply, slow devices hot at high supply, fast devices at "
        "low supply at both temperatures, and resistors and capacitors set against the transistors.",
        "",
        *corners,
        "",
        "## Result",
        "",
    ]
    if missed:
        body.append(f"{len(missed)} of {len(judged)} row judgements miss their limits:")
        body.append("")
        body += [f"- {row} at {name}: {status}, {detail}" for name, row, status, detail in missed]
    else:
        body.append(f"Every one of the {len(judged)} row judgements meets its limit.")
    body += ["", "## Figures", "", "| Crossing | Bench | Figures printed |", "|---|---|---|",
             *figure_rows, ""]
    output.write_text("\n".join(body))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/sweeps.py")
    parser.add_argument("sweep", choices=["mismatch", "crossings"])
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics of drawn blocks, for work before layout")
    options = parser.parse_args(argv)
    try:
        if options.sweep == "mismatch":
            mismatch(options.build, options.output, options.schematic)
        else:
            crossings(options.build, options.output, options.schematic)
    except (SweepError, OSError, ValueError) as error:
        print(f"tools/sweeps.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

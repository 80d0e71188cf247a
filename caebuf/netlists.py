"""Which netlist each cell of a signoff run was simulated from.

signoff writes the netlist of every drawn cell that it extracted into the run's netlists
folder, headed "* <cell>, extracted by Magic". Its values.csv names the whole run
"schematic" as long as one cell (here caebuf_pd) has no layout, so the folder is read too.
"""
from pathlib import Path


def extracted_cells(run):
    folder = Path(run) / "netlists"
    cells = []
    for path in sorted(folder.glob("*.spice")):
        with path.open() as handle:
            first = handle.readline()
        if first.startswith(f"* {path.stem}, extracted by Magic"):
            cells.append(path.stem)
    return cells


def source(recorded, run):
    """Label for figures that values.csv marks `recorded`, from the run folder `run`."""
    if recorded == "schematic" and extracted_cells(run):
        return "extracted core"
    return recorded

import json

import pytest

from tools.datasheet import (CHARACTERISATION, DatasheetError, characterisation_table,
                             characteristics, model_table, pin_table, read_lef, read_pending,
                             read_figures, read_report, replace_blocks)
from tools.datasheet import judge

ROW = {"name": "pm", "about": "Phase margin", "figure": "ac.pm_deg", "min": 55, "unit": "deg"}


def report_of(figures):
    return {"figures": figures, "date": "2026-01-01 00:00 UTC", "netlists": "on the extracted core"}


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json is missing"):
        read_report(tmp_path, "caebuf")


def test_report_of_another_configuration_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "caebuf_core", "checks": {"spec": {}}}))
    with pytest.raises(DatasheetError, match="not caebuf"):
        read_report(tmp_path, "caebuf")


def test_missing_marker_fails():
    with pytest.raises(DatasheetError, match="no area block"):
        replace_blocks("# Caebuf\n", {"area": "| a |"}, "datasheet.md")


def test_block_is_replaced_between_its_markers():
    text = ("x\n<!-- area: written by tools/datasheet.py -->\nold\n<!-- end of area -->\ny\n")
    assert replace_blocks(text, {"area": "new"}, "datasheet.md") == text.replace("old", "new")


def test_row_without_figure_or_pending_reason_fails():
    with pytest.raises(DatasheetError, match="no figure and no entry"):
        characteristics([ROW], {}, report_of({}), {})


def test_row_without_figure_but_pending_is_not_measured():
    text = characteristics([ROW], {}, report_of({}), {"caebuf:spec:pm": "bench not built"})
    assert "| not measured |" in text


def test_missed_row_needs_a_pending_reason():
    figures = {"pm": {"tt": (50.0, "extracted core")}}
    with pytest.raises(DatasheetError, match="missed and has no reason"):
        characteristics([ROW], figures, report_of({"spec.pm": 50.0}), {})


def test_values_from_another_run_fail():
    figures = {"pm": {"tt": (60.0, "extracted core"), "ff_hot": (58.0, "extracted core")}}
    with pytest.raises(DatasheetError, match="different runs"):
        characteristics([ROW], figures, report_of({"spec.pm": 61.0}), {})


def test_model_parameter_missing_at_a_corner_fails(tmp_path):
    for corner, text in (("tt", "a0_db = 100\n"), ("ss_hot", "gbw_mhz = 1.5\n")):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    with pytest.raises(DatasheetError, match="printed no a0_db at ss_hot"):
        model_table(tmp_path, ["tt", "ss_hot"], report_of({}))


def test_pending_rows_keep_their_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("caebuf:spec:pm  too low at ff_hot; see the review\n\nmodel  not built\n")
    assert read_pending(path) == {"caebuf:spec:pm": "too low at ff_hot; see the review",
                                  "model": "not built"}


@pytest.mark.parametrize("found", [
    {"tt": (1e-9, "extracted core"), "ss_hot": (3e-9, "extracted core")},
    {"ss_hot": (3e-9, "extracted core"), "tt": (1e-9, "extracted core")},
])
def test_row_without_limit_takes_its_greatest_figure(found):
    row = {"name": "frame_error", "figure": "model.frame_error_lsb", "stretch": True}
    assert judge(row, found) == ("ss_hot", 3e-9, "model fitted from the extracted core",
                                 "no limit (stretch)")


LEF = """MACRO caebuf
  SIZE 100.000 BY 50.000 ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.350 0.000 1.650 16.690 ;
    END
  END INP
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.400 40.000 62.700 50.000 ;
    END
  END EN
END caebuf
"""


def test_pins_are_placed_on_their_edges(tmp_path):
    path = tmp_path / "caebuf.lef"
    path.write_text(LEF)
    text = pin_table(read_lef(path))
    assert "| INP | input | signal | met2 | bottom | x 1.35 to 1.65 |" in text
    assert "| EN | input | signal | met2 | top | x 62.4 to 62.7 |" in text


@pytest.mark.parametrize("garble", [("SIZE 100.000 BY 50.000 ;", ""), ("USE SIGNAL ;", "")],
                         ids=["no size", "pin without use"])
def test_garbled_lef_fails(tmp_path, garble):
    path = tmp_path / "caebuf.lef"
    path.write_text(LEF.replace(*garble, 1))
    with pytest.raises(DatasheetError):
        read_lef(path)


def test_pin_inside_the_outline_fails(tmp_path):
    path = tmp_path / "caebuf.lef"
    path.write_text(LEF.replace("RECT 1.350 0.000 1.650 16.690", "RECT 1.350 2.000 1.650 16.690"))
    with pytest.raises(DatasheetError, match="does not reach"):
        pin_table(read_lef(path))


def characterisation_run(tmp_path, figures):
    lines = ["row,where,value,unit,netlist"]
    for name, _ in CHARACTERISATION:
        for where, value in figures[name].items():
            lines.append(f"{name},{where},{value},V,schematic")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    config = {"spec": [{"name": name, "about": name, "unit": "V"} for name, _ in CHARACTERISATION]}
    next(row for row in config["spec"] if row["name"] == "slew_rise")["min"] = 0.5
    return config, read_figures(tmp_path), report_of({})


@pytest.mark.parametrize("values", [(0.6, 0.9), (0.9, 0.6)])
def test_characterisation_takes_the_worst_corner_of_each_mode(tmp_path, values):
    tt, ss_hot = values
    figures = {"slew_rise": {"tt fast=0": tt, "ss_hot fast=0": ss_hot,
                             "tt fast=1.0": 2 * tt, "ss_hot fast=1.0": 2 * ss_hot},
               "en_rise": {"tt fast=0": tt, "ss_hot fast=0": ss_hot,
                           "tt fast=1": tt, "ss_hot fast=1": ss_hot}}
    for name, _ in CHARACTERISATION:
        figures.setdefault(name, {"tt fast=0": 1.0, "ss_hot fast=0": 1.0,
                                  "tt fast=1": 1.0, "ss_hot fast=1": 1.0})
    text = characterisation_table(*characterisation_run(tmp_path, figures), ["tt", "ss_hot"])
    low = "tt" if tt < ss_hot else "ss_hot"
    high = "ss_hot" if low == "tt" else "tt"
    assert f"| slew_rise | at least 0.5 (own) | V | 0.6000 | {low} | 1.200 | {low} | schematic |" in text
    assert f"| en_rise | none | V | 0.9000 | {high} | 0.9000 | {high} | schematic |" in text


def test_characterisation_without_a_mode_fails(tmp_path):
    figures = {name: {"tt fast=0": 1.0} for name, _ in CHARACTERISATION}
    with pytest.raises(DatasheetError, match="no figure at tt with fast=1"):
        characterisation_table(*characterisation_run(tmp_path, figures), ["tt"])


def test_characterisation_label_without_a_mode_fails(tmp_path):
    figures = {name: {"tt": 1.0, "tt fast=1": 1.0} for name, _ in CHARACTERISATION}
    with pytest.raises(DatasheetError, match="does not name a corner and a mode"):
        characterisation_table(*characterisation_run(tmp_path, figures), ["tt"])


def test_characterisation_row_of_one_ramp_has_no_fast_column(tmp_path):
    figures = {name: {"tt fast=0": 1.0, "tt fast=1": 1.0, "ss_hot fast=0": 1.0, "ss_hot fast=1": 1.0}
               for name, _ in CHARACTERISATION}
    figures["fast_rise"] = {"tt": 1.1, "ss_hot": 1.2}
    text = characterisation_table(*characterisation_run(tmp_path, figures), ["tt", "ss_hot"])
    assert "| fast_rise | none | V | 1.200 | ss_hot |  |  | schematic |" in text


def test_characterisation_row_of_one_ramp_missing_a_corner_fails(tmp_path):
    figures = {name: {"tt fast=0": 1.0, "tt fast=1": 1.0, "ss_hot fast=0": 1.0, "ss_hot fast=1": 1.0}
               for name, _ in CHARACTERISATION}
    figures["fast_rise"] = {"tt": 1.1}
    with pytest.raises(DatasheetError, match="no figure at ss_hot"):
        characterisation_table(*characterisation_run(tmp_path, figures), ["tt", "ss_hot"])

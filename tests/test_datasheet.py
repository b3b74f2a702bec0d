"""The datasheet generator (tools/datasheet.py): source labels, worst value, inputs that must fail,
and the README section it replaces."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

LIMITS = """kind = "models"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -20
[[spec]]
name = "settle"
figure = "settle.t_settle_us"
max = 3
unit = "us"
at = {temp = [-20, 27, 85]}
[[spec]]
name = "model_vref"
figure = "model.vref_err_mv"
max = 4
unit = "mV"
"""

CELL = """
[[cell]]
name = "lawmote_ref"
layout = "build/gds/lawmote_ref.gds"
schematic = "netlist/lawmote_ref.sp"
parasitics = "c"
"""

BENCHES = """
[[bench]]
name = "settle"
deck = "bench/settle.sp"
[[bench]]
name = "model"
command = "tools/python -m lawmote.model"
cell = "lawmote_ref"
"""

VALUES = """row,where,value,unit,netlist
settle,tt temp=-20,1.8,us,schematic
settle,tt temp=27,1.6,us,schematic
settle,ss temp=85,1.5,us,schematic
model_vref,tt,1.3,mV,schematic
model_vref,ss,2.1,mV,schematic
"""


def tree(tmp_path, drawn=True, values=VALUES):
    """A checkout with one configuration (signoff/x.toml), its run's values.csv and report.json."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/x.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff/x.toml").write_text('include = "signoff/x.limits.toml"\n[library]\n'
                                             'cells = ["lawmote_buf"]\n' + (CELL if drawn else "") + BENCHES)
    spec = tmp_path / "build/signoff/x/spec"
    spec.mkdir(parents=True)
    if values is not None:
        (spec / "values.csv").write_text(values)
    report = {"verdict": "PASS", "inputs": {}, "checks": {"spec": {"items": [
        {"name": "settle", "status": "pass"}, {"name": "model_vref", "status": "fail", "pending": "not built"}]}}}
    (tmp_path / "build/signoff/x/report.json").write_text(json.dumps(report))
    return tmp_path


def run(root):
    return datasheet.Run("signoff/x.toml", "build/signoff/x", root)


# the source of a row comes from the configuration

def test_drawn_cell_gives_extracted(tmp_path):
    config = datasheet.load_config("signoff/x.toml", tree(tmp_path))
    assert datasheet.source(config, "settle") == "extracted"
    assert datasheet.source_label(config, "extracted") == "extracted core"   # with schematic blocks


def test_a_drawn_library_gives_extracted_with_no_schematic_block(tmp_path):
    root = tree(tmp_path, drawn=False)
    text = (root / "signoff/x.toml").read_text().replace(
        'cells = ["lawmote_buf"]\n',
        'cells = ["lawmote_ref", "lawmote_buf"]\nlayout = "build/gds/{cell}.gds"\nparasitics = "c"\n')
    (root / "signoff/x.toml").write_text(text)
    config = datasheet.load_config("signoff/x.toml", root)
    assert datasheet.drawn_cells(config) == ["lawmote_ref", "lawmote_buf"]
    assert datasheet.source(config, "settle") == "extracted"
    assert datasheet.source_label(config, "extracted") == "extracted"       # every block drawn
    assert datasheet.circuit_text(config).startswith("lawmote_ref, lawmote_buf, each from its extracted layout")


def test_no_drawn_cell_gives_schematic(tmp_path):
    config = datasheet.load_config("signoff/x.toml", tree(tmp_path, drawn=False))
    assert datasheet.source(config, "settle") == "schematic"


def test_model_bench_gives_model(tmp_path):
    config = datasheet.load_config("signoff/x.toml", tree(tmp_path))
    assert datasheet.source(config, "model") == "model"
    assert datasheet.source(config, "model", "vref_err_mv") == "model"
    # the model bench's own sweep of the transistors is the circuit's, not the model's
    assert datasheet.source(config, "model", "ibias_min_na") == "extracted"


def test_rows_take_the_configuration_not_the_run_table(tmp_path):
    rows = {e["name"]: e for e in run(tree(tmp_path)).rows()}   # values.csv says "schematic"
    assert (rows["settle"]["label"], rows["model_vref"]["label"]) == ("extracted core", "model")
    assert rows["settle"]["typ"] == 1.6 and rows["settle"]["worst"] == ("tt temp=-20", 1.8)
    assert rows["model_vref"]["status"] == "missed (signoff/pending)"


# worst: least margin, whatever the order

@pytest.mark.parametrize("row, values, answer", [
    ({"name": "a", "max": 3}, [("tt", 1.0), ("ss", 2.5), ("ff", 2.0)], ("ss", 2.5)),
    ({"name": "b", "min": 50}, [("tt", 85.0), ("ss", 60.0), ("ff", 70.0)], ("ss", 60.0)),
    ({"name": "c", "min": 0.5, "max": 0.7}, [("tt", 0.60), ("ss", 0.66), ("ff", 0.53)], ("ff", 0.53)),
    ({"name": "d", "min": 0.5, "max": 0.7}, [("tt", 0.60), ("ss", 0.69), ("ff", 0.52)], ("ss", 0.69)),
])
def test_worst_in_both_orders(row, values, answer):
    corners = [{"name": n} for n in ("tt", "ss", "ff")]
    assert datasheet.worst(row, values, corners) == answer
    assert datasheet.worst(row, values[::-1], corners) == answer


def test_equal_values_go_to_the_first_corner_either_way():
    corners = [{"name": n} for n in ("tt", "ss", "ff")]
    values = [("ff temp=85", 0.0), ("tt temp=85", 0.0), ("tt temp=-20", 0.0)]
    assert datasheet.worst({"name": "s", "max": 10}, values, corners) == ("tt temp=-20", 0.0)
    assert datasheet.worst({"name": "s", "max": 10}, values[::-1], corners) == ("tt temp=-20", 0.0)


# inputs that must fail

def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        run(tree(tmp_path, values=None))


def test_missing_row_figure_fails(tmp_path):
    root = tree(tmp_path, values="\n".join(VALUES.splitlines()[:4]) + "\n")   # no model_vref
    with pytest.raises(DatasheetError, match="no figure for row model_vref"):
        run(root).rows()


@pytest.mark.parametrize("text, why", [
    ("row,where,value\nsettle,tt,1.6\n", "lacks one of"),
    (VALUES + "settle,ss temp=27,fast,us,schematic\n", "not a number"),
    (VALUES + "settle,ss temp=27,nan,us,schematic\n", "not finite"),
    (VALUES + "settle,ss temp=27,1.5\n", "garbled line"),
    (VALUES + "settle,ss temp=27,1.5,us,schematic,extra\n", "garbled line"),
    ("row,where,value,unit,netlist\n", "no figures"),
    ("", "lacks one of"),
])
def test_garbled_csv_fails(tmp_path, text, why):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=why):
        datasheet.read_values(path)


def test_model_file_field_missing_fails_naming_file_and_field(tmp_path):
    (tmp_path / "build/model").mkdir(parents=True)
    model = {"corner": "tt", "vdd": 1.2, "duty": 1e-3, "vref_27_v": 0.6, "ibias_27_na": 48.0,
             "sigma_mv": 6.5, "sigma_300_mv": None, "wake": {"q_pc": 11.8}, "i_avg_na": 60.0}
    (tmp_path / "build/model/tt.json").write_text(json.dumps(model))   # no noise_uv_rms
    with pytest.raises(DatasheetError, match=r"build/model/tt.json: no field 'noise_uv_rms'"):
        datasheet.model_file(tmp_path)
    model["noise_uv_rms"] = 40.0
    (tmp_path / "build/model/tt.json").write_text(json.dumps(model))
    assert datasheet.model_file(tmp_path)[1]["sigma_300_mv"] is None   # null is allowed here only


# the README section

def test_readme_replacement_keeps_text_outside_the_markers():
    text = "# Title\nbefore\n<!-- results:begin -->\nold table\n<!-- results:end -->\nafter\n"
    new = datasheet.replace_section(text, "new table")
    assert new == "# Title\nbefore\n<!-- results:begin -->\nnew table\n<!-- results:end -->\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", "<!-- results:end -->\n<!-- results:begin -->\n",
                                  "<!-- results:begin -->\n<!-- results:end -->\n<!-- results:begin -->\n"])
def test_readme_without_one_pair_of_markers_fails(text):
    with pytest.raises(DatasheetError, match="README"):
        datasheet.replace_section(text, "table")

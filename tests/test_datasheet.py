"""The datasheet generator (tools/datasheet.py): source labels, worst value, inputs that must fail,
and the README section it replaces."""

import json
import shutil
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


# the VREF trim: the vtrim bench's `print vr` table, the trim search's command.log and sweep,
# its samples and the model's trim record (stand-ins in tests/cases/datasheet_*)

CASES = ROOT / "tests" / "cases"

TRIM_LIMITS = """kind = "models"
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
"""

TRIM_CONFIG = """include = "signoff/t.limits.toml"
[library]
cells = ["lawmote_buf"]
[[bench]]
name = "vtrim"
deck = "bench/vtrim.sp"
[[bench]]
name = "trim_search"
command = "tools/python -m lawmote.settled bench/trim_sweep.sp --first bench/trim_search.sp"
cell = "lawmote_buf"
[[spec]]
name = "vtrim_step"
figure = "vtrim.step_max_mv"
max = 10
unit = "mV"
at = {temp = [27]}
[[spec]]
name = "vtrim_reach_up"
figure = "vtrim.range_up_mv"
min = 85
unit = "mV"
at = {temp = [27]}
[[spec]]
name = "trim_errt"
figure = "trim_search.errt_mv"
max = 12
unit = "mV"
at = {temp = [27]}
[[spec]]
name = "trim_errt_samples"
figure = "trim_search.errt_mv"
max = 12
unit = "mV"
corners = ["tt"]
samples = 2
at = {temp = [27]}
"""

TRIM_VALUES = """row,where,value,unit,netlist
vtrim_step,tt temp=27.0,6.9,mV,schematic
vtrim_step,ss temp=27.0,6.9,mV,schematic
vtrim_reach_up,tt temp=27.0,104.4,mV,schematic
vtrim_reach_up,ss temp=27.0,104.4,mV,schematic
trim_errt,tt temp=27.0,2.6161479477,mV,schematic
trim_errt,ss temp=27.0,2.6161479477,mV,schematic
"""


@pytest.fixture(scope="session")
def sweep_raw(tmp_path_factory):
    """trim_sweep.raw (v(vref) over -20..85 C) from tests/cases/datasheet_trim_sweep.sp."""
    from conftest import run_deck
    return run_deck("datasheet_trim_sweep.sp", tmp_path_factory.mktemp("sweep")) / "trim_sweep.raw"


def trim_tree(root, sweep=None):
    """A checkout with signoff/t.toml and its run build/signoff/t: vtrim at tt and ss, trim_search at
    tt and ss (with trim_sweep.raw when given) and its two samples at tt."""
    (root / "signoff").mkdir()
    (root / "signoff/t.limits.toml").write_text(TRIM_LIMITS)
    (root / "signoff/t.toml").write_text(TRIM_CONFIG)
    spec = root / "build/signoff/t/spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(TRIM_VALUES)
    report = {"verdict": "PASS", "inputs": {}, "checks": {"spec": {"items": []}}}
    (root / "build/signoff/t/report.json").write_text(json.dumps(report))
    for corner in ("tt", "ss"):
        folder = spec / "vtrim" / f"{corner}_temp_27.0"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((CASES / "datasheet_vtrim_run_log.txt").read_text())
    for name in ("tt_temp_27.0", "ss_temp_27.0", "tt_temp_27.0_sample_1", "tt_temp_27.0_sample_2"):
        folder = spec / "trim_search" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / "datasheet_trim_command_log.txt").read_text())
        if sweep and "sample" not in name:
            (folder / "trim_sweep.raw").write_bytes(Path(sweep).read_bytes())
    return root


def trim_run(root):
    return datasheet.Run("signoff/t.toml", "build/signoff/t", root)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_a_command_bench_prints_in_command_log(tmp_path):
    config = datasheet.load_config("signoff/t.toml", trim_tree(tmp_path))
    assert datasheet.logs_of(config, "trim_search") == ("command.log",)
    assert datasheet.logs_of(config, "vtrim") == ("run.log", "post.log")


def test_vtrim_reads_every_code_over_two_pages(tmp_path):
    data = datasheet.vtrim_data(trim_run(trim_tree(tmp_path)))
    tt = data["tt"]
    assert len(tt["vr"]) == 32 and tt["vr"][0] == 0.4996 and tt["vr"][15] == 0.5971 and tt["vr"][31] == 0.7015
    assert tt["vr"][21] == pytest.approx(0.6365)        # the first line of the second page
    assert max(tt["steps"]) == pytest.approx(6.9) and tt["temp"] == 27.0


def test_vtrim_missing_code_fails_naming_the_file(tmp_path):
    root = trim_tree(tmp_path)
    log = root / "build/signoff/t/spec/vtrim/ss_temp_27.0/run.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if not l.startswith("20\t")))
    with pytest.raises(DatasheetError, match=r"vtrim/ss_temp_27.0/run.log: `print vr` lists no vr\[20\]"):
        datasheet.vtrim_data(trim_run(root))


VTRIM_LOG = "build/signoff/t/spec/vtrim/tt_temp_27.0/run.log"
VTRIM_VALUES = "build/signoff/t/spec/values.csv"


@pytest.mark.parametrize("path, old, new, match", [
    # a blank cell in the `print vr` table
    (VTRIM_LOG, "\t7.0150000000e-01\t", "\t\t", r"`print vr` gives '' at index 31, not a number"),
    # a figure the bench prints is missing
    (VTRIM_LOG, "range_up_mv = ", "range_up = ", r"vtrim/tt_temp_27.0: run.log and post.log print no range_up_mv"),
    # a printed figure disagrees with the table
    (VTRIM_LOG, "vref_mid_v = 5.971", "vref_mid_v = 5.981", r"vref_mid_v = 0.5981, but `print vr` gives 0.5971"),
    # the folder is not the run's: values.csv disagrees with it
    (VTRIM_VALUES, "vtrim_step,ss temp=27.0,6.9,", "vtrim_step,ss temp=27.0,7.4,",
     r"values.csv gives row vtrim_step = 7.4 at ss: the folder is not the run's"),
    # a row of the run is missing from values.csv
    (VTRIM_VALUES, "vtrim_reach_up,ss temp=27.0,104.4,mV,schematic\n", "",
     r"values.csv: no figure for row vtrim_reach_up at ss temp=27"),
])
def test_vtrim_bad_input_fails(tmp_path, path, old, new, match):
    root = trim_tree(tmp_path)
    edit(root / path, old, new)
    with pytest.raises(DatasheetError, match=match):
        datasheet.vtrim_data(trim_run(root))


def test_vtrim_missing_folder_fails(tmp_path):
    root = trim_tree(tmp_path)
    shutil.rmtree(root / "build/signoff/t/spec/vtrim/ss_temp_27.0")
    with pytest.raises(DatasheetError, match=r"spec/vtrim/ss_temp_27: no such run folder \(nor ss_temp_27.0\)"):
        datasheet.vtrim_data(trim_run(root))


def test_two_folders_for_one_temperature_fail(tmp_path):
    root = trim_tree(tmp_path)
    shutil.copytree(root / "build/signoff/t/spec/vtrim/tt_temp_27.0", root / "build/signoff/t/spec/vtrim/tt_temp_27")
    with pytest.raises(DatasheetError, match=r"both tt_temp_27 and tt_temp_27.0"):
        datasheet.vtrim_data(trim_run(root))


@pytest.mark.ngspice
def test_trim_search_reads_command_log_and_sweep(tmp_path, sweep_raw):
    data = datasheet.trim_search_data(trim_run(trim_tree(tmp_path, sweep_raw)))
    tt = data["tt"]
    assert (tt["code"], tt["err27_mv"], tt["ppm_per_c"]) == (14, 1.2, pytest.approx(49.97285549))
    t, v = tt["sweep"]
    assert (len(t), t[0], t[-1]) == (106, -20.0, 85.0) and v[47] == pytest.approx(0.6012)


@pytest.mark.ngspice
def test_trim_search_missing_drift_fails(tmp_path, sweep_raw):
    root = trim_tree(tmp_path, sweep_raw)
    edit(root / "build/signoff/t/spec/trim_search/ss_temp_27.0/command.log", "ppm_per_c = ", "ppm = ")
    with pytest.raises(DatasheetError, match=r"trim_search/ss_temp_27.0: command.log print no ppm_per_c"):
        datasheet.trim_search_data(trim_run(root))


def test_trim_search_missing_sweep_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"trim_search/tt_temp_27.0/trim_sweep.raw: no such raw file"):
        datasheet.trim_search_data(trim_run(trim_tree(tmp_path)))


@pytest.mark.ngspice
def test_trim_search_sweep_against_its_figures_fails(tmp_path, sweep_raw):
    root = trim_tree(tmp_path, sweep_raw)
    log = root / "build/signoff/t/spec/trim_search/tt_temp_27.0/command.log"
    edit(log, "errt_mv = 2.6161479477e+00", "errt_mv = 2.7161479477e+00")
    edit(root / "build/signoff/t/spec/values.csv", "trim_errt,tt temp=27.0,2.6161479477", "trim_errt,tt temp=27.0,2.7161479477")
    with pytest.raises(DatasheetError, match=r"tt_temp_27.0/trim_sweep.raw: gives errt_mv 2.616148, the run printed 2.716148"):
        datasheet.trim_search_data(trim_run(root))


@pytest.mark.ngspice
def test_trim_search_code_outside_the_codes_fails(tmp_path, sweep_raw):
    root = trim_tree(tmp_path, sweep_raw)
    edit(root / "build/signoff/t/spec/trim_search/tt_temp_27.0/command.log", "code = 1.4000000000e+01", "code = 3.2e+01")
    with pytest.raises(DatasheetError, match=r"code = 32 is not one of the codes 0..31"):
        datasheet.trim_search_data(trim_run(root))


def search_stub():
    return {"tt": {"where": "tt_temp_27.0"}, "ss": {"where": "ss_temp_27.0"}}


def test_trim_samples_at_tt_and_ss_not_run(tmp_path):
    root = trim_tree(tmp_path)
    got = datasheet.trim_samples(root, trim_run(root), search_stub())
    assert got["ss"] is None
    figs, text = got["tt"]
    assert len(figs) == 2 and figs[0]["err27_mv"] == 1.2 and text.startswith("the 2 fixed-seed samples of signoff run")
    table = datasheet.trim_samples_table(got, "extracted")
    assert "| ss | not run here (`make trim-samples CORNER=ss`) |" in table
    assert "| tt | 2 | 1.20 / 1.20 / 0.00 |" in table


def test_trim_samples_fewer_than_the_rows_ask_fail(tmp_path):
    root = trim_tree(tmp_path)
    shutil.rmtree(root / "build/signoff/t/spec/trim_search/tt_temp_27.0_sample_2")
    with pytest.raises(DatasheetError, match=r"1 folders tt_temp_27.0_sample_N, the rows ask for 2 samples"):
        datasheet.trim_samples(root, trim_run(root), search_stub())


def test_trim_sample_missing_figure_fails(tmp_path):
    root = trim_tree(tmp_path)
    edit(root / "build/signoff/t/spec/trim_search/tt_temp_27.0_sample_2/command.log", "err27_mv = ", "err27 = ")
    with pytest.raises(DatasheetError, match=r"tt_temp_27.0_sample_2: command.log print no err27_mv"):
        datasheet.trim_samples(root, trim_run(root), search_stub())


def ss_samples(root, n=2):
    for k in range(1, n + 1):
        folder = root / "build/trim/ss/spec/trim_search" / f"ss_temp_27.0_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / "datasheet_trim_command_log.txt").read_text())


def test_trim_samples_record_at_ss(tmp_path):
    root = trim_tree(tmp_path)
    ss_samples(root)
    state = {"command": "signoff sim signoff/lawmote.toml trim_search --corner ss --samples 2", "samples": 2,
             "date": "2026-12-26", "commit": "abc1234", "changed": [], "before": "f0", "after": "f0", "exit": 0}
    (root / "build/trim/ss.json").write_text(json.dumps(state))
    figs, text = datasheet.trim_samples(root, trim_run(root), search_stub())["ss"]
    assert len(figs) == 2 and text.startswith("`make trim-samples CORNER=ss` (`signoff sim")
    state["samples"] = 3
    (root / "build/trim/ss.json").write_text(json.dumps(state))
    with pytest.raises(DatasheetError, match=r"build/trim/ss/spec/trim_search: 2 sample folders, build/trim/ss.json records a run of 3"):
        datasheet.trim_samples(root, trim_run(root), search_stub())
    del state["commit"]
    (root / "build/trim/ss.json").write_text(json.dumps(state))
    with pytest.raises(DatasheetError, match=r"build/trim/ss.json: no field 'commit'"):
        datasheet.trim_samples(root, trim_run(root), search_stub())


def test_trim_samples_without_their_record_fail(tmp_path):
    root = trim_tree(tmp_path)
    ss_samples(root)
    with pytest.raises(DatasheetError, match=r"build/trim/ss.json: no such file, but build/trim/ss/spec/trim_search holds 2"):
        datasheet.trim_samples(root, trim_run(root), search_stub())


def model_record():
    temps = [-20, -5, 10, 27, 40, 55, 70, 85]
    return {"temp_c": temps, "wake": {"threshold_error_uv": 9000.0, "threshold_error_trim_uv": 5000.0,
                                      "static_uv": 8000.0, "static_trim_uv": 4000.0},
            "trim": {"code": 15, "target_v": 0.6, "err27_mv": 1.1, "errt_mv": 2.3,
                     "vref_code_v": [0.6] * len(temps), "vref_27_by_code_v": [0.5 + 0.0065 * k for k in range(32)],
                     "change_sigma_mv": {"-20": 0.4, "85": 0.5}}}


@pytest.mark.parametrize("change, why", [
    (lambda m: m["trim"].pop("vref_27_by_code_v"), r"no field 'trim.vref_27_by_code_v'"),
    (lambda m: m["trim"]["vref_27_by_code_v"].pop(), r"'trim.vref_27_by_code_v' has 31 values"),
    (lambda m: m["trim"]["vref_code_v"].pop(), r"'trim.vref_code_v' has 7 values, temp_c has 8"),
    (lambda m: m["trim"].update(err27_mv=None), r"no field 'trim.err27_mv'"),
    (lambda m: m["trim"].update(code=15.5), r"code = 15.5 is not one of the codes"),
    (lambda m: m["trim"]["change_sigma_mv"].update({"85": "x"}), r"'trim.change_sigma_mv.85' = 'x' is not a finite number"),
    (lambda m: m["wake"].pop("threshold_error_trim_uv"), r"no field 'wake.threshold_error_trim_uv'"),
    (lambda m: m.pop("trim"), r"no field 'trim'"),
])
def test_model_trim_record_must_be_whole(change, why):
    m = model_record()
    assert datasheet.model_trim(m, "build/model/tt.json")["code"] == 15
    change(m)
    with pytest.raises(DatasheetError, match=rf"build/model/tt.json: .*{why}"):
        datasheet.model_trim(m, "build/model/tt.json")


def test_a_row_over_samples_has_no_typical_figure(tmp_path):
    root = trim_tree(tmp_path)
    with (root / "build/signoff/t/spec/values.csv").open("a") as f:
        f.write("trim_errt_samples,tt temp=27 sample 1,3.5,mV,configured\n"
                "trim_errt_samples,tt temp=27 sample 2,5.5,mV,configured\n")
    names = ("vtrim_step", "vtrim_reach_up", "trim_errt", "trim_errt_samples")
    report = {"verdict": "PASS", "inputs": {}, "checks": {"spec": {"items": [
        {"name": n, "status": "pass"} for n in names]}}}
    (root / "build/signoff/t/report.json").write_text(json.dumps(report))
    rows = {e["name"]: e for e in trim_run(root).rows()}
    assert rows["trim_errt"]["typ"] == pytest.approx(2.6161479477)
    assert rows["trim_errt_samples"]["typ"] is None
    assert rows["trim_errt_samples"]["worst"] == ("tt temp=27 sample 2", 5.5)
    table = datasheet.results_table(list(rows.values()))
    assert "| trim_errt_samples (project row) | ≤ 12 mV | –² | 5.5 (tt temp=27 sample 2) |" in table
    assert "² every one of the row's 2 fixed-seed mismatch samples must hold it" in table

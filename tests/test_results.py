# ----------------------------------------------------------------------
# test_results.py  tests of the datasheet result tables
# ----------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SETTLING = {"name": "settling", "figure": "settle.settle_ns", "max": 400}
RAMP = {"name": "ramp_ready_reads", "figure": "ramp.ready_reads", "min": 1}
GAIN = {"name": "gain", "figure": "gain.gain", "min": 5.88, "max": 6.12, "unit": "V/V"}


# known answer

def test_values_by_corner():
    values = results.read_values(CASES / "results_values.csv", CORNERS)
    assert values["settling"] == [("tt", 150.0), ("ss_cold", 190.0), ("ff_hot", 120.0)]
    assert values["offset"] == [("tt", -1.5), ("tt", 1.0)]


def test_margin_sign():
    assert results.margin(190.0, SETTLING) == pytest.approx(210.0)
    assert results.margin(450.0, SETTLING) == pytest.approx(-50.0)
    assert results.margin(3, RAMP) == pytest.approx(2)
    assert results.margin(5.90, GAIN) == pytest.approx(0.02)
    assert results.margin(6.11, GAIN) == pytest.approx(0.01)


# worst in both orders

@pytest.mark.parametrize("values", [[120.0, 190.0], [190.0, 120.0]])
def test_worst_of_upper_limit(values):
    assert results.worst(values, SETTLING) == 190.0


@pytest.mark.parametrize("values", [[1, 3], [3, 1]])
def test_worst_of_lower_limit(values):
    assert results.worst(values, RAMP) == 1


@pytest.mark.parametrize("values", [[5.90, 6.11], [6.11, 5.90]])
def test_worst_of_window(values):
    assert results.worst(values, GAIN) == 6.11


def test_table_row():
    values = results.read_values(CASES / "results_values.csv", CORNERS)
    lines = results.table(CASES, [GAIN], CORNERS, values, "run X", core_layout=True)
    cells = lines[3].split()
    assert cells[:7] == ["gain", ">=", "5.88", "<=", "6.12", "V/V", "6.01"]
    assert cells[7:10] == ["5.9", "6.1", "0.02"]


# missing or garbled input

def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultError):
        results.read_values(tmp_path / "values.csv", CORNERS)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettling,tt,fast,ns,schematic\n")
    with pytest.raises(results.ResultError):
        results.read_values(path, CORNERS)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettling,nokit_corner,150,ns,schematic\n")
    with pytest.raises(results.ResultError):
        results.read_values(path, CORNERS)


def test_missing_markers_fail():
    with pytest.raises(results.ResultError):
        results.replace_block("no markers here\n", "isense", ["table"])


def test_worst_of_nothing_fails():
    with pytest.raises(results.ResultError):
        results.worst([], SETTLING)


# model terms

def test_model_terms():
    lines = results.model_table(CASES / "results_run", ["tt"])
    rows = {line[:27].strip(): line.split()[-1] for line in lines[3:-1]}
    assert rows["Cs"] == "4019.4"
    assert rows["Cf"] == "668.67"
    assert rows["gain, 0 to 150 mV"] == "6.0129"
    assert rows["Vaz, output"] == "-1.4e-06"


def test_model_missing_corner_fails():
    with pytest.raises(results.ResultError):
        results.model_table(CASES / "results_run", ["tt", "ss_cold"])


def test_model_missing_term_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text('{"figures": {"cs_ff": 4019.4}}')
    with pytest.raises(results.ResultError):
        results.model_table(tmp_path, ["tt"])

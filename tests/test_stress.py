# ----------------------------------------------------------------------
# test_stress.py  tests of the hv terminal stress measurement
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(capsys, *arguments):
    code = stress.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


# known answer

def test_known_case(capsys):
    code, out = run(capsys, CASES / "stress_case.txt", CASES / "stress_deck.sp", "--under", "xdut")
    assert code == 0
    assert "stress_devices = 2" in out
    assert "stress_v = 3.0000" in out
    assert "xdut.xa.xn1" in out


def test_inner_node_is_flattened():
    subcircuits, top = stress.read_netlist([(CASES / "stress_deck.sp").read_text()])
    devices = dict(stress.hv_devices(subcircuits, top, "xdut"))
    assert devices["xdut.xa.xp1"] == ["n1", "n2", "xdut.xa.mid", "xdut.xa.mid"]
    assert devices["xdut.xa.xn1"] == ["n1", "n2", "0", "0"]


def test_sign_and_scale():
    devices = [("m", ["a", "b", "0", "0"])]
    vectors = {"a": np.array([0.0, -1.8, 0.2]), "b": np.array([0.0, 1.8, 0.1])}
    volts, device, pair = stress.worst_stress(devices, vectors)
    assert volts == pytest.approx(3.6)
    assert pair == "dg"


# worst in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    devices = [("low", ["a", "0", "0", "0"]), ("high", ["b", "0", "0", "0"])][::order]
    vectors = {"a": np.array([1.0, 2.0]), "b": np.array([0.5, 3.5])}
    volts, device, _ = stress.worst_stress(devices, vectors)
    assert (volts, device) == (3.5, "high")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_in_both_orders(order):
    nodes = ["d", "g", "s", "b"]
    vectors = {"d": np.array([3.0]), "g": np.array([0.0]), "s": np.array([1.0]), "b": np.array([-0.2])}
    if order < 0:
        vectors = {key: -value for key, value in vectors.items()}
    volts, _, pair = stress.worst_stress([("m", nodes)], vectors)
    assert volts == pytest.approx(3.2)
    assert pair == "db"


# missing or garbled input

def test_missing_raw_fails(capsys, tmp_path):
    code, out = run(capsys, tmp_path / "none.raw", CASES / "stress_deck.sp", "--under", "xdut")
    assert code == 1 and "Error" in out


def test_garbled_raw_fails(capsys, tmp_path):
    broken = tmp_path / "broken.raw"
    broken.write_text((CASES / "stress_case.txt").read_text()[:-40])
    code, out = run(capsys, broken, CASES / "stress_deck.sp", "--under", "xdut")
    assert code == 1 and "Error" in out


def test_missing_node_fails(capsys, tmp_path):
    text = (CASES / "stress_case.txt").read_text().replace("v(xdut.xa.mid)", "v(other)")
    partial = tmp_path / "partial.raw"
    partial.write_text(text)
    code, out = run(capsys, partial, CASES / "stress_deck.sp", "--under", "xdut")
    assert code == 1 and "no voltage for node xdut.xa.mid" in out


def test_unknown_instance_fails(capsys):
    code, out = run(capsys, CASES / "stress_case.txt", CASES / "stress_deck.sp", "--under", "xnone")
    assert code == 1 and "Error" in out


def test_wrong_port_count_fails(capsys, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text().replace("xa p q vss inner", "xa p q inner"))
    code, out = run(capsys, CASES / "stress_case.txt", deck, "--under", "xdut")
    assert code == 1 and "ports" in out


def test_binary_raw(tmp_path):
    names = ["time", "v(a)", "b"]
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 2.5, 0.5]])
    header = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    path = tmp_path / "case.raw"
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())
    vectors = stress.read_raw(path)
    assert list(vectors["a"]) == [1.0, 2.5]
    assert list(vectors["b"]) == [-2.0, 0.5]
    path.write_bytes(header.encode() + table.astype("<f8").tobytes()[:-8])
    with pytest.raises(stress.MeasureError):
        stress.read_raw(path)


def test_save_cards(capsys):
    code, out = run(capsys, "--save", CASES / "stress_deck.sp", "--under", "xdut")
    assert code == 0
    assert out.splitlines()[1:] == [".save v(n1)", ".save v(n2)", ".save v(xdut.xa.mid)"]


def test_raw_without_netlist_fails(capsys):
    code, out = run(capsys, CASES / "stress_case.txt", "--under", "xdut")
    assert code == 1 and "no netlist" in out

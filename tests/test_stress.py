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


def saved_nodes(out):
    return [line[len(".save v("):-1] for line in out.splitlines() if line.startswith(".save")]


# known answer

def test_known_case(capsys):
    code, out = run(capsys, CASES / "stress_case.txt", CASES / "stress_deck.sp", "--under", "xdut")
    assert code == 0
    assert "stress_v = 3.0000" in out
    assert "xdut.xa.xn1" in out
    assert "of 2 hv devices" in out


def test_inner_node_is_flattened():
    subcircuits, top = stress.read_netlist([(CASES / "stress_deck.sp").read_text()])
    devices = dict(stress.hv_devices(subcircuits, top, ["xdut"]))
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
def test_worst_device_in_both_orders(order):
    devices = [("low", ["a", "0", "0", "0"]), ("high", ["b", "0", "0", "0"])][::order]
    vectors = {"a": np.array([1.0, 2.0]), "b": np.array([0.5, 3.5])}
    volts, device, _ = stress.worst_stress(devices, vectors)
    assert (volts, device) == (3.5, "high")


# The first case puts the worst on the first pair examined (d-g), the second on
# the last (s-b), so keeping the first or the last pair fails one of them.
@pytest.mark.parametrize("levels, volts, pair", [
    ({"d": 3.0, "g": 0.0, "s": 0.5, "b": 0.5}, 3.0, "dg"),
    ({"d": 0.5, "g": 0.5, "s": 3.0, "b": -0.2}, 3.2, "sb"),
])
def test_worst_pair_in_both_orders(levels, volts, pair):
    vectors = {node: np.array([level]) for node, level in levels.items()}
    found, _, found_pair = stress.worst_stress([("m", ["d", "g", "s", "b"])], vectors)
    assert found == pytest.approx(volts)
    assert found_pair == pair


@pytest.mark.parametrize("wave", [[3.3, 1.0, 0.2], [0.2, 1.0, 3.3]])
def test_worst_instant_in_both_orders(wave):
    vectors = {"a": np.array(wave)}
    volts, _, _ = stress.worst_stress([("m", ["a", "0", "0", "0"])], vectors)
    assert volts == pytest.approx(3.3)


# extracted core, one level with '/' as '_'

def test_flat_names_match_extraction(capsys):
    code, out = run(capsys, "--save", CASES / "stress_hier.sp", "--under", "xdut", "--flat", "core")
    assert code == 0
    subcircuits, top = stress.read_netlist([(CASES / "stress_flat.sp").read_text()])
    extracted = {node for _, nodes in stress.hv_devices(subcircuits, top, ["xdut"]) for node in nodes}
    assert set(saved_nodes(out)) == extracted - {"0"}
    assert "xdut.xcore.xdrv_top" in saved_nodes(out)


def test_schematic_names_without_flat(capsys):
    code, out = run(capsys, "--save", CASES / "stress_hier.sp", "--under", "xdut")
    assert code == 0
    assert saved_nodes(out) == ["n1", "n2", "xdut.xcore.inner", "xdut.xcore.xdrv.top"]


def test_several_instances(capsys):
    code, out = run(capsys, "--save", CASES / "stress_deck.sp", "--under", "xdut", "--under", "xother")
    assert code == 1 and "xother is an instance of sg13_hv_nmos" in out
    subcircuits, top = stress.read_netlist([(CASES / "stress_hier.sp").read_text(), "xsecond n3 n4 0 top\n"])
    devices = stress.hv_devices(subcircuits, top, ["xdut", "xsecond"])
    assert {name for name, _ in devices} >= {"xdut.xcore.xsw", "xsecond.xcore.xsw"}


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


def test_unknown_subcircuit_fails(capsys, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text().replace("xa p q vss inner", "xa p q vss inner\nxb p q vss mystery"))
    code, out = run(capsys, CASES / "stress_case.txt", deck, "--under", "xdut")
    assert code == 1 and "xdut.xb is an instance of mystery" in out


def test_missing_core_definition_fails(capsys, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "stress_flat.sp").read_text().replace(".subckt core", ".subckt spare"))
    code, out = run(capsys, "--save", deck, "--under", "xdut")
    assert code == 1 and "instance of core" in out


def test_wrong_port_count_fails(capsys, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text().replace("xa p q vss inner", "xa p q inner"))
    code, out = run(capsys, CASES / "stress_case.txt", deck, "--under", "xdut")
    assert code == 1 and "ports" in out


def test_flat_without_save_fails(capsys):
    code, out = run(capsys, CASES / "stress_case.txt", CASES / "stress_deck.sp", "--under", "xdut", "--flat", "outer")
    assert code == 1 and "--flat" in out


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
    assert saved_nodes(out) == ["n1", "n2", "xdut.xa.mid"]


def test_raw_without_netlist_fails(capsys):
    code, out = run(capsys, CASES / "stress_case.txt", "--under", "xdut")
    assert code == 1 and "no netlist" in out

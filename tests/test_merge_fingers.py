import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "merge")
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
_spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge_fingers)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def instances(text):
    """Instance name to (nets, model, parameters) of every transistor line."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (tuple(fields[1:5]), fields[5], parameters)
    return found


@pytest.fixture(scope="module")
def merged():
    return merge_fingers.merge(read("fingers.spice"))


def test_counts(merged):
    text, before, after = merged
    assert before == 13
    assert after == 9
    assert len(instances(text)) == 9


def test_identical_fingers_merged_with_m_and_mult(merged):
    found = instances(merged[0])
    nets, model, parameters = found["X0"]
    assert nets == ("drain", "gate", "vss", "vss")
    assert model == "sky130_fd_pr__nfet_01v8"
    assert parameters["m"] == "4"
    assert parameters["mult"] == "4"
    for name in ("X1", "X2", "X10"):
        assert name not in found


def test_finger_geometry_kept(merged):
    parameters = instances(merged[0])["X0"][2]
    assert parameters["w"] == "2.5"
    assert parameters["l"] == "0.15"
    assert (parameters["ad"], parameters["as"]) == ("0.4125", "0.4125")
    assert (parameters["pd"], parameters["ps"]) == ("2.83", "2.83")


def test_swapped_fingers_merge_with_their_junctions(merged):
    found = instances(merged[0])
    nets, _, parameters = found["X3"]
    assert nets == ("drain", "gate", "vss", "vss")
    assert (parameters["ad"], parameters["as"], parameters["m"]) == ("0.775", "0.4125", "2")
    assert "X4" not in found


def test_outer_junction_on_the_other_side_kept_apart(merged):
    parameters = instances(merged[0])["X12"][2]
    assert (parameters["ad"], parameters["as"]) == ("0.4125", "0.775")
    assert "m" not in parameters


@pytest.mark.parametrize("name", ["X5", "X6", "X7", "X11"])
def test_other_nets_or_sizes_never_merged(merged, name):
    parameters = instances(merged[0])[name][2]
    assert "m" not in parameters
    assert "mult" not in parameters


def test_dummies_stay_as_they_are(merged):
    found = instances(merged[0])
    for name in ("X8", "X9"):
        assert found[name][0] == ("vss", "vss", "vss", "vss")
        assert "m" not in found[name][2]


def test_capacitors_kept_as_written(merged):
    lines = merged[0].splitlines()
    assert "C0 drain gate 1.5e-15" in lines
    assert "C1 drain vss 2.5e-15" in lines
    assert lines[-1] == ".ends core"


@pytest.mark.parametrize("name", ["garbled.spice", "inductor.spice", "truncated.spice"])
def test_unreadable_netlist_fails(name):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(read(name))


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers:" in capsys.readouterr().err


def test_writes_the_merged_file(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, "fingers.spice"), str(target)]) == 0
    assert "m=4 mult=4" in target.read_text()


@pytest.fixture(scope="module")
def units():
    return merge_fingers.merge(read("units.spice"))


def lines_by_name(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_mim_units_merged_with_m_and_mf(units):
    found = lines_by_name(units[0])
    assert found["X0"][1:4] == ["gate", "vdd", "sky130_fd_pr__cap_mim_m3_1"]
    assert "m=2" in found["X0"] and "mf=2" in found["X0"]
    assert found["X2"][1:4] == ["vdd", "gate", "sky130_fd_pr__cap_mim_m3_2"]
    assert "m=2" in found["X2"]
    for name in ("X1", "X3"):
        assert name not in found


def test_mim_plates_never_swapped(units):
    found = lines_by_name(units[0])
    assert found["X4"][1:3] == ["vdd", "gate"]
    assert "m=2" not in found["X4"]


def test_other_sizes_and_resistors_kept(units):
    found = lines_by_name(units[0])
    for name in ("X5", "X6", "X7"):
        assert not any(word.startswith("m=") for word in found[name])
    assert found["X6"][1:5] == ["gate", "park", "vss", "sky130_fd_pr__res_high_po_0p69"]


def test_counts_with_units(units):
    text, before, after = units
    assert (before, after) == (10, 7)

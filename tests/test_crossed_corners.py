import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location(
    "crossed_corners", os.path.join(ROOT, "scripts", "crossed_corners.py"))
crossed = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossed)

LOCKED = [
    dict(name="tt", process="tt", vdd=1.8, temp=27),
    dict(name="ss_hot", process="ss", vdd=1.62, temp=85, res="high", cap="high"),
    dict(name="ss_cold", process="ss", vdd=1.62, temp=-40, res="high", cap="high"),
    dict(name="ff_hot", process="ff", vdd=1.98, temp=85, res="low", cap="low"),
    dict(name="ff_cold", process="ff", vdd=1.98, temp=-40, res="low", cap="low"),
]


def test_every_crossing_once():
    found = crossed.corners(LOCKED)
    assert len(found) == 20
    assert len({c["name"] for c in found}) == 20
    keys = {(c["process"], c["vdd"], c["temp"], c.get("res")) for c in found}
    assert ("ss", 1.62, 85, "low") in keys
    assert ("ff", 1.62, 85, "high") in keys
    assert ("sf", 1.98, -40, None) in keys


def test_locked_corners_left_out():
    keys = {(c["process"], c["vdd"], c["temp"], c.get("res")) for c in crossed.corners(LOCKED)}
    for corner in LOCKED:
        assert (corner["process"], corner["vdd"], corner["temp"], corner.get("res")) not in keys


def test_configuration_corners_left_out():
    _, existing = crossed.configuration(os.path.join(ROOT, "signoff", "pa.toml"))
    names = {c["name"] for c in crossed.corners(existing)}
    assert "ss_rclow_lv_hot" not in names
    assert "ff_rchigh_hv_hot" not in names
    assert len(names) == 18

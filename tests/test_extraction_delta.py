import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "extraction")
SCRIPT = os.path.join(ROOT, "scripts", "extraction_delta.py")
_spec = importlib.util.spec_from_file_location("extraction_delta", SCRIPT)
delta = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(delta)

CAPACITANCE = os.path.join(CASES, "capacitance.csv")


def run(resistance, capacitance=CAPACITANCE):
    return delta.main(["--capacitance", capacitance, "--resistance", os.path.join(CASES, resistance)])


def test_known_difference(capsys):
    assert run("resistance_close.csv") == 0
    out = capsys.readouterr().out
    assert "13.981 dBm" in out
    assert "13.781 dBm" in out
    assert "difference: -0.200 dB" in out


def test_difference_at_bound_passes():
    assert run("resistance_at_bound.csv") == 0


@pytest.mark.parametrize("case", ["resistance_low.csv", "resistance_high.csv"])
def test_just_over_bound_fails(case, capsys):
    assert run(case) == 1
    assert "0.301" in capsys.readouterr().out


def test_missing_file_fails(capsys):
    assert run("no_such_run.csv") == 2
    assert "no_such_run.csv" in capsys.readouterr().err


def test_missing_capacitance_run_fails():
    assert run("resistance_close.csv", os.path.join(CASES, "no_such_run.csv")) == 2


def test_missing_tt_row_fails(capsys):
    assert run("resistance_no_tt.csv") == 2
    assert "0 rows of pout at tt" in capsys.readouterr().err


def test_garbled_value_fails(capsys):
    assert run("resistance_garbled.csv") == 2
    assert "13.7x08" in capsys.readouterr().err


def test_missing_column_fails(capsys):
    assert run("resistance_no_value_column.csv") == 2
    assert "no column value" in capsys.readouterr().err


def test_exit_status_from_command_line():
    ran = subprocess.run([sys.executable, SCRIPT, "--capacitance", CAPACITANCE,
                          "--resistance", os.path.join(CASES, "resistance_high.csv")],
                         capture_output=True, text=True)
    assert ran.returncode == 1

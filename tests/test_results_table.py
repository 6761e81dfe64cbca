import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "results_table")


def case(name):
    return os.path.join(CASES, name)


def row(lines, name):
    line = next(line for line in lines if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_mixed_run_labelled_from_report():
    lines = results_table.table(case("mixed"))
    assert lines[2].startswith("| function_tt |")
    assert lines[-1].startswith("| startup |")
    assert row(lines, "startup")[6] == "not measured"
    assert row(lines, "pout")[2:7] == ["13.98", "10.41", "ss_rclow_lv_hot", "0.408",
                                       "met, extracted core (capacitance only)"]
    assert row(lines, "model_agreement")[6] == "met, model fitted on the extracted core (capacitance only)"
    assert row(lines, "h2")[6] == "not measured"


def test_resistance_run_labelled_from_report():
    assert results_table.core_label(case("rc")) == ("pa_rc", "extracted core (with resistance)")


def test_resistance_column():
    lines = results_table.table(case("mixed"), case("rc"))
    assert lines[0].endswith("| With resistance |")
    assert lines[1].count("|---") == 8
    assert row(lines, "pout")[7] == "10.15 at ss_rclow_lv_hot"
    assert row(lines, "pae")[7] == "34.88 at ss_rclow_lv_hot"
    assert row(lines, "sw_vgd")[7] == "1.934 at ff_rchigh_hv_hot"
    assert row(lines, "cascode_vdg")[7] == "3.02 at ff_rchigh_hv_hot"
    assert row(lines, "gain")[7] == ""
    assert row(lines, "gate_ripple")[7] == "0.0934 at ff_rchigh_hv_hot"


def test_capacitance_run_as_resistance_run_fails():
    with pytest.raises(results_table.RunError, match="capacitance only"):
        results_table.table(case("mixed"), case("mixed"))


def test_missing_report_fails(capsys):
    assert results_table.main(["--run", case("no_report")]) == 1
    error = capsys.readouterr().err
    assert "report.json: missing file" in error


def test_leftover_netlist_keeps_label():
    assert os.path.isfile(os.path.join(case("leftover"), "netlists", "pa_stage.spice"))
    assert results_table.core_label(case("leftover")) == ("pa", "schematic")
    assert row(results_table.table(case("leftover")), "pout")[6] == "met, schematic"


def test_report_without_inputs_fails():
    with pytest.raises(results_table.RunError, match="no record"):
        results_table.core_label(case("lock_only"))


def test_corner_table_sets_both_extractions_side_by_side():
    lines = results_table.corner_table(case("mixed"), [case("rc")])
    assert lines[0].startswith("| Corner | Pout (dBm), c / rc |")
    assert row(lines, "tt") == ["tt", "13.98 / 13.81", "46.9 / 45.1", "1.442 / 1.451", "2.788 / 2.801", "pa_rc"]
    assert row(lines, "ss_rclow_lv_hot")[1] == "10.41 / 10.15"
    assert row(lines, "ss_hot") == ["ss_hot", "11.57 /", "/", "/", "/", "not run"]


def test_corner_table_refuses_a_corner_in_two_runs():
    with pytest.raises(results_table.RunError, match="more than one"):
        results_table.corner_table(case("mixed"), [case("rc"), case("rc")])


def test_corner_table_refuses_capacitance_run_as_resistance():
    with pytest.raises(results_table.RunError, match="capacitance only"):
        results_table.corner_table(case("mixed"), [case("mixed")])


def test_record_configuration_found_below_signoff():
    assert results_table.configuration_path("fast_corners").endswith(os.path.join("signoff", "rc", "fast_corners.toml"))
    with pytest.raises(results_table.RunError, match="0 configurations"):
        results_table.configuration_path("nokit")

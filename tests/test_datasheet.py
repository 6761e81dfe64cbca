import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_table  # noqa: E402
import plot_datasheet  # noqa: E402

CROSSED = "ss_rclow_lv_hot"
OFFSETS = {"tt": 0, "ss_hot": -1, "ss_cold": -2, "ff_hot": 1, "ff_cold": 2, CROSSED: 3}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_run(root, step):
    """A run folder whose figures are 10 at tt and move by `step` for each corner's offset."""
    write(root / "spec" / "values.csv",
          "row,where,value,unit,netlist\n" + "".join(f"pout,{corner},1,dBm,schematic\n" for corner in OFFSETS))
    write(root / "spec" / "tx" / "tt" / "post.log.cmd", "python3 -m pa_measure tx --f0 2.45e9 --available-dbm 0\n")
    write(root / "report.json", json.dumps({"name": "pa", "inputs": {"cells/pa_core.sp": "0" * 64}}))
    for corner, offset in OFFSETS.items():
        for bench in ("tx", "stability", "model"):
            names = [key.split(".")[1] for _, key, _, _ in datasheet_table.PARAMETERS if key.startswith(bench + ".")]
            lines = "".join(f"{name} = {10 + step * offset:g}\n" for name in names)
            write(root / "spec" / bench / corner / datasheet_table.LOGS[bench], "noise = text\n" + lines)
    return root


def row(lines, start):
    line = next(line for line in lines if line.startswith(f"| {start}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("step", [1.5, -1.5])
def test_min_and_max_in_either_order(tmp_path, step):
    lines = datasheet_table.table(str(make_run(tmp_path, step)))
    cells = row(lines, "Power gain")
    assert cells[1:4] == ["7.00", "10.00", "13.00"]
    assert cells[5] == "schematic"
    assert row(lines, "Model output power,")[5] == "model"
    assert CROSSED in lines[-1]


def test_extracted_core_labelled_from_report(tmp_path):
    run = make_run(tmp_path, 1.0)
    inputs = {"cells/pa_stage.sp": "0" * 64, "build/layout/pa_stage.gds": "1" * 64}
    write(run / "report.json", json.dumps({"name": "pa", "inputs": inputs}))
    assert row(datasheet_table.table(str(run)), "DC power")[5] == "extracted core (capacitance only)"


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path, 1.0)
    os.remove(run / "report.json")
    with pytest.raises(datasheet_table.DatasheetError, match="report.json: missing file"):
        datasheet_table.table(str(run))


def test_missing_figure_fails(tmp_path, capsys):
    run = make_run(tmp_path, 1.0)
    write(run / "spec" / "stability" / "ff_hot" / "run.log", "mu_min = 1.01\n")
    assert datasheet_table.main(["--run", str(run)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "ff_hot" in error and "switch_idle_ua" in error


def test_missing_file_fails(tmp_path, capsys):
    run = make_run(tmp_path, 1.0)
    os.remove(run / "spec" / "model" / "ss_cold" / "command.log")
    with pytest.raises(datasheet_table.DatasheetError, match="model/ss_cold/command.log: missing file"):
        datasheet_table.table(str(run))

    assert plot_datasheet.main(["--run", str(run), "--sweeps", str(tmp_path / "sweeps"), "--out", str(tmp_path)]) == 1
    assert "drive.csv: missing file" in capsys.readouterr().err


def add_steps(root):
    """Ramp, off and startup logs: step k gives 4 + 3 k dBm at tt and moves with the corner."""
    for corner, offset in OFFSETS.items():
        lines = ""
        for step in range(4):
            lines += (f"pout_step{step}_dbm = {4 + 3 * step + offset:g}\npae_step{step}_pct = {10 * step + 5:g}\n"
                      f"pdc_step{step}_mw = {20 + 10 * step:g}\n")
        write(root / "spec" / "ramp" / corner / "post.log", lines)
        write(root / "spec" / "off" / corner / "run.log", f"supply_off_ua = {0.01 * (offset + 4):g}\n")
        write(root / "spec" / "startup" / corner / "run.log", f"startup_us = {0.5 + 0.1 * offset:g}\n")
    return root


def test_steps_table(tmp_path):
    lines = datasheet_table.steps_table(str(add_steps(make_run(tmp_path, 1.0))))
    assert lines[0] == "| Step | Segments on | tt | ss_hot | ss_cold | ff_hot | ff_cold | " + CROSSED + " |"
    assert row(lines, "3 ")[:4] == ["3", "4", "13.00 / 35.0 / 50.0", "12.00 / 35.0 / 50.0"]
    assert row(lines, "0 ")[2] == "4.00 / 5.0 / 20.0"
    assert row(lines, "Supply current")[1:3] == ["0.040", "0.030"]
    assert row(lines, "Start-up time")[-1] == "0.80"


def test_steps_table_missing_ramp_fails(tmp_path, capsys):
    run = add_steps(make_run(tmp_path, 1.0))
    write(run / "spec" / "ramp" / "ff_cold" / "post.log", "pout_step0_dbm = 1\n")
    assert datasheet_table.main(["--run", str(run), "--steps"]) == 1
    assert "ramp/ff_cold/post.log: no figure" in capsys.readouterr().err

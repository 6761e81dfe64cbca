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
    inputs = {"cells/pa_core.sp": "0" * 64, "build/layout/pa_core.gds": "1" * 64}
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

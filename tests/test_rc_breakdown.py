import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rc_breakdown")
SCRIPT = os.path.join(ROOT, "scripts", "rc_breakdown.py")
_spec = importlib.util.spec_from_file_location("rc_breakdown", SCRIPT)
rc_breakdown = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rc_breakdown)

COUNTS = {"sw_gate": 2, "vss": 3, "driver": 3, "drain": 1, "sw_x": 1, "cascode_gates": 2, "bias": 1,
          "gate_drivers": 2}


def read(name="cells.spice"):
    with open(os.path.join(CASES, name), newline="") as handle:
        return handle.read()


def resistor_names(text, indices):
    lines = text.splitlines()
    return sorted(lines[index].split()[0] for index in indices)


@pytest.fixture(scope="module")
def netlist():
    return rc_breakdown.Netlist(read())


# grouping

def test_groups(netlist):
    assert {group: len(indices) for group, indices in netlist.resistors.items()} == COUNTS
    assert netlist.unknown == {}
    assert resistor_names(read(), netlist.resistors["driver"]) == ["Rw5", "Rw6", "Rw7"]
    assert resistor_names(read(), netlist.resistors["vss"]) == ["Rw2", "Rw3", "Rw4"]


@pytest.mark.parametrize("node, net", [("sw_gate", "sw_gate"), ("sw_gate__label3xn1", "sw_gate"),
                                       ("drv_x__label2xt0", "drv_x"), ("drv_drain", "drv_drain"),
                                       ("sw_gatex", "sw_gatex"), ("sw_x__a__b", "sw_x"),
                                       ("xgates_xseg0_drive__n1", "xgates_*")])
def test_net_of_node(netlist, node, net):
    assert netlist.net(node) == net


def test_cells_outside_the_core_are_not_read(netlist):
    # Rfeed in pa_bias joins bias and sw_gate, which would fail inside the core
    assert "Rfeed" not in resistor_names(read(), sum(netlist.resistors.values(), []))


# shorting

@pytest.mark.parametrize("group", list(COUNTS))
def test_only_the_group_is_shorted(netlist, group):
    before = read().splitlines(keepends=True)
    after = netlist.shorted(group).splitlines(keepends=True)
    assert len(after) == len(before)
    changed = [index for index in range(len(before)) if before[index] != after[index]]
    assert changed == sorted(netlist.resistors[group])
    for index in changed:
        old, new = before[index].split(), after[index].split()
        assert new[:3] == old[:3] and new[3] == "0.001" and len(new) == 4


def test_spacing_and_line_ends_kept():
    text = read().replace("Rw2 vss vss__label6xt2 0.31\n", "Rw2  vss\tvss__label6xt2 0.31 \r\n")
    shorted = rc_breakdown.Netlist(text).shorted("vss")
    assert "Rw2  vss\tvss__label6xt2 0.001 \r\n" in shorted
    assert "Rw3\tvss__label6xt2   vss__label6xt3  0.001  \n" in shorted


def test_unchanged_copy_is_the_text(netlist):
    assert "".join(netlist.lines) == read()


# unknown nets

def test_unknown_net_reported():
    text = read().replace(".ends pa_stage", "Rw20 iref iref__label9xn1 5.0\nRw21 iref__label9xn1 iref__label9xt0 5.0\n"
                                           "Cw2 sw_gatex vss 1e-15\n.ends pa_stage")
    netlist = rc_breakdown.Netlist(text)
    assert netlist.unknown == {"iref": 2, "sw_gatex": 0}
    figures = {name: {"pout_dbm": 9.5, "pae_pct": 32.0} for name in ("none", "sw_gate")}
    text = rc_breakdown.report("ss_rclow_lv_hot", "python3 scripts/rc_breakdown.py", "abc1234 (clean tree)",
                               "2000-01-01", netlist, figures, 10.6, 35.0, 6)
    assert "iref (2 resistors), sw_gatex (0 resistors)" in text


def test_unknown_port_reported():
    text = read().replace(".subckt pa_stage drv_gate", ".subckt pa_stage iref drv_gate")
    assert rc_breakdown.Netlist(text).unknown == {"iref": 0}


# failures

@pytest.mark.parametrize("line", ["Rw0 sw_gate sw_gate__label3xn1",
                                  "Rw0 sw_gate sw_gate__label3xn1 1.2x5",
                                  "Rw0 sw_gate sw_gate__label3xn1 1.25 m=2",
                                  "Rw0 sw_gate sw_gate__label3xn1 -1.25",
                                  "Rw0 sw_gate sw_gate__label3xn1 0",
                                  "Rw0 sw_gate sw_gate__label3xn1 {1.25}"])
def test_garbled_resistor_fails(line):
    text = read().replace("Rw0 sw_gate sw_gate__label3xn1 1.25", line)
    with pytest.raises(rc_breakdown.BreakdownError, match="line 9: cannot read resistor"):
        rc_breakdown.Netlist(text)


def test_continued_resistor_fails():
    text = read().replace("Rw0 sw_gate sw_gate__label3xn1 1.25", "Rw0 sw_gate sw_gate__label3xn1\n+ 1.25")
    with pytest.raises(rc_breakdown.BreakdownError):
        rc_breakdown.Netlist(text)


def test_resistor_across_groups_fails():
    text = read().replace("Rw8 drain drain__label7xt1 0.12", "Rw8 drain sw_x__label1xt4 0.12")
    with pytest.raises(rc_breakdown.BreakdownError, match="joins nets drain and sw_x"):
        rc_breakdown.Netlist(text)


def test_missing_core_fails():
    with pytest.raises(rc_breakdown.BreakdownError, match="0 subcircuits named pa_stage"):
        rc_breakdown.Netlist(read().replace(".subckt pa_stage", ".subckt pa_kore"))


def test_unclosed_core_fails():
    text = read().replace(".ends pa_stage", "")
    text = text[:text.index("* pa_input_match")]
    with pytest.raises(rc_breakdown.BreakdownError, match="no .ends"):
        rc_breakdown.Netlist(text)


def test_missing_deck_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* tx\n.end\n")
    with pytest.raises(rc_breakdown.BreakdownError, match="missing deck file .*cells.spice"):
        rc_breakdown.deck_files(str(tmp_path), str(tmp_path))


@pytest.mark.parametrize("output, message", [("pae_pct = 32.1\n", "no figure pout_dbm"),
                                             ("pout_dbm = 9.57\n", "no figure pae_pct"),
                                             ("pout_dbm = nan\npae_pct = 32.1\n", "pout_dbm = nan"),
                                             ("", "no figure pout_dbm")])
def test_missing_figure_fails(output, message):
    with pytest.raises(rc_breakdown.BreakdownError, match=message):
        rc_breakdown.read_figures(output, "sw_gate")


def test_figures_read():
    output = "pout_dbm = 9.933\npae_pct = 33.4\ngain_db = 9.9\n"
    assert rc_breakdown.read_figures(output, "sw_gate") == {"pout_dbm": 9.933, "pae_pct": 33.4}


def test_failed_run_fails_all(monkeypatch):
    def simulate(name, folder, init_folder, post, minutes):
        if name == "vss":
            raise rc_breakdown.BreakdownError("vss: ngspice failed on run.sp (exit 1, see run.log)")
        return {"pout_dbm": 9.6, "pae_pct": 32.0}

    monkeypatch.setattr(rc_breakdown, "simulate", simulate)
    runs = {"none": "a", "sw_gate": "b", "vss": "c"}
    with pytest.raises(rc_breakdown.BreakdownError, match="vss: ngspice failed"):
        rc_breakdown.run_all(runs, "spice", ["true"], 1, 2)


def test_unknown_group_fails(capsys):
    with pytest.raises(SystemExit):
        rc_breakdown.main(["--groups", "sw_gate,gate"])
    assert "unknown group gate" in capsys.readouterr().err


# table

def test_report(netlist):
    figures = {"none": {"pout_dbm": 9.571, "pae_pct": 32.11}, "sw_gate": {"pout_dbm": 9.933, "pae_pct": 33.4},
               "driver": {"pout_dbm": 9.788, "pae_pct": 32.8}}
    text = rc_breakdown.report("ss_rclow_lv_hot", "python3 scripts/rc_breakdown.py --jobs 6", "abc1234 (dirty tree)",
                               "2000-01-01", netlist, figures, 10.64, 35.2, 6)
    first = text.splitlines()[0]
    for word in ("scripts/rc_breakdown.py", "--jobs 6", "abc1234 (dirty tree)", "ss_rclow_lv_hot", "2000-01-01"):
        assert word in first
    assert "| none | 0 | 9.571 |  | 32.1 |" in text
    assert "| sw_gate | 2 | 9.933 | 0.362 | 33.4 |" in text
    assert "| drv_gate, drv_x, drv_drain | 3 | 9.788 | 0.217 | 32.8 |" in text
    assert "| bias | 1 | not run |  |  |" in text
    assert "add up to 0.579 dB" in text
    assert "whole loss to resistance is 1.069 dB" in text
    assert "The 3 runs took 35 minutes of wall time, 3 at once." in text


def test_bench_settings_follow_the_include():
    post, minutes = rc_breakdown.bench_settings()
    assert post[:3] == ["python3", "-m", "pa_measure"]
    assert minutes == 90

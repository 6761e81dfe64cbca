import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
_spec = importlib.util.spec_from_file_location("rc_steps", os.path.join(ROOT, "scripts", "rc_steps.py"))
rc_steps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rc_steps)

DECK = """* tx
vdrv_on drv_on 0 {vdd}
vseg_on0 seg_on0 0 {vdd}
vseg_on1 seg_on1 0 {vdd}
vseg_on2 seg_on2 0 {vdd}
vseg_on3 seg_on3 0 {vdd}
xdut rfin rfout vdd 0 iref drv_on seg_on0 seg_on1 seg_on2 seg_on3 pa_top
"""


@pytest.mark.parametrize("step, on", [(0, [0]), (1, [0, 1]), (2, [0, 1, 2]), (3, [0, 1, 2, 3])])
def test_step_deck_turns_off_the_segments_above(step, on):
    text = rc_steps.step_deck(DECK, step)
    for k in range(4):
        expected = "{vdd}" if k in on else "0"
        assert f"vseg_on{k} seg_on{k} 0 {expected}\n" in text
    assert "vdrv_on drv_on 0 {vdd}\n" in text
    assert text.endswith("pa_top\n")


def test_missing_segment_source_fails():
    with pytest.raises(rc_steps.BreakdownError, match=r"segment sources \[0, 1, 3\]"):
        rc_steps.step_deck(DECK.replace("vseg_on2 seg_on2 0 {vdd}\n", ""), 1)


def test_report_gives_drops_and_differences():
    figures = {}
    for step, (cap, res) in enumerate([(4.3, 4.0), (7.7, 7.3), (10.8, 10.3), (14.0, 13.3)]):
        figures[f"capacitance_{step}"] = {"pout_dbm": cap, "pae_pct": 10.0}
        figures[f"resistance_{step}"] = {"pout_dbm": res, "pae_pct": 9.0}
    text = rc_steps.report("tt", "python3 scripts/rc_steps.py", "abc (clean tree)", "2026-01-01", figures, 20.0, 8)
    assert "| 3 | 4 | 14.00 |  | 13.30 |  | -0.70 |" in text
    assert "| 2 | 3 | 10.80 | 3.20 | 10.30 | 3.00 | -0.50 |" in text
    assert "| 0 | 1 | 4.30 | 3.40 | 4.00 | 3.30 | -0.30 |" in text

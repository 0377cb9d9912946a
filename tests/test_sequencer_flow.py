"""Tests of the flow script's report readers"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import sequencer_flow  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402

APPLIED = """create_clock -name clk -period 20.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def figures_text(slow_setup=13.9, fast_setup=15.1, slow_hold=0.63, fast_hold=0.16, derate_acts=True):
    step = 0.1 if derate_acts else 0.0
    lines = []
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        lines += [f"setup_slack {corner} {setup}", f"hold_slack {corner} {hold}"]
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        lines += [f"setup_slack_underated {corner} {setup + step}", f"hold_slack_underated {corner} {hold + step}"]
    lines += ["max_slew_violations all 0", "max_capacitance_violations all 2", "antenna_violations all 1"]
    return "\n".join(lines) + "\n"


def read(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    return sequencer_flow.read_figures(path)


@pytest.mark.parametrize(
    "text, expected",
    [
        (APPLIED, 5.0),
        ("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n", 3.0),
        ("set_timing_derate -early 0.95\nset_timing_derate -late 1.03\n", 3.0),
        ("set_timing_derate -early 0.90\nset_timing_derate -late 1.10\nset_timing_derate -net_delay -late 1.06\n", 6.0),
        ("set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05\n"
         "set_timing_derate -net_delay -early 0.92\nset_timing_derate -net_delay -late 1.08\n", 5.0),
        ("set_timing_derate -early 1.05\nset_timing_derate -late 1.05\n", -5.0),
    ],
)
def test_derate_is_the_smallest_applied(text, expected):
    assert sequencer_flow.read_derate(text) == pytest.approx(expected)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "set_timing_derate -early 0.95\n",
        "set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05\n",
        "set_timing_derate -data -early 0.95\nset_timing_derate -late 1.05\n",
        "set_timing_derate -cell_check -early 0.95\nset_timing_derate -cell_check -late 1.05\n",
    ],
)
def test_missing_derate_fails(text):
    with pytest.raises(FlowError):
        sequencer_flow.read_derate(text)


def test_period_of_the_one_clock():
    assert sequencer_flow.read_period(APPLIED) == 20.0
    with pytest.raises(FlowError):
        sequencer_flow.read_period("set_timing_derate -early 0.95\n")
    with pytest.raises(FlowError):
        sequencer_flow.read_period(APPLIED + "create_clock -name other -period 10 [get_ports {x}]\n")


@pytest.mark.parametrize("slow, fast", [(13.9, 15.1), (15.1, 13.9)])
def test_worse_corner_in_both_orders(tmp_path, slow, fast):
    figures = read(tmp_path, figures_text(slow_setup=slow, fast_setup=fast, slow_hold=fast / 100, fast_hold=slow / 100))
    summary = sequencer_flow.summarise(figures, APPLIED, 0, 0, 0)
    assert summary["setup_slack_ns"] == pytest.approx(13.9)
    assert summary["hold_slack_ns"] == pytest.approx(0.139)
    assert summary["period_ns"] == 20.0
    assert summary["derate_pct"] == pytest.approx(5.0)


def test_violations_add_up(tmp_path):
    summary = sequencer_flow.summarise(read(tmp_path, figures_text()), APPLIED, 4, 8, 16)
    assert summary["violations"] == 4 + 8 + 16 + 2 + 1


def test_derate_that_does_not_act_fails(tmp_path):
    with pytest.raises(FlowError):
        sequencer_flow.summarise(read(tmp_path, figures_text(derate_acts=False)), APPLIED, 0, 0, 0)


@pytest.mark.parametrize(
    "text",
    [
        "",
        figures_text().replace("hold_slack fast 0.16\n", ""),
        figures_text().replace("antenna_violations all 1", "antenna_violations all"),
        figures_text().replace("hold_slack fast 0.16", "hold_slack fast nan?"),
        figures_text().replace("hold_slack fast 0.16", "hold_slack fast nan"),
        figures_text().replace("setup_slack slow 13.9", "setup_slack slow 1e+30"),
        figures_text() + "setup_slack slow 13.9\n",
    ],
)
def test_missing_or_garbled_figures_fail(tmp_path, text):
    with pytest.raises(FlowError):
        read(tmp_path, text)


def test_metric_and_count_readers(tmp_path):
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert sequencer_flow.read_metric(route, "detailedroute__route__drc_errors") == 3
    for value in (-1, 1.5, "0", None):
        route.write_text(json.dumps({"detailedroute__route__drc_errors": value}))
        with pytest.raises(FlowError):
            sequencer_flow.read_metric(route, "detailedroute__route__drc_errors")
    with pytest.raises(FlowError):
        sequencer_flow.read_metric(route, "other")
    with pytest.raises(FlowError):
        sequencer_flow.read_metric(tmp_path / "none.json", "other")

    count = tmp_path / "6_drc_count.rpt"
    count.write_text("7\n")
    assert sequencer_flow.read_count(count) == 7
    count.write_text("")
    with pytest.raises(FlowError):
        sequencer_flow.read_count(count)
    with pytest.raises(FlowError):
        sequencer_flow.read_count(tmp_path / "none.rpt")

"""Tests of the datasheet plots' log reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from plots import printed_figures  # noqa: E402
from spicedata import MeasureError  # noqa: E402


def write(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


def test_reads_each_figure(tmp_path):
    log = write(tmp_path, "vout_p2             =  1.795463e+00 from=  2.4e-06 to=  2.6e-06\nvout_p3 = 1.7926\nother = 3\n")
    figures = printed_figures(log, {"vout_p2", "vout_p3"})
    assert figures == {"vout_p2": pytest.approx(1.795463), "vout_p3": pytest.approx(1.7926)}


def test_missing_figure_fails(tmp_path):
    log = write(tmp_path, "vout_p2 = 1.79\n")
    with pytest.raises(MeasureError, match="vout_p3"):
        printed_figures(log, {"vout_p2", "vout_p3"})


def test_repeated_figure_fails(tmp_path):
    log = write(tmp_path, "vout_p2 = 1.79\nvout_p2 = 1.81\n")
    with pytest.raises(MeasureError, match="twice"):
        printed_figures(log, {"vout_p2"})


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run log"):
        printed_figures(tmp_path / "run.log", {"vout_p2"})

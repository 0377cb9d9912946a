"""Tests of the reset log parser"""

from pathlib import Path

import pytest

import reset_test
from spicedata import MeasureError

CLEAN = (Path(__file__).parent / "cases" / "reset_clean.log").read_text()


def with_line(text, phase, replacement):
    lines = [replacement if line.startswith(f"check {phase} ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def test_clean_log_has_no_unknowns():
    assert reset_test.parse(CLEAN) == 0


@pytest.mark.parametrize("values, count", [("tload=0 busy=0 done=0 pass=x", 1), ("tload=x busy=z done=0 pass=1", 2)])
def test_unknown_and_floating_outputs_count(values, count):
    text = with_line(CLEAN, "x_inputs", f"check x_inputs {values}")
    text = text.replace("reset_unknowns = 0", f"reset_unknowns = {count}")
    assert reset_test.parse(text) == count


def test_unknowns_in_two_phases_add_up():
    text = with_line(CLEAN, "x_inputs", "check x_inputs tload=0 busy=0 done=x pass=x")
    text = with_line(text, "x_reset_in_run", "check x_reset_in_run tload=x busy=0 done=0 pass=0")
    text = text.replace("reset_unknowns = 0", "reset_unknowns = 3")
    assert reset_test.parse(text) == 3


@pytest.mark.parametrize(
    "text",
    [
        "",
        with_line(CLEAN, "known_idle", ""),
        with_line(CLEAN, "known_idle", "check known_idle tload=0 busy=0 done=0"),
        with_line(CLEAN, "known_idle", "check known_idle tload=0 busy=0 done=0 pass=01"),
        CLEAN.replace("reset_unknowns = 0\n", ""),
        CLEAN.replace("reset_checks = 10", "reset_checks = 11"),
        CLEAN.replace("reset_unknowns = 0", "reset_unknowns = 2"),
        CLEAN.replace("reset_unknowns = 0", "reset_unknowns = 0\nreset_unknowns = 0"),
        CLEAN + "VCD warning: something\n",
        with_line(CLEAN, "known_idle", "check known_released tload=0 busy=0 done=0 pass=0"),
    ],
)
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        reset_test.parse(text)


def test_missing_image_fails(tmp_path):
    with pytest.raises(MeasureError):
        reset_test.run(tmp_path / "none.vvp")

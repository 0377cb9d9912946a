"""Tests of the corner-crossing run."""

import os
import stat
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = (CASES / "crossings_load_step.txt").read_text()
STABILITY = (CASES / "crossings_stability.txt").read_text()
STEP_CORNER = "ss_3v0_100c_high_1v6"
SPECIFICATION = crossings.rows("tests/cases/crossings_limits.toml")


def test_corner_names_carry_every_setting():
    assert crossings.Crossing("load_step", "ss", 3.0, 100.0, "high", 1.6).corner == STEP_CORNER
    assert crossings.Crossing("test_mode", "fs", 3.6, 0.0, "low", 1.95).corner == "fs_3v6_0c_low_1v95"


def test_rows_follow_includes():
    assert {row["name"] for row in SPECIFICATION} == {
        "settle", "undershoot_typical", "undershoot_spread", "peak_samples", "undershoot", "undershoot_samples", "light",
        "settle_hot", "peak_hot"}


def test_judged_rows_leave_out_stretch_and_statistic_and_rename_sampled_rows():
    assert crossings.judged_rows(SPECIFICATION, "load_step") == ["settle", "peak_samples_nominal", "undershoot"]
    assert crossings.judged_rows(SPECIFICATION, "wake") == ["light"]
    assert crossings.judged_rows(SPECIFICATION, "stability") == []


def test_a_sampled_row_with_the_bounds_of_a_plain_row_gets_no_copy():
    assert [row["name"] for row in crossings.copied_rows(SPECIFICATION)] == ["peak_samples"]


def test_a_missing_configuration_fails():
    with pytest.raises(FileNotFoundError):
        crossings.rows("tests/cases/no_such_file.toml")


def test_limits_file_holds_the_corner_and_a_plain_copy_of_each_sampled_row():
    crossing = crossings.Crossing("load_step", "sf", 3.0, 100.0, "low", 1.95)
    limits = tomllib.loads(crossings.limits_text(crossing, SPECIFICATION))
    assert limits["corner"] == [dict(name="sf_3v0_100c_low_1v95", process="sf", vdd=3.0, temp=100.0,
                                     res="low", cap="low", params=dict(vlogic=1.95))]
    [copy] = limits["spec"]
    assert (copy["name"], copy["figure"], copy["max"], copy["unit"]) == ("peak_samples_nominal", "load_step.peak_v", 1.908, "V")
    assert not {"samples", "corners", "min"} & set(copy)


def test_typical_passives_leave_res_and_cap_to_the_kit():
    crossing = crossings.Crossing("stability", "ss", 3.6, 0.0, "typical", 1.6)
    corner = tomllib.loads(crossings.limits_text(crossing, SPECIFICATION))["corner"][0]
    assert "res" not in corner and "cap" not in corner


def test_parse_reads_signoff_verdicts_and_values():
    verdicts = crossings.parse(STEP, STEP_CORNER)
    assert verdicts["settle"][:3] == ("FAIL", 221.345, "ns")
    assert verdicts["undershoot"][:3] == ("PASS", 223.893, "mV")
    assert verdicts["settle"][3] == "at most 200, missed on the schematic"


def test_parse_turns_an_unmeasured_row_into_an_error():
    verdicts = crossings.parse(STABILITY, "tt_3v6_0c_low_1v6")
    assert verdicts["inner_pm_light"][0] == "ERROR"
    assert "no line 'inner_pm_light_deg" in verdicts["inner_pm_light"][3]
    assert verdicts["pm_light"][:2] == ("PASS", 57.932)


@pytest.mark.parametrize("line", [
    "row settle, missed on the schematic: 221.345 ns at most 200 at ss_3v0_100c_high_1v6",
    "row settle, missed on the schematic: fast ns (at most 200) at ss_3v0_100c_high_1v6",
    "row settle, waived: 221.345 ns (at most 200) at ss_3v0_100c_high_1v6",
    "row settle missed",
])
def test_parse_fails_on_a_garbled_row(line):
    with pytest.raises(ValueError):
        crossings.parse(line, STEP_CORNER)


def test_parse_passes_over_rows_it_does_not_judge():
    line = "row settle_hot, met on the schematic: 150 ns (at most 200) at ss_3v0_100c_high_1v6 temp=100"
    verdicts = crossings.parse(STEP + line + "\n", STEP_CORNER, {"settle", "undershoot"})
    assert set(verdicts) == {"settle", "undershoot"}
    with pytest.raises(ValueError):
        crossings.parse(STEP + line + "\n", STEP_CORNER)


def test_parse_fails_on_a_verdict_from_another_corner():
    with pytest.raises(ValueError):
        crossings.parse(STEP, "ss_3v0_100c_low_1v6")


@pytest.mark.parametrize("verdicts, result", [
    (["PASS", "FAIL", "ERROR"], "ERROR"), (["ERROR", "FAIL", "PASS"], "ERROR"),
    (["PASS", "FAIL"], "FAIL"), (["FAIL", "PASS"], "FAIL"), (["PASS"], "PASS"), ([], "ERROR")])
def test_worst_verdict_in_either_order(verdicts, result):
    assert crossings.worst(verdicts) == result


def test_judge_keeps_consistent_verdicts_and_flags_unprinted_rows():
    crossing = crossings.Crossing("load_step", "ss", 3.0, 100.0, "high", 1.6)
    verdicts = crossings.judge(crossing, ["settle", "undershoot", "peak_samples_nominal", "extra"], STEP, 1)
    assert [verdicts[name][0] for name in ("settle", "undershoot", "extra")] == ["FAIL", "PASS", "ERROR"]
    assert verdicts["extra"][3] == "no verdict printed"


@pytest.mark.parametrize("output, code", [(STEP, 0), (STEP, 2), (STEP.replace("missed", "met"), 1)])
def test_judge_distrusts_an_exit_that_disagrees_with_the_rows(output, code):
    crossing = crossings.Crossing("load_step", "ss", 3.0, 100.0, "high", 1.6)
    verdicts = crossings.judge(crossing, ["settle", "undershoot"], output, code)
    assert {verdict for verdict, *_ in verdicts.values()} == {"ERROR"}


def fake_signoff(folder, status, code):
    """A signoff on PATH that gives one row the status for whichever corner it is asked about."""
    script = folder / "signoff"
    script.write_text("#!/bin/sh\nwhile [ \"$1\" != --corner ]; do shift; done\n"
                      f"echo \"row bias_startup, {status}: 48.2 ns (at most 400) at $2\"\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("status, code, exit", [
    ("met on the schematic", 0, 0), ("missed on the schematic", 1, 1),
    ("met on the schematic", 2, 2), ("met on the schematic", 1, 2)])
def test_the_exit_follows_signoff(tmp_path, monkeypatch, capsys, status, code, exit):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, status, code))
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    assert crossings.main(["--bench", "bias_startup", "--process", "tt"]) == exit
    assert "| tt | 3.6 | 100 | low | 1.6 | 48.2" in capsys.readouterr().out


def test_a_silent_signoff_is_an_error(tmp_path, monkeypatch):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    assert crossings.main(["--bench", "bias_startup", "--process", "ff"]) == 2


def counting_signoff(folder, code):
    """A signoff on PATH that meets bias_startup and counts its calls in a file."""
    script = folder / "signoff"
    script.write_text("#!/bin/sh\necho run >> \"$(dirname \"$0\")/calls\"\n"
                      "while [ \"$1\" != --corner ]; do shift; done\n"
                      "echo \"row bias_startup, met on the schematic: 48.2 ns (at most 400) at $2\"\n"
                      f"exit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def clean_tree_at(commit):
    return lambda *arguments: "" if arguments[0] == "status" else commit


def test_resume_takes_runs_on_the_same_sources_from_their_logs(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", counting_signoff(tmp_path, 0))
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    monkeypatch.setattr(crossings, "git", clean_tree_at("abc123"))
    assert crossings.main(["--bench", "bias_startup", "--process", "tt"]) == 0
    calls = len((tmp_path / "calls").read_text().split())
    assert calls == 8
    assert crossings.main(["--bench", "bias_startup", "--process", "tt", "--resume"]) == 0
    assert len((tmp_path / "calls").read_text().split()) == calls


def test_resume_reruns_the_logs_of_other_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", counting_signoff(tmp_path, 0))
    monkeypatch.setattr(crossings, "git", clean_tree_at("abc123"))
    assert crossings.main(["--bench", "bias_startup", "--process", "tt"]) == 0
    monkeypatch.setenv("PATH", counting_signoff(tmp_path, 1))
    monkeypatch.setattr(crossings, "git", clean_tree_at("def456"))
    assert crossings.main(["--bench", "bias_startup", "--process", "tt", "--resume"]) == 2
    assert len((tmp_path / "calls").read_text().split()) == 16


def test_resume_reruns_a_garbled_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", counting_signoff(tmp_path, 0))
    monkeypatch.setattr(crossings, "git", clean_tree_at("abc123"))
    assert crossings.main(["--bench", "bias_startup", "--process", "tt"]) == 0
    [log, *_] = sorted((tmp_path / "build" / "logs").iterdir())
    log.write_text(log.read_text().replace(", exit 0,", ", exit zero,"))
    assert crossings.main(["--bench", "bias_startup", "--process", "tt", "--resume"]) == 0
    assert len((tmp_path / "calls").read_text().split()) == 9


def test_a_dirty_tree_never_resumes(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", counting_signoff(tmp_path, 0))
    monkeypatch.setattr(crossings, "git", lambda *arguments: " M cells/fvf_core.spice" if arguments[0] == "status" else "abc123")
    assert crossings.main(["--bench", "bias_startup", "--process", "tt"]) == 0
    assert crossings.main(["--bench", "bias_startup", "--process", "tt", "--resume"]) == 0
    assert len((tmp_path / "calls").read_text().split()) == 16


def test_open_rows_are_read_from_the_pending_list():
    assert crossings.open_rows(CASES / "crossings_pending") == {"settle", "*"}
    assert crossings.open_rows(CASES / "no_such_pending") == set()


def test_open_rows_are_summed_up_and_new_failures_listed_one_by_one():
    slow = crossings.Crossing("load_step", "ss", 3.0, 100.0, "high", 1.6)
    fast = crossings.Crossing("load_step", "ff", 3.6, 0.0, "low", 1.6)
    results = [
        dict(crossing=slow, verdicts={"settle": ("FAIL", 221.3, "ns", "at most 200, missed"),
                                      "undershoot": ("FAIL", 310.0, "mV", "at most 300, missed")}),
        dict(crossing=fast, verdicts={"settle": ("FAIL", 204.0, "ns", "at most 200, missed"),
                                      "undershoot": ("PASS", 150.0, "mV", "at most 300, met")})]
    lines = crossings.failure_lines(results, {"settle"})
    assert lines[0].startswith("- `load_step` row `undershoot` missed at ss, 3.0 V, 100 C")
    assert "310 mV (at most 300)" in lines[0]
    assert lines[1] == ("- `load_step` row `settle`, already open in signoff/pending, "
                        "missed at 2 of 2 crossings, from 204 to 221.3 ns")
    assert len(lines) == 2

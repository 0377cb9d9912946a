"""Tests of the worst-figure picker."""

import pytest

import worst


def run(tmp_path, capsys, log, *arguments):
    (tmp_path / "run.log").write_text(log)
    code = worst.main(["--dir", str(tmp_path), *arguments])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("values", [(1.79, 1.81, 1.75, 1.83), (1.83, 1.75, 1.81, 1.79)])
def test_min_and_max_in_both_orders(tmp_path, capsys, values):
    log = "".join(f"vout_p{k + 1}             =  {value:e} from= 1e-06 to= 2e-06\n" for k, value in enumerate(values))
    code, printed = run(tmp_path, capsys, log, "--count", "4", "--min", "vout_min_v", "vout_p", "--max", "vout_max_v", "vout_p")
    assert code == 0
    assert printed == {"vout_min_v": 1.75, "vout_max_v": 1.83}


@pytest.mark.parametrize("values, expected", [((1.8, 1.836, 1.782), 2.0), ((1.773, 1.8, 1.809), 1.5)])
def test_error_percent_takes_the_larger_side(tmp_path, capsys, values, expected):
    log = "".join(f"point{k + 1} = {value}\n" for k, value in enumerate(values))
    code, printed = run(tmp_path, capsys, log, "--count", "3", "--error-pct", "vout_error_pct", "point", "1.8")
    assert code == 0
    assert printed["vout_error_pct"] == pytest.approx(expected, rel=1e-6)


def test_wrong_count_missing_log_or_failed_measure_fails(tmp_path, capsys):
    assert worst.main(["--dir", str(tmp_path), "--count", "2", "--max", "i", "iset_p"]) == 1
    code, _ = run(tmp_path, capsys, "iset_p1 = 1.2\n", "--count", "2", "--max", "iset_ua", "iset_p")
    assert code == 1
    code, _ = run(tmp_path, capsys, "iset_p1 = 1.2\niset_p2 = failed\n", "--count", "2", "--max", "iset_ua", "iset_p")
    assert code == 1
    code, _ = run(tmp_path, capsys, "iset_p1 = 1.2\n", "--count", "1")
    assert code == 1

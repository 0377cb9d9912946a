"""Tests of the phase-margin measurement."""

import numpy as np
import pytest
from scipy.optimize import brentq

import stability
from spicedata import MeasureError

FREQUENCY = np.logspace(3, 10, 561)


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def analytic_margin(loop):
    crossing = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e10, xtol=1e-6)
    return 180 + np.degrees(np.angle(loop(crossing))), crossing


def probe_runs(loop, frequency=FREQUENCY, sense_admittance=1e-4 + 0j):
    """Tian's two runs on a unilateral loop gm/(Ya + Yb) built to equal loop(f)."""
    transconductance = 1e-3
    drive_admittance = transconductance / loop(frequency) - sense_admittance
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        solved = []
        for ya in drive_admittance:
            matrix = np.array([[ya, transconductance, 1], [0, sense_admittance, -1], [1, -1, 0]], complex)
            solved.append(np.linalg.solve(matrix, np.array([0, current, voltage], complex)))
        runs.append(np.array(solved).T)
    return runs


def write_table(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_return_ratio_recovers_the_loop():
    loop = two_pole(300, 1e5, 30e6)
    (va1, vb1, ip1), (va2, vb2, ip2) = probe_runs(loop)
    ratio = stability.return_ratio(va1, vb1, ip1, va2, vb2, ip2)
    assert np.allclose(ratio, loop(FREQUENCY), rtol=1e-9)


@pytest.mark.parametrize("second_pole, expected_band", [(30e6, (45, 60)), (3e6, (12, 25))])
def test_margin_of_two_pole_loops(second_pole, expected_band):
    loop = two_pole(300, 1e5, second_pole)
    margin, crossing = stability.phase_margin(FREQUENCY, loop(FREQUENCY))
    expected, expected_crossing = analytic_margin(loop)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert expected_band[0] < margin < expected_band[1]


def piecewise_loop(margins):
    """A made-up ratio that crosses unity three times, with the given margins at the crossings."""
    magnitude = np.interp(np.log10(FREQUENCY), [3, 5.51, 6, 6.51, 7, 7.51, 8, 10], [1, 0, -0.5, 0, 0.5, 0, -0.5, -2])
    crossing_phase = [m - 180 for m in margins]
    phase = np.interp(np.log10(FREQUENCY), [3, 5.51, 6.51, 7.51, 10], [0, crossing_phase[0], crossing_phase[1], crossing_phase[2], -200])
    return 10 ** magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(30, 80, 60), (80, 60, 30), (60, 30, 80)])
def test_worst_of_several_crossings_in_every_order(margins):
    margin, crossing = stability.phase_margin(FREQUENCY, piecewise_loop(margins))
    assert margin == pytest.approx(min(margins), abs=0.5)
    assert crossing == pytest.approx([10 ** 5.51, 10 ** 6.51, 10 ** 7.51][margins.index(min(margins))], rel=0.02)


def test_positive_feedback_fails():
    loop = two_pole(300, 1e5, 30e6)
    with pytest.raises(MeasureError, match="not negative"):
        stability.phase_margin(FREQUENCY, -loop(FREQUENCY))


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError, match="below unity"):
        stability.phase_margin(FREQUENCY, two_pole(0.5, 1e5, 30e6)(FREQUENCY))


def test_swapped_runs_do_not_pass_for_the_loop(tmp_path):
    loop = two_pole(300, 1e5, 30e6)
    (va1, vb1, ip1), (va2, vb2, ip2) = probe_runs(loop)
    write_table(tmp_path / "good.dat", FREQUENCY, [va1, vb1, ip1, va2, vb2, ip2])
    write_table(tmp_path / "swapped.dat", FREQUENCY, [va2, vb2, ip2, va1, vb1, ip1])
    good, _ = stability.measure(tmp_path / "good.dat")
    assert good == pytest.approx(analytic_margin(loop)[0], abs=0.3)
    try:
        swapped, _ = stability.measure(tmp_path / "swapped.dat")
    except MeasureError:
        return
    assert abs(swapped - good) > 10


def test_command_line_prints_both_margins(tmp_path, capsys):
    for name, pole in (("light", 30e6), ("heavy", 3e6)):
        runs = probe_runs(two_pole(300, 1e5, pole))
        write_table(tmp_path / f"tian_{name}.dat", FREQUENCY, [*runs[0], *runs[1]])
    assert stability.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_light_deg"]) > float(printed["pm_heavy_deg"]) + 20


def test_missing_and_garbled_tables_fail(tmp_path):
    assert stability.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "tian_light.dat").write_text("1e3 0.5 nonsense\n")
    assert stability.main(["--dir", str(tmp_path), "--case", "light", "tian_light.dat"]) == 1
    runs = probe_runs(two_pole(300, 1e5, 30e6))
    write_table(tmp_path / "tian_light.dat", FREQUENCY, [*runs[0], *runs[1][:2]])
    assert stability.main(["--dir", str(tmp_path), "--case", "light", "tian_light.dat"]) == 1

"""Tests of the settling, peak and dip measurements."""

import numpy as np
import pytest

import settling
from spicedata import MeasureError

TIME = np.linspace(0, 3e-6, 30001)


def decay(start, step, tau, level=1.8):
    """A level that jumps by step at start and returns with time constant tau."""
    after = TIME > start
    wave = np.full_like(TIME, level)
    wave[after] += step * np.exp(-(TIME[after] - start) / tau)
    return wave


def test_exponential_settles_at_tau_log_ratio():
    wave = decay(1e-6, -0.1, 40e-9)
    measured = settling.settle_time(TIME, wave, 1e-6, 2e-6, 0.018)
    assert measured == pytest.approx(40e-9 * np.log(0.1 / 0.018), rel=0.01)


def test_the_window_start_is_the_edge():
    wave = decay(1e-6, -0.1, 40e-9)
    late = settling.settle_time(TIME, wave, 1.02e-6, 2e-6, 0.018)
    assert late == pytest.approx(40e-9 * np.log(0.1 / 0.018) - 20e-9, rel=0.02)


def test_ringing_counts_its_last_excursion():
    after = np.clip(TIME - 1e-6, 0, None)
    wave = 1.8 + 0.1 * np.exp(-after / 50e-9) * np.cos(2 * np.pi * 20e6 * after) * (TIME >= 1e-6)
    measured = settling.settle_time(TIME, wave, 1e-6, 2e-6, 0.018)
    assert 50e-9 * np.log(0.1 / 0.018) - 25e-9 < measured <= 50e-9 * np.log(0.1 / 0.018)


def test_never_settled_fails():
    wave = 1.8 + 0.05 * np.sin(2 * np.pi * 10e6 * TIME)
    with pytest.raises(MeasureError, match="never settled"):
        settling.settle_time(TIME, wave, 1e-6, 2.025e-6, 0.018, final=1.8)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        settling.settle_time(TIME, decay(1e-6, -0.1, 40e-9), 1e-6, 4e-6, 0.018)


def write_step(folder, first_tau, second_tau, dip=0.15, rise=0.06):
    wave = decay(1e-6, -dip, first_tau) + decay(2e-6, rise, second_tau) - 1.8
    np.savetxt(folder / "load_step.dat", np.column_stack([TIME, wave]))
    (folder / "run.log").write_text("const.step_on_s = 1e-06\nstep_off_s = 2e-06\ntran1.step_end_s = 3e-06\n")


@pytest.mark.parametrize("first_tau, second_tau", [(30e-9, 60e-9), (60e-9, 30e-9)])
def test_load_step_takes_the_worse_edge_in_both_orders(tmp_path, first_tau, second_tau):
    write_step(tmp_path, first_tau, second_tau)
    results = settling.load_step(tmp_path, "load_step.dat")
    assert results["undershoot_mv"] == pytest.approx(150, rel=0.01)
    assert results["peak_v"] == pytest.approx(1.86, abs=1e-3)
    slow = max(first_tau, second_tau)
    assert results["settle_ns"] == pytest.approx(slow * np.log(0.15 / 0.018) * 1e9 if slow == first_tau
                                                 else slow * np.log(0.06 / 0.018) * 1e9, rel=0.02)


def test_release_overshoot_is_the_peak_above_the_settled_output(tmp_path):
    # The release lifts the output 60 mV above a settled 1.8 V
    write_step(tmp_path, 30e-9, 60e-9, rise=0.06)
    results = settling.load_step(tmp_path, "load_step.dat")
    assert results["overshoot_mv"] == pytest.approx(60, rel=0.01)


def test_load_step_with_swapped_edges_fails(tmp_path):
    write_step(tmp_path, 30e-9, 60e-9)
    (tmp_path / "run.log").write_text("step_on_s = 2e-06\nstep_off_s = 1e-06\nstep_end_s = 3e-06\n")
    with pytest.raises(MeasureError, match="in order"):
        settling.load_step(tmp_path, "load_step.dat")


def test_wake_time_to_two_percent(tmp_path):
    ramp = np.clip((TIME - 0.1e-6) / 0.4e-6, 0, 1) * 1.7
    tail = np.where(TIME > 0.5e-6, 0.1 * (1 - np.exp(-(TIME - 0.5e-6) / 50e-9)), 0)
    np.savetxt(tmp_path / "light.dat", np.column_stack([TIME, ramp + tail]))
    (tmp_path / "run.log").write_text("light_enable_s = 1e-07\nlight_end_s = 3e-06\n")
    results = settling.wake(tmp_path, [("light", "light.dat")])
    expected = 0.5e-6 + 50e-9 * np.log(0.1 / 0.036) - 0.1e-6
    assert results["light_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    assert results["peak_v"] == pytest.approx(1.8, abs=1e-3)


def write_wake(folder, name, peak):
    # A ramp to 1.8 V that overshoots by peak - 1.8 and returns with 50 ns
    ramp = np.clip((TIME - 0.1e-6) / 0.4e-6, 0, 1) * 1.8
    bump = np.where(TIME > 0.5e-6, (peak - 1.8) * np.exp(-(TIME - 0.5e-6) / 50e-9), 0)
    np.savetxt(folder / f"{name}.dat", np.column_stack([TIME, ramp + bump]))


@pytest.mark.parametrize("order", [["high", "low"], ["low", "high"]])
def test_wake_peak_is_the_worse_case_in_both_orders(tmp_path, order):
    write_wake(tmp_path, "high", 1.85)
    write_wake(tmp_path, "low", 1.82)
    (tmp_path / "run.log").write_text("".join(f"{name}_enable_s = 1e-07\n{name}_end_s = 3e-06\n" for name in order))
    results = settling.wake(tmp_path, [(name, f"{name}.dat") for name in order])
    assert results["high_peak_v"] == pytest.approx(1.85, abs=1e-3)
    assert results["low_peak_v"] == pytest.approx(1.82, abs=1e-3)
    assert results["peak_v"] == pytest.approx(1.85, abs=1e-3)


def test_missing_or_garbled_inputs_fail(tmp_path, capsys):
    assert settling.main(["load_step", "--dir", str(tmp_path)]) == 1
    write_step(tmp_path, 30e-9, 60e-9)
    (tmp_path / "run.log").write_text("step_on_s = 1e-06\nstep_end_s = 3e-06\n")
    assert settling.main(["load_step", "--dir", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("step_on_s = 1e-06\nstep_off_s = 2e-06\nstep_end_s = 3e-06\n")
    (tmp_path / "load_step.dat").write_text("0 1.8\n1e-9 garbage\n")
    assert settling.main(["load_step", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().err


@pytest.mark.parametrize("sign", [1, -1])
def test_start_up_with_overshoot_to_five_percent(tmp_path, capsys, sign):
    # A current that overshoots to twice its final 4 uA and decays, in either sign of the ammeter
    after = np.clip(TIME - 0.1e-6, 0, None)
    current = sign * 4e-6 * (1 - np.exp(-after / 5e-9) + np.exp(-after / 20e-9) - np.exp(-after / 5e-9)) * (TIME > 0.1e-6)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([TIME, current]))
    (tmp_path / "run.log").write_text("start_enable_s = 1e-07\nstart_end_s = 1.5e-06\n")
    assert settling.main(["startup", "--dir", str(tmp_path), "--case", "start", "startup.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["start_ns"]) == pytest.approx(20 * np.log(1 / 0.05), rel=0.02)


def test_start_up_without_a_case_or_band_fails(tmp_path):
    assert settling.main(["startup", "--dir", str(tmp_path)]) == 1
    assert settling.main(["startup", "--dir", str(tmp_path), "--case", "start", "startup.dat", "--percent", "0"]) == 1

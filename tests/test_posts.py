import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from goukev.channel import decisions
from goukev.runlog import BenchError
from goukev.waves import read_columns

ROOT = Path(__file__).resolve().parent.parent


def post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", f"goukev.{module}"], env=environment, capture_output=True, text=True)


def test_linearity_post_prints_the_figure(tmp_path):
    charges = np.geomspace(500, 36000, 20)
    lines = []
    for train, level in [(1, 0.745), (2, 0.70), (3, 0.45)]:
        lines.append(f"threshold set {train} vthr_v {level}")
        lines += [f"point set {train} q_e {charge:.0f} peak_v {12e-6 * charge:.6e}" for charge in charges]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = post("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "inl_pct = " in result.stdout
    assert "inl_30ke_pct = " in result.stdout


@pytest.mark.parametrize("module", ["linearity", "gain", "leakage", "recovery", "count", "settle", "runlog"])
def test_every_post_fails_without_its_log(tmp_path, module):
    result = post(module, tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_a_post_fails_on_a_transient_operating_point(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\npoint q_e 500 peak_v 6e-3\n")
    result = post("linearity", tmp_path)
    assert result.returncode != 0
    assert "transient" in result.stderr


def test_a_post_fails_on_a_short_record(tmp_path):
    (tmp_path / "run.log").write_text("point q_e 500 peak_v 6e-3\n")
    assert post("linearity", tmp_path).returncode != 0


def test_the_noise_bench_fails_outside_a_signoff_run(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "goukev.noise"], env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "is not set" in result.stderr


def test_wave_files_must_have_their_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    assert list(read_columns(path, ["a", "b"])) == ["time", "a", "b"]
    with pytest.raises(BenchError):
        read_columns(path, ["a"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(BenchError):
        read_columns(path, ["a", "b"])


def square(time, windows):
    return np.array([1.2 if any(start <= moment < end for start, end in windows) else 0.0 for moment in time])


def test_decisions_read_code_and_hit_in_each_window():
    time = np.arange(0, 10, 0.1)
    wave = {"time": time, "sampling": square(time, [(1, 2), (5, 6)]), "hit": square(time, [(0.5, 3)]),
            "t4": square(time, [(0, 10)]), "t3": square(time, [(4, 10)]), "t2": 0 * time, "t1": 0 * time, "t0": 0 * time}
    assert decisions(wave, 1.2) == [(16, True, True), (24, False, True)]


def test_decisions_refuse_a_hit_that_changes_inside_its_window_without_a_final_code():
    time = np.arange(0, 10, 0.1)
    wave = {"time": time, "sampling": square(time, [(1, 2)]), "hit": square(time, [(1.5, 3)]),
            "t4": 0 * time, "t3": 0 * time, "t2": 0 * time, "t1": 0 * time, "t0": 0 * time}
    with pytest.raises(BenchError):
        decisions(wave, 1.2)


def test_a_noisy_window_takes_the_logic_own_choice_of_its_bit():
    time = np.arange(0, 10, 0.1)
    wave = {"time": time, "sampling": square(time, [(1, 2), (5, 6)]), "hit": square(time, [(5.5, 7)]),
            "t4": square(time, [(0, 10)]), "t3": square(time, [(4, 10)]), "t2": 0 * time, "t1": 0 * time, "t0": 0 * time}
    # the second window tried bit 3; final code 11000 kept it, 10000 cleared it
    assert decisions(wave, 1.2, 0b11000) == [(16, False, True), (24, True, False)]
    assert decisions(wave, 1.2, 0b10000) == [(16, False, True), (24, False, False)]


def test_the_plain_check_passes_a_clean_log_and_refuses_a_transient_op(tmp_path):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\npower_uw = 30\n")
    assert post("runlog", tmp_path).returncode == 0
    (tmp_path / "run.log").write_text("Note: Transient op started\npower_uw = 30\n")
    assert post("runlog", tmp_path).returncode != 0


def startup_files(folder, sh_out, end_s):
    time = np.linspace(0, end_s, 50)
    rows = [f"{t:.6e} {v:.6e} {t:.6e} -2.5e-05 {t:.6e} 0" for t, v in zip(time, sh_out(time))]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"final sh_out_v 0.75 supply_a -2.5e-05 vdd_v 1.2 end_s {end_s * 0.9:.6e}\n")


def test_startup_reads_the_last_exit_from_the_band(tmp_path):
    startup_files(tmp_path, lambda t: np.where(t < 1e-3, 0.70, 0.75), 2.1e-3)
    result = post("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    settled = float(result.stdout.split("settle_us = ")[1].split()[0])
    assert 1000 <= settled <= 1050


def test_startup_not_settled_prints_the_run_end_as_a_lower_bound(tmp_path):
    startup_files(tmp_path, lambda t: 0.70 + 0 * t, 2.1e-3)
    result = post("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "lower bound" in result.stdout
    assert float(result.stdout.split("settle_us = ")[1].split()[0]) == pytest.approx(2100)


def test_decisions_group_their_looks():
    time = np.arange(0, 10, 0.1)
    # two looks a decision: code 10000 twice with HIT high, then code 11000 with HIT high once
    windows = [(1, 1.5), (2, 2.5), (5, 5.5), (6, 6.5)]
    bits = {"t4": square(time, [(0, 10)]), "t3": square(time, [(4, 10)]), "t2": 0 * time, "t1": 0 * time, "t0": 0 * time}
    wave = {"time": time, "sampling": square(time, windows), "hit": square(time, [(0.5, 3), (4.5, 5.7)]), **bits}
    assert decisions(wave, 1.2, 0b10000, looks=2) == [(16, True, True), (24, False, False)]
    assert decisions(wave, 1.2, 0b11000, looks=2) == [(16, True, True), (24, True, False)]
    with pytest.raises(BenchError):
        decisions(wave, 1.2, 0b10000, looks=3)


def test_a_decision_whose_looks_try_two_codes_is_refused():
    time = np.arange(0, 10, 0.1)
    wave = {"time": time, "sampling": square(time, [(1, 1.5), (5, 5.5)]), "hit": 0 * time,
            "t4": square(time, [(0, 10)]), "t3": square(time, [(4, 10)]), "t2": 0 * time, "t1": 0 * time, "t0": 0 * time}
    with pytest.raises(BenchError):
        decisions(wave, 1.2, 0b10000, looks=2)

import os
import subprocess
import sys
from pathlib import Path

import pytest

from goukev.runlog import BenchError
from goukev.trimdac import differences, dnl_lsb, lsb, nonmonotonic_steps, zero_code_lsb

ROOT = Path(__file__).resolve().parent.parent
UNIT = 4e-9
STEP = 2 * UNIT


def ramp(extras=None, unit=UNIT):
    """IOUTP - IOUTN of an ideal DAC, with extra current added to chosen steps (step k goes from code k to k+1)."""
    extras = extras or {}
    values, level = [], -32 * unit
    for code in range(32):
        values.append(level)
        level += 2 * unit + extras.get(code, 0)
    return values


def rows(values):
    # split into two sinks as the DAC does, 32 units in all
    total = 32 * UNIT
    return [{"code": code, "ioutp_a": (total + value) / 2, "ioutn_a": (total - value) / 2, "hit_v": 1e-7}
            for code, value in enumerate(values)]


def log(values, skip=(), replace=None):
    lines = ["supply vdd_v 1.2"]
    for row in rows(values):
        if row["code"] in skip:
            continue
        lines.append(f"trim code {row['code']} ioutp_a {row['ioutp_a']:.6e} ioutn_a {row['ioutn_a']:.6e} hit_v 1e-7")
    if replace:
        lines[1 + replace[0]] = replace[1]
    return "\n".join(lines) + "\n"


def post(folder, text):
    (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "goukev.trimdac"], env=environment, capture_output=True, text=True)


def printed(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# IDEAL RAMP
def test_an_ideal_ramp_gives_its_step_and_a_centred_nominal_code():
    values = differences(rows(ramp()))
    assert lsb(values) == pytest.approx(STEP, rel=1e-9)
    assert dnl_lsb(values) == pytest.approx(0, abs=1e-9)
    assert nonmonotonic_steps(values) == 0
    assert zero_code_lsb(values) == pytest.approx(0, abs=1e-9)


def test_a_doubled_unit_doubles_the_step():
    assert lsb(differences(rows(ramp(unit=2 * UNIT)))) == pytest.approx(2 * STEP, rel=1e-9)


def test_an_offset_nominal_code_reads_in_steps():
    values = [value + 0.5 * STEP for value in ramp()]
    assert zero_code_lsb(values) == pytest.approx(0.5, rel=1e-9)
    assert zero_code_lsb([-value for value in values]) == pytest.approx(0.5, rel=1e-9)


def test_a_swapped_sign_is_non_monotonic_at_every_step():
    values = [-value for value in ramp()]
    assert lsb(values) == pytest.approx(-STEP, rel=1e-9)
    assert nonmonotonic_steps(values) == 31


# SINGLE AND DOUBLE BAD STEPS
@pytest.mark.parametrize("position", [0, 7, 15, 30])
def test_a_doubled_step_is_the_worst_wherever_it_is(position):
    values = ramp({position: STEP})
    mean = STEP + STEP / 31
    assert dnl_lsb(values) == pytest.approx((STEP - STEP / 31) / mean, rel=1e-9)
    assert nonmonotonic_steps(values) == 0


@pytest.mark.parametrize("position", [0, 15, 30])
def test_a_falling_step_is_counted(position):
    values = ramp({position: -1.5 * STEP})
    assert nonmonotonic_steps(values) == 1
    assert dnl_lsb(values) > 1


def test_a_flat_step_is_counted():
    assert nonmonotonic_steps(ramp({15: -STEP})) == 1


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_the_larger_of_two_bad_steps_is_reported_in_either_order(first, second):
    values = ramp({first: 0.8 * STEP, second: 0.3 * STEP})
    mean = STEP + 1.1 * STEP / 31
    assert dnl_lsb(values) == pytest.approx((1.8 * STEP - mean) / mean, rel=1e-9)


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_a_short_step_is_reported_when_it_is_the_worst(first, second):
    values = ramp({first: -0.9 * STEP, second: 0.3 * STEP})
    mean = STEP - 0.6 * STEP / 31
    assert dnl_lsb(values) == pytest.approx((mean - 0.1 * STEP) / mean, rel=1e-9)


# INPUT
def test_a_missing_or_repeated_code_is_refused():
    table = rows(ramp())
    with pytest.raises(BenchError, match="missing"):
        differences(table[:12] + table[13:])
    with pytest.raises(BenchError, match="twice"):
        differences(table + [table[5]])
    with pytest.raises(BenchError):
        differences([dict(table[0], code=32)] + table[1:])


def test_a_dead_dac_is_refused():
    with pytest.raises(BenchError):
        lsb([1e-9] * 32)


# POST SCRIPT
def test_post_prints_the_figures(tmp_path):
    result = post(tmp_path, log(ramp({9: 0.5 * STEP})))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["lsb_na"] == pytest.approx(1e9 * (STEP + 0.5 * STEP / 31), rel=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(0.5 * 30 / 31 / (1 + 0.5 / 31), rel=1e-3)
    assert figures["nonmonotonic_steps"] == 0


@pytest.mark.parametrize("text", [
    log(ramp(), skip=(31,)),
    log(ramp(), skip=(0,)),
    log(ramp(), replace=(7, "trim code 7 ioutp_a 1.2e-8 ioutn_a hit_v 1e-7")),
    log(ramp(), replace=(7, "trim code 7 ioutp_a 1.2e-8 ioutn_a 1.1e-7")),
    log(ramp(), replace=(7, "trim code 7 ioutp_a $&sunk_p ioutn_a $&sunk_n hit_v 1e-7")),
    log(ramp()).replace("supply vdd_v 1.2\n", ""),
    "supply vdd_v 1.2\n",
    "Note: Transient op started\n" + log(ramp()),
])
def test_post_fails_on_a_missing_code_a_garbled_line_or_a_failed_op(tmp_path, text):
    result = post(tmp_path, text)
    assert result.returncode != 0
    assert "measurement failed" in result.stderr, result.stderr


def test_post_fails_when_hit_leaves_its_state(tmp_path):
    text = log(ramp()).replace("hit_v 1e-7\ntrim code 20", "hit_v 1.1\ntrim code 20", 1)
    result = post(tmp_path, text)
    assert result.returncode != 0
    assert "HIT" in result.stderr


def test_post_fails_without_its_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "goukev.trimdac"], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr

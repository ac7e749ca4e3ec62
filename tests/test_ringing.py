import math

import numpy as np
import pytest

from scriptrun import CASES, damaged, figures, refused, run_script

KICK, END = 10e-6, 30e-6
TIME = np.linspace(0, END, 15001)
OMEGA = 2 * math.pi * 1e6


def run(*args, env=None):
    return run_script("ringing.py", *args, env=env)


def write(path, deviation, time=TIME):
    np.savetxt(path, np.column_stack([time, 1.2 + deviation]), fmt="% .8e", header="time v(vout)", comments=" ")
    return path


def damped(zeta, amplitude=-2e-3, time=TIME):
    """A sin(wd t) exp(-zeta w0 t) after the kick, with its first extreme."""
    after = np.clip(time - KICK, 0, None)
    sigma, omega_d = zeta * OMEGA, OMEGA * math.sqrt(1 - zeta ** 2)
    first_time = math.atan2(omega_d, sigma) / omega_d
    first = amplitude * math.exp(-sigma * first_time) * math.sin(omega_d * first_time)
    return amplitude * np.exp(-sigma * after) * np.sin(omega_d * after), first


def half_period_ratio(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def measure(path, *extra):
    return run(path, "--kick", KICK, "--end", END, *extra)


# KNOWN RESPONSES

@pytest.mark.parametrize("zeta, amplitude", [(0.3, -2e-3), (0.1, -2e-3), (0.5, 1e-3)])
def test_damped_sinusoid(tmp_path, zeta, amplitude):
    deviation, first = damped(zeta, amplitude)
    result = figures(measure(write(tmp_path / "step.txt", deviation)))
    assert result["kick_peak_mv"] == pytest.approx(first * 1e3, rel=0.01)
    assert result["kick_decay"] == pytest.approx(half_period_ratio(zeta), rel=0.01)


def test_ngspice_rlc_kick():
    result = figures(run(CASES / "kick_rlc.txt", "--kick", "2u", "--end", "10u"))
    assert result["kick_decay"] == pytest.approx(half_period_ratio(0.2), rel=0.01)
    assert -2.45 < result["kick_peak_mv"] < -2.25


def test_pure_exponential_has_no_decay(tmp_path):
    # 100 ns edge, then an exponential recovery under 5 uV of seeded noise
    after = TIME - KICK - 100e-9
    deviation = -2e-3 * np.where(after < 0, np.clip(1 + after / 100e-9, 0, 1), np.exp(-after / 0.5e-6))
    deviation += np.random.default_rng(1).uniform(-5e-6, 5e-6, TIME.size)
    result = measure(write(tmp_path / "step.txt", deviation))
    assert figures(result) == {"kick_peak_mv": pytest.approx(-2.0, rel=0.01), "kick_decay": 0.0}
    assert "no second extreme" in result.stderr


def test_regulation_offset_before_the_kick_is_skipped(tmp_path):
    # VOUT sat 100 uV above its final value before the kick.
    deviation, first = damped(0.3)
    deviation += 100e-6 * np.exp(-np.clip(TIME - KICK, 0, None) / 50e-9)
    result = figures(measure(write(tmp_path / "step.txt", deviation)))
    assert result["kick_peak_mv"] == pytest.approx(first * 1e3, rel=0.01)
    assert result["kick_decay"] == pytest.approx(half_period_ratio(0.3), rel=0.01)


def test_small_overshoot_above_the_floor_counts(tmp_path):
    deviation, _ = damped(0.8, amplitude=-20e-3)
    result = figures(measure(write(tmp_path / "step.txt", deviation)))
    assert result["kick_decay"] == pytest.approx(half_period_ratio(0.8), rel=0.02)


@pytest.mark.parametrize("zeta", [-0.05, -0.02])
def test_growing_oscillation(tmp_path, zeta):
    deviation, _ = damped(zeta, amplitude=-1e-4)
    result = measure(write(tmp_path / "step.txt", deviation))
    assert figures(result)["kick_decay"] == pytest.approx(half_period_ratio(zeta), rel=0.01)
    assert figures(result)["kick_decay"] > 1


def test_sustained_oscillation(tmp_path):
    deviation, _ = damped(0.0)
    assert figures(measure(write(tmp_path / "step.txt", deviation)))["kick_decay"] == pytest.approx(1, abs=0.01)


def test_run_folder_and_spice_units(tmp_path):
    write(tmp_path / "step.txt", damped(0.3)[0])
    result = run("--kick", "10u", "--end", "30us", env={"SIGNOFF_DIR": str(tmp_path)})
    assert figures(result)["kick_decay"] == pytest.approx(half_period_ratio(0.3), rel=0.01)


# UNDECIDABLE RECORDS

def test_window_outside_record_fails(tmp_path):
    result = run(write(tmp_path / "step.txt", damped(0.3)[0]), "--kick", KICK, "--end", 40e-6)
    assert result.returncode != 0 and result.stdout == ""


def test_flat_record_fails(tmp_path):
    result = measure(write(tmp_path / "step.txt", np.zeros_like(TIME)))
    assert result.returncode != 0 and "noise floor" in result.stderr


# BROKEN INPUT

def corrupt(tmp_path, edit):
    path = damaged(tmp_path, "kick_rlc.txt", "step.txt", edit)
    return run(path, "--kick", "2u", "--end", "10u")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:300] + [lines[300].replace("e+00", "e+0O")] + lines[301:], "garbled"),
    (lambda lines: lines[:300] + [lines[300] + " 1.2"] + lines[301:], "fields"),
    (lambda lines: lines[:300] + [lines[300].split()[0] + " nan"] + lines[301:], "NaN"),
    (lambda lines: [lines[0].replace("v(vout)", "v(out) ")] + lines[1:], "no column 'v(vout)'"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:1], "too short"),
])
def test_broken_input_fails(tmp_path, edit, message):
    assert refused(corrupt(tmp_path, edit), message)


def test_missing_file_fails(tmp_path):
    result = measure(tmp_path / "absent.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr

import math

import numpy as np
import pytest

from scriptrun import CASES, damaged, figures, refused, run_script

TIME = np.linspace(0, 40e-6, 4001)


def run(*args, env=None):
    return run_script("settle.py", *args, env=env)


def edge(time, at, high=1.8, rise=10e-9):
    return np.interp(time, [0, at, at + rise, 1], [0, 0, high, high])


def write(path, vout, en_at=5e-6, done_at=12e-6, time=TIME, vin=1.8, en=None):
    en = edge(time, en_at, vin) if en is None else en
    table = np.column_stack([time, en, edge(time, done_at, vin), vout, np.full_like(time, vin)])
    np.savetxt(path, table, fmt="% .8e", header="time v(en) v(done) v(vout) v(vin)", comments=" ")
    return path


def charging(time, start=8e-6, tau=3e-6):
    return 1.2 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def in_band_at(start=8e-6, tau=3e-6):
    return start + tau * math.log(100)


# KNOWN SETTLING

@pytest.mark.parametrize("done_at", [10e-6, 30e-6])
def test_exponential_settling_either_order(tmp_path, done_at):
    result = figures(run(write(tmp_path / "startup.txt", charging(TIME), done_at=done_at)))
    expected = max(in_band_at(), done_at + 5e-9) - 5.005e-6
    assert result["t_ready_us"] == pytest.approx(expected * 1e6, abs=0.01)
    assert result["vout_final_v"] == pytest.approx(1.2, abs=1e-4)


def test_ngspice_rc_charging():
    result = figures(run(CASES / "startup_rc.txt"))
    assert result["t_ready_us"] == pytest.approx((8.005e-6 + 2e-6 * math.log(100) - 5.005e-6) * 1e6, abs=0.01)
    assert result["vout_final_v"] == pytest.approx(1.2, abs=1e-4)


def test_enable_threshold_is_half_of_vin(tmp_path):
    # en ramps over 2 us, so it crosses VIN/2 at 6 us only when the threshold follows VIN.
    en = np.interp(TIME, [0, 5e-6, 7e-6, 1], [0, 0, 1.62, 1.62])
    path = write(tmp_path / "startup.txt", charging(TIME), done_at=10e-6, vin=1.62, en=en)
    assert figures(run(path))["t_ready_us"] == pytest.approx((in_band_at() - 6e-6) * 1e6, abs=0.01)
    assert figures(run(path, "--supply", "1.8"))["t_ready_us"] == pytest.approx(
        (in_band_at() - (5e-6 + 2e-6 * 0.9 / 1.62)) * 1e6, abs=0.01)


def test_done_counts_from_its_last_rise(tmp_path):
    path = write(tmp_path / "startup.txt", charging(TIME), done_at=25e-6)
    table = np.loadtxt(path, skiprows=1)
    table[:, 2] += edge(TIME, 7e-6) - edge(TIME, 7.5e-6)
    np.savetxt(path, table, fmt="% .8e", header="time v(en) v(done) v(vout) v(vin)", comments=" ")
    assert figures(run(path))["t_ready_us"] == pytest.approx(25.005 - 5.005, abs=0.01)


def test_ringing_leaves_band_twice(tmp_path):
    points = [(0, 0), (8, 0), (10, 1.25), (12, 1.19), (14, 1.215), (16, 1.2), (17, 1.18), (18, 1.2), (40, 1.2)]
    vout = np.interp(TIME, *zip(*[(t * 1e-6, v) for t, v in points]))
    result = figures(run(write(tmp_path / "startup.txt", vout, done_at=9e-6)))
    assert result["t_ready_us"] == pytest.approx(17.4 - 5.005, abs=0.01)


def pulse(time, rise, fall, high=1.8, edge_time=10e-9):
    return edge(time, rise, high, edge_time) - edge(time, fall, high, edge_time)


def wake_record(tmp_path, done_second=32e-6, done_falls=True):
    # en high from 5 to 15 us and again from 25 us, VOUT discharged in between
    en = pulse(TIME, 5e-6, 15e-6) + edge(TIME, 25e-6)
    done = edge(TIME, 9e-6) + edge(TIME, done_second)
    if done_falls:
        done -= edge(TIME, 15.01e-6)
    vout = charging(TIME, 8e-6, 0.5e-6) * (TIME < 15e-6) + charging(TIME, 28e-6, 1e-6)
    table = np.column_stack([TIME, en, np.clip(done, 0, 1.8), vout, np.full_like(TIME, 1.8)])
    path = tmp_path / "wake.txt"
    np.savetxt(path, table, fmt="% .8e", header="time v(en) v(done) v(vout) v(vin)", comments=" ")
    return path


@pytest.mark.parametrize("done_second", [27e-6, 35e-6])
def test_last_enable_edge(tmp_path, done_second):
    path = wake_record(tmp_path, done_second)
    ready = max(28e-6 + 1e-6 * math.log(100), done_second + 5e-9) - 25.005e-6
    assert figures(run(path, "--edge", "last"))["t_ready_us"] == pytest.approx(ready * 1e6, abs=0.01)
    assert figures(run(path))["t_ready_us"] == pytest.approx(ready * 1e6 + 20, abs=0.01)


def test_last_edge_with_done_held_through_power_down_fails(tmp_path):
    result = run(wake_record(tmp_path, done_falls=False), "--edge", "last")
    assert refused(result, "done rose before en")


def test_unknown_edge_fails(tmp_path):
    assert refused(run(wake_record(tmp_path), "--edge", "second"))


def test_target_and_band_arguments(tmp_path):
    vout = charging(TIME) * 1.5
    result = figures(run(write(tmp_path / "startup.txt", vout, done_at=10e-6), "--target", "1.8", "--band", "0.02"))
    assert result["t_ready_us"] == pytest.approx((8e-6 + 3e-6 * math.log(50) - 5.005e-6) * 1e6, abs=0.01)


def test_final_value_is_a_time_average(tmp_path):
    time = np.concatenate([np.arange(0, 39.9e-6, 0.5e-6), np.linspace(39.9e-6, 40e-6, 101)])
    vout = np.interp(time, [0, 8e-6, 10e-6, 38e-6, 40e-6], [0, 0, 1.2, 1.2, 1.21])
    result = figures(run(write(tmp_path / "startup.txt", vout, time=time)))
    assert result["vout_final_v"] == pytest.approx(1.205, abs=1e-5)


def test_column_names_from_arguments(tmp_path):
    text = (CASES / "startup_rc.txt").read_text().replace("v(vout)", "v(out)   ", 1)
    path = tmp_path / "startup.txt"
    path.write_text(text)
    assert run(path).returncode != 0
    assert figures(run(path, "--vout", "v(out)"))["t_ready_us"] == pytest.approx(12.21, abs=0.01)


def test_run_folder(tmp_path):
    write(tmp_path / "startup.txt", charging(TIME))
    assert "t_ready_us" in figures(run(env={"SIGNOFF_DIR": str(tmp_path)}))


# NEVER SETTLED

@pytest.mark.parametrize("vout, done_at", [
    (charging(TIME) * 0.95, 10e-6),
    (1.2 + 0.02 * np.cos(2 * np.pi * 1e6 * TIME), 10e-6),
    (charging(TIME), 50e-6),
])
def test_never_settled_fails(tmp_path, vout, done_at):
    result = run(write(tmp_path / "startup.txt", vout, done_at=done_at))
    assert result.returncode != 0 and "never settled" in result.stderr
    assert result.stdout == ""


def test_no_enable_edge_fails(tmp_path):
    result = run(write(tmp_path / "startup.txt", charging(TIME), en=np.zeros_like(TIME)))
    assert result.returncode != 0 and result.stdout == ""


# BROKEN INPUT

def corrupt(tmp_path, edit):
    path = damaged(tmp_path, "startup_rc.txt", "startup.txt", edit)
    return run(path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:100] + [lines[100].replace("e-0", "e-0?", 1)] + lines[101:], "garbled"),
    (lambda lines: lines[:-1] + [lines[-1][:50]], "fields"),
    (lambda lines: lines[:100] + [" ".join(lines[100].split()[:4] + ["nan"])] + lines[101:], "NaN"),
    (lambda lines: [line[:64] for line in lines], "no column 'v(vin)'"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:12], "shorter"),
    (lambda lines: lines[:2], "too short"),
    (lambda lines: lines[:100] + [""] + lines[100:], "fields"),
])
def test_broken_input_fails(tmp_path, edit, message):
    assert refused(corrupt(tmp_path, edit), message)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr

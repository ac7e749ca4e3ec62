import math

import numpy as np
import pytest

from scriptrun import CASES, damaged, figures, refused, run_script

FREQUENCY = np.logspace(0, 9, 181)  # ac dec 20 1 1g


def run(*args, env=None):
    return run_script("loopgain.py", *args, env=env)


def injections(loop, ratio):
    """Tv and Ti of a break whose driver-to-load impedance ratio is given."""
    forward = loop * (1 + ratio)
    return forward + ratio, (1 + forward) / ratio


def write(path, tv, ti, frequency=FREQUENCY):
    table = np.column_stack([frequency, tv.real, tv.imag, ti.real, ti.imag])
    np.savetxt(path, table, fmt="% .8e", header="frequency tv tv ti ti", comments=" ")
    return path


def write_loop(path, loop, ratio=0.5 + 1j * FREQUENCY / 1e6):
    return write(path, *injections(loop, ratio))


def bisect(function, low, high, steps=200):
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def db(value):
    return 20 * math.log10(abs(value))


# KNOWN LOOPS

def test_single_pole(tmp_path):
    gain, pole = 1000.0, 1e3
    loop = lambda f: gain / (1 + 1j * f / pole)
    crossover = pole * math.sqrt(gain ** 2 - 1)
    result = figures(run(write_loop(tmp_path / "loop.txt", loop(FREQUENCY))))
    assert result["ugf_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(crossover / pole)), abs=1)
    assert result["gm_db"] == pytest.approx(-db(loop(1e9)), abs=0.5)


def test_two_pole(tmp_path):
    gain, pole1, pole2 = 1e4, 30.0, 500e3
    loop = lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    # (1 + x/p1^2)(1 + x/p2^2) = A^2 with x = f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    result = figures(run(write_loop(tmp_path / "loop.txt", loop(FREQUENCY))))
    assert result["ugf_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=1)
    assert result["gm_db"] == pytest.approx(-db(loop(1e9)), abs=0.5)


def three_pole(f):
    return 1000 / ((1 + 1j * f / 100) * (1 + 1j * f / 300e3) * (1 + 1j * f / 3e6))


def three_pole_margins():
    crossover = bisect(lambda f: abs(three_pole(f)) - 1, 1e3, 1e8)
    lag = lambda f: sum(math.degrees(math.atan(f / pole)) for pole in (100, 300e3, 3e6)) - 180
    return crossover, 180 + math.degrees(np.angle(three_pole(crossover))), -db(three_pole(bisect(lag, 1e4, 1e9)))


def test_three_pole_gain_margin_at_phase_crossing(tmp_path):
    crossover, margin, gain_margin = three_pole_margins()
    result = figures(run(write_loop(tmp_path / "loop.txt", three_pole(FREQUENCY))))
    assert result["ugf_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=1)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.5)


@pytest.mark.parametrize("gain", [300.0, 3000.0])
def test_dc_gain_at_the_bottom_of_the_sweep(tmp_path, gain):
    # A single pole at 10 Hz leaves |T| 1 Hz in 0.04 dB under the DC gain.
    loop = lambda f: gain / (1 + 1j * f / 10)
    result = figures(run(write_loop(tmp_path / "loop.txt", loop(FREQUENCY))))
    assert result["dc_gain_db"] == pytest.approx(db(gain), abs=0.1)


def test_ngspice_double_injection():
    crossover, margin, gain_margin = three_pole_margins()
    result = figures(run(CASES / "loop_threepole.txt"))
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.1)
    assert result["ugf_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=1)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.5)


def test_injections_are_combined_not_taken_alone(tmp_path):
    # Either injection alone would read a loop twice as large or more.
    loop = three_pole(FREQUENCY)
    tv, ti = injections(loop, 1.0 + 0j)
    assert np.allclose(tv, 2 * loop + 1)
    crossover, margin, gain_margin = three_pole_margins()
    result = figures(run(write(tmp_path / "loop.txt", tv, ti)))
    assert result["pm_deg"] == pytest.approx(margin, abs=1)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.5)


def test_prefix_and_run_folder(tmp_path):
    write_loop(tmp_path / "loop.txt", three_pole(FREQUENCY))
    result = figures(run("--prefix", "noload_", env={"SIGNOFF_DIR": str(tmp_path)}))
    assert set(result) == {"noload_dc_gain_db", "noload_ugf_khz", "noload_pm_deg", "noload_gm_db"}


# SEVERAL UNITY CROSSINGS

def shaped_loop(phase_knots):
    """|T| in dB is -(u-4)(u-5)(u-6) in u = log10 f, crossing unity at 10, 100 and 1000 kHz."""
    u = np.log10(FREQUENCY)
    gain_db = -(u - 4) * (u - 5) * (u - 6)
    phase = np.interp(u, *zip(*phase_knots))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("second, third", [(-145, -125), (-125, -145)])
def test_worst_of_three_crossings(tmp_path, second, third):
    # The phase passes -180 twice above the crossings, and the first passage sets the gain margin.
    knots = [(0, -5), (3, -90), (4, -100), (5, second), (6, third), (7, -200), (7.5, -150), (8, -220)]
    result = figures(run(write_loop(tmp_path / "loop.txt", shaped_loop(knots))))
    assert result["ugf_khz"] == pytest.approx(10, rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 + min(second, third), abs=1)
    reach = 6 + (180 + third) / (200 + third)
    assert result["gm_db"] == pytest.approx((reach - 4) * (reach - 5) * (reach - 6), abs=0.5)


def test_gain_margin_where_phase_comes_closest(tmp_path):
    knots = [(0, -5), (4, -100), (5, -120), (6, -130), (7, -170), (9, -100)]
    result = figures(run(write_loop(tmp_path / "loop.txt", shaped_loop(knots))))
    assert result["pm_deg"] == pytest.approx(50, abs=1)
    assert result["gm_db"] == pytest.approx(3 * 2 * 1, abs=0.5)


# UNDECIDABLE LOOPS

def test_low_gain_fails(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt", 0.5 / (1 + 1j * FREQUENCY / 1e3)))
    assert result.returncode != 0 and "not above unity" in result.stderr
    assert result.stdout == ""


def test_no_unity_crossing_fails(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt", 1e9 / (1 + 1j * FREQUENCY / 1e3)))
    assert result.returncode != 0 and result.stdout == ""


def test_positive_feedback_fails(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt", -three_pole(FREQUENCY)))
    assert result.returncode != 0 and result.stdout == ""


# BROKEN INPUT

def corrupt(tmp_path, edit):
    path = damaged(tmp_path, "loop_threepole.txt", "loop.txt", edit)
    return run(path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:60] + [lines[60].replace("e+0", "e+0x", 1)] + lines[61:], "garbled"),
    (lambda lines: lines[:60] + [lines[60][:40]] + lines[61:], "fields"),
    (lambda lines: lines[:60] + ["  nan " + lines[60][16:]] + lines[61:], "NaN"),
    (lambda lines: [line[:48] for line in lines], "no column 'ti'"),
    (lambda lines: [lines[0].replace("ti              ti", "ti              tx")] + lines[1:], "real"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:2], "too short"),
    (lambda lines: [], "empty"),
])
def test_broken_input_fails(tmp_path, edit, message):
    assert refused(corrupt(tmp_path, edit), message)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_missing_run_folder_file_fails(tmp_path):
    result = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "loop.txt" in result.stderr

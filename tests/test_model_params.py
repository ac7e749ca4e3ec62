import math
import sys

import numpy as np
import pytest

from scriptrun import CASES, ROOT, run_script

sys.path.insert(0, str(ROOT / "scripts"))
import model_params as measure  # noqa: E402
import model_records as records  # noqa: E402
from waveform import DataError  # noqa: E402

FREQ = np.logspace(0, 8, 161)
OMEGA = 2 * math.pi * FREQ


def branch(resistance, capacitance, omega=OMEGA):
    return 1.0 / (resistance + 1.0 / (1j * omega * capacitance))


# SERIES RC

def test_series_rc_known_branch():
    resistance, capacitance = measure.series_rc(FREQ, branch(3.9e3, 10e-12))
    assert resistance == pytest.approx(3.9e3, rel=1e-6)
    assert capacitance == pytest.approx(10e-12, rel=1e-6)


def test_series_rc_tells_ten_times_rm():
    resistance, _ = measure.series_rc(FREQ, branch(39e3, 10e-12))
    assert resistance == pytest.approx(39e3, rel=1e-6)


def test_series_rc_refuses_an_inductive_branch():
    with pytest.raises(DataError, match="not capacitive"):
        measure.series_rc(FREQ, 1.0 / (3.9e3 + 1j * OMEGA * 1e-6))


def test_series_rc_refuses_nan_and_a_short_sweep():
    admittance = branch(3.9e3, 10e-12)
    admittance[40] = np.nan
    with pytest.raises(DataError, match="NaN"):
        measure.series_rc(FREQ, admittance)
    with pytest.raises(DataError, match="fewer than three"):
        measure.series_rc(FREQ[:20], branch(3.9e3, 10e-12, OMEGA[:20]))


# FIRST STAGE

def first_stage_response(gm, conductance, node_cap, resistance, miller_cap):
    load = conductance + 1j * OMEGA * node_cap + branch(resistance, miller_cap)
    n1 = gm / load
    rc = n1 * (1.0 / (1j * OMEGA * miller_cap)) / (resistance + 1.0 / (1j * OMEGA * miller_cap))
    return n1, rc


@pytest.mark.parametrize("gm", [32e-6, 64e-6])
def test_first_stage_known_amplifier(gm):
    n1, rc = first_stage_response(gm, gm / 75, 0.1e-12, 4.1e3, 10e-12)
    found_gm, found_conductance = measure.first_stage(FREQ, n1, rc, 10e-12, 0.1e-12)
    assert found_gm == pytest.approx(gm, rel=1e-3)
    assert found_conductance == pytest.approx(gm / 75, rel=1e-3)


def test_first_stage_refuses_an_inverted_stage():
    n1, rc = first_stage_response(32e-6, 32e-6 / 75, 0.1e-12, 4.1e3, 10e-12)
    with pytest.raises(DataError, match="not an amplifier"):
        measure.first_stage(FREQ, -n1, -rc, 10e-12, 0.1e-12)


def test_dc_gain_reads_the_lowest_frequency():
    n1, _ = first_stage_response(32e-6, 32e-6 / 75, 0.1e-12, 4.1e3, 10e-12)
    assert measure.dc_gain(FREQ, n1) == pytest.approx(75, rel=1e-3)
    with pytest.raises(DataError, match="above 10 Hz"):
        measure.dc_gain(FREQ[40:], n1[40:])


def test_wiring_capacitance_sums_one_net_of_one_subckt():
    text = (CASES / "extracted_n1.spice").read_text()
    assert measure.wiring_capacitance(text, "lipreg_erramp", "n1") == pytest.approx(17.5e-15)
    with pytest.raises(DataError, match="no capacitor"):
        measure.wiring_capacitance(text, "lipreg_erramp", "n2")
    with pytest.raises(DataError, match="garbled"):
        measure.wiring_capacitance(text.replace("1.5e-14", "1.5e-1x4"), "lipreg_erramp", "n1")


def driven_node(node_cap, conductance=0.47e-6, resistance=3.9e3, miller_cap=None):
    """n1's voltage for 1 A in, with Rm to a held end, or to Cm when miller_cap is given."""
    far = 0 if miller_cap is None else 1.0 / (1j * OMEGA * miller_cap)
    return 1.0 / (conductance + 1j * OMEGA * node_cap + 1.0 / (resistance + far))


@pytest.mark.parametrize("node_cap", [0.2e-12, 0.4e-12])
def test_driven_capacitance_known_node(node_cap):
    assert measure.driven_capacitance(FREQ, driven_node(node_cap)) == pytest.approx(node_cap, rel=1e-3)


def test_driven_capacitance_refuses_a_reversed_drive():
    with pytest.raises(DataError, match="not a capacitance"):
        measure.driven_capacitance(FREQ, -driven_node(0.4e-12))


def test_driven_capacitance_refuses_cm_left_in():
    # Without the far end of Rm held, Cm reads as about 10 pF that falls with frequency.
    with pytest.raises(DataError, match="not one capacitance"):
        measure.driven_capacitance(FREQ, driven_node(0.4e-12, miller_cap=10e-12))


def test_driven_capacitance_refuses_nan_and_a_short_sweep():
    voltage = driven_node(0.4e-12)
    voltage[90] = np.nan
    with pytest.raises(DataError, match="NaN"):
        measure.driven_capacitance(FREQ, voltage)
    with pytest.raises(DataError, match="fewer than three"):
        measure.driven_capacitance(FREQ[:60], driven_node(0.4e-12)[:60])


def test_shunt_capacitance():
    assert measure.shunt_capacitance(FREQ, 4e-4 + 1j * OMEGA * 0.23e-12) == pytest.approx(0.23e-12, rel=1e-9)
    with pytest.raises(DataError, match="not a capacitance"):
        measure.shunt_capacitance(FREQ, 4e-4 - 1j * OMEGA * 0.23e-12)


@pytest.mark.parametrize("sink, source", [(3.9e-6, 4.1e-6), (4.1e-6, 3.9e-6)])
def test_slew_current_takes_the_smaller_way(sink, source):
    assert measure.slew_current(sink, source) == 3.9e-6


def test_slew_current_refuses_a_reversed_tail():
    with pytest.raises(DataError, match="steered"):
        measure.slew_current(-3.9e-6, 4.1e-6)


# FEEDFORWARD AND POLES

def test_bandpass_known_corners():
    s = 1j * FREQ
    response = 1e-3 * (s / 60e3) / (1 + s / 60e3) / (1 + s / 1e6)
    gain, low, high = measure.bandpass(FREQ, response)
    assert gain == pytest.approx(1e-3, rel=0.03)
    assert low == pytest.approx(60e3, rel=0.03)
    assert high == pytest.approx(1e6, rel=0.03)


def test_bandpass_refuses_a_lowpass():
    with pytest.raises(DataError, match="no peak"):
        measure.bandpass(FREQ, 1e-3 / (1 + 1j * FREQ / 1e6))


def test_pole_of_a_first_order_lowpass():
    assert measure.pole(FREQ, 0.5 / (1 + 1j * FREQ / 1.07e6)) == pytest.approx(1.07e6, rel=0.01)
    with pytest.raises(DataError, match="does not fall"):
        measure.pole(FREQ[:80], 0.5 / (1 + 1j * FREQ[:80] / 1.07e6))


# TABLES

def test_level_for_rising_and_falling_curves():
    x = np.linspace(0, 1.8, 361)
    rising = 1e-3 * x ** 2
    assert measure.level_for(x, rising, 1e-3) == pytest.approx(1.0, abs=1e-3)
    assert measure.level_for(x, rising[::-1], 1e-3) == pytest.approx(0.8, abs=1e-3)
    with pytest.raises(DataError, match="outside"):
        measure.level_for(x, rising, 5e-3)
    with pytest.raises(DataError, match="not monotonic"):
        measure.level_for(x, np.sin(4 * x), 0.5)


# LOAD STEP

TIME = np.linspace(-6e-6, 45e-6, 5101)


def dip(time, start, depth, level=1.2):
    return level - depth * np.exp(-((time - start - 5e-6) / 1e-6) ** 2)


def test_undershoot_known_dip():
    found, light, low = measure.undershoot(TIME, dip(TIME, 0.0, 8.5e-3), 0.0)
    assert found == pytest.approx(8.5e-3, rel=1e-4)
    assert light == pytest.approx(1.2, abs=1e-9)


def test_undershoot_ignores_a_dip_before_the_step():
    # A dip before the step lowers the light level only; it is not an undershoot.
    wave = dip(TIME, 0.0, 8.5e-3) - 3e-3 * ((TIME > -4e-6) & (TIME < -3e-6))
    found, light, _ = measure.undershoot(TIME, wave, 0.0)
    assert found == pytest.approx(8.5e-3 - 0.6e-3, rel=2e-3)


def test_undershoot_refuses_a_short_record():
    with pytest.raises(DataError, match="does not cover"):
        measure.undershoot(TIME[TIME < 30e-6], dip(TIME[TIME < 30e-6], 0.0, 8.5e-3), 0.0)


# RECORDS INPUT

CONFIGS = [ROOT / "signoff/lipreg.limits.toml", ROOT / "signoff/lipreg.toml"]


def test_pre_trim_spread_from_its_rows_only():
    errors = records.pre_trim_errors(CASES / "values_pre_trim.csv", CONFIGS)
    assert sorted(errors) == [-3.0, -1.0, 1.0, 3.0]


def test_pre_trim_spread_missing_or_garbled(tmp_path):
    missing = tmp_path / "values.csv"
    missing.write_text("row,where,value,unit,netlist\ncal_error,tt,1.0,mV,schematic\n")
    with pytest.raises(DataError, match="holds 0 value"):
        records.pre_trim_errors(missing, CONFIGS)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "values_pre_trim.csv").read_text().replace("3.0,mV", "3.O,mV"))
    with pytest.raises(DataError, match="garbled"):
        records.pre_trim_errors(garbled, CONFIGS)
    with pytest.raises(DataError, match="cannot read"):
        records.pre_trim_errors(tmp_path / "none.csv", CONFIGS)


def test_model_bench_outside_signoff_fails():
    result = run_script("model_bench.py")
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr and result.stdout == ""

import math
import re
import shutil
import subprocess

import pytest

from scriptrun import ROOT

NGSPICE = shutil.which("ngspice")


# Each drawn block's bench runs in plain ngspice on a stand-in block of known
# figures, placed after the deck's title line.
def run_bench(tmp_path, bench, standin):
    assert NGSPICE, "ngspice is not installed"
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    deck = tmp_path / bench
    deck.write_text("\n".join(lines[:1] + standin.splitlines() + lines[1:]) + "\n")
    result = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return result, figures


# LATCH
# A comparator that decides on INP against VIN/2 plus a known offset. q and
# q_b exist because the bench sets their start.
def latch(offset_v, stuck=False):
    decision = "V(VIN)/2" if stuck else "(V(INP) - V(VIN)/2 - (%g)) > 0 ? V(VIN) : 0" % offset_v
    return "\n".join([
        ".subckt lipreg_latch VIN VSS INP STROBE CAL CMP",
        "bq q VSS V = " + decision,
        "bqb q_b VSS V = V(VIN) - V(q)",
        "rout q CMP 1k",
        "cout CMP VSS 10f",
        ".ends",
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X",
        "cin A VGND 2f",
        ".ends",
    ])


@pytest.mark.parametrize("offset_mv", [7.0, -13.0])
def test_latch_offset_known(tmp_path, offset_mv):
    result, figures = run_bench(tmp_path, "latch_offset.sp", latch(offset_mv * 1e-3))
    assert figures["failures"] == [0], result.stdout[-2000:]
    # eight halvings of 100 mV leave 0.39 mV
    assert figures["offset_mv"][0] == pytest.approx(offset_mv, abs=1.0)
    assert abs(figures["hysteresis_mv"][0]) < 0.4


@pytest.mark.parametrize("offset_mv", [70.0, -70.0])
def test_latch_offset_out_of_range_fails(tmp_path, offset_mv):
    result, figures = run_bench(tmp_path, "latch_offset.sp", latch(offset_mv * 1e-3))
    assert figures["failures"][0] > 0
    assert "offset_mv" not in figures
    assert "the offset search failed" in result.stdout


def test_latch_with_no_decision_fails(tmp_path):
    result, figures = run_bench(tmp_path, "latch_offset.sp", latch(0, stuck=True))
    assert figures["failures"][0] > 0
    assert "offset_mv" not in figures


# PASS DEVICE
# The pass device carries a known multiple of the replica's current.
def pass_device(ratio):
    return "\n".join([
        ".subckt lipreg_pass VIN VSS VOUT N2 CAL BIAS_EN",
        "vreplica VIN N2 0",
        "fpass VIN VOUT vreplica %g" % ratio,
        ".ends",
    ])


@pytest.mark.parametrize("ratio", [13.0, 24.0])
def test_pass_ratio_known(tmp_path, ratio):
    result, figures = run_bench(tmp_path, "pass_ratio.sp", pass_device(ratio))
    assert figures["ratio"] == [pytest.approx(ratio, rel=1e-3)], result.stdout[-2000:]


def test_pass_ratio_out_of_sweep_prints_none(tmp_path):
    # 200 uA of sink at most gives 0.4 mA, short of the bench's 1 mA
    result, figures = run_bench(tmp_path, "pass_ratio.sp", pass_device(2.0))
    assert "ratio" not in figures
    assert "did not reach the pass current" in result.stdout


# DIVIDER
# Three resistors of known ratios and one capacitor at FB.
def divider(upper, middle, lower):
    return "\n".join([
        ".subckt lipreg_divider VOUT FB PGTAP VSS",
        "rupper VOUT PGTAP %g" % upper,
        "rmiddle PGTAP FB %g" % middle,
        "rlower FB VSS %g" % lower,
        "ctap FB VSS 100f",
        ".ends",
    ])


@pytest.mark.parametrize("upper, middle, lower", [(361e3, 30e3, 389e3), (359e3, 31e3, 390e3)])
def test_divider_ratio_known(tmp_path, upper, middle, lower):
    result, figures = run_bench(tmp_path, "divider_ratio.sp", divider(upper, middle, lower))
    total = upper + middle + lower
    expected = (lower / total / 0.5 - 1) * 100
    assert figures["ratio_error_pct"] == [pytest.approx(expected, abs=0.002)], result.stdout[-2000:]
    expected = ((middle + lower) / total / (14 / 26) - 1) * 100
    assert figures["pgtap_error_pct"] == [pytest.approx(expected, abs=0.002)]
    # the bench's 100 Ohm source is in series with the divider
    assert figures["divider_ua"] == [pytest.approx(1.2 / (total + 100) * 1e6, rel=1e-3)]
    # the stand-in's 100 fF and the bench's 50 fF on FB
    pole = 1 / (2 * math.pi * (lower * (upper + middle) / total) * 150e-15) * 1e-6
    assert figures["tap_pole_mhz"] == [pytest.approx(pole, rel=0.02)]


# POWER-GOOD COMPARATOR
# A comparator of known offset and hysteresis at PGTAP. Its decision passes
# an RC of 1 us, which gives the hysteresis a state to hold and PGCMP a delay.
# The kit's gate and the bias diode become a load and a resistor.
def power_good(offset_v, hysteresis_v, mode=""):
    if mode == "stuck":
        decision = "0"
    elif mode == "chatter":
        # toggles at 100 kHz while PGTAP is within 2 mV of VREF
        decision = ("abs(V(PGTAP) - V(VREF)) < 2m ? (sin(6.2832e5*time) > 0 ? V(VIN) : 0)"
                    " : (V(PGTAP) > V(VREF) ? V(VIN) : 0)")
    else:
        decision = "(V(PGTAP) - V(VREF) - (%g) + (V(held) > V(VIN)/2 ? %g : 0)) > 0 ? V(VIN) : 0" % (
            offset_v, hysteresis_v)
    return "\n".join([
        ".subckt lipreg_pg VIN VSS VREF PGTAP NB BIAS_EN PGCMP",
        "bdecide raw VSS V = " + decision,
        "rheld raw held 1meg",
        "cheld held VSS 1p",
        "bout PGCMP VSS V = V(held) > V(VIN)/2 ? V(VIN) : 0",
        "rsupply VIN VSS 5meg",
        ".ends",
        ".subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X",
        "cin A VGND 2f",
        ".ends",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1",
        "rdiode d s 600k",
        ".ends",
    ])


@pytest.mark.parametrize("offset_mv, hysteresis_mv", [(1.5, 8.0), (-3.0, 12.0)])
def test_pg_threshold_known(tmp_path, offset_mv, hysteresis_mv):
    result, figures = run_bench(tmp_path, "pg_threshold.sp", power_good(offset_mv * 1e-3, hysteresis_mv * 1e-3))
    assert figures["failures"] == [0], result.stdout[-2000:]
    # the RC and the time step lag a 20 mV/ms ramp by about 15 uV
    assert figures["offset_mv"][0] == pytest.approx(offset_mv, abs=0.05)
    assert figures["hysteresis_mv"][0] == pytest.approx(hysteresis_mv, abs=0.1)
    assert figures["supply_ua"][0] == pytest.approx(1.8 / 5e6 * 1e6, rel=1e-3)
    # the step crosses the trip at once, and PGCMP follows the RC's half point
    assert figures["delay_us"][0] == pytest.approx(math.log(2), abs=0.05)


def test_pg_that_never_rises_prints_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, "pg_threshold.sp", power_good(0, 0, mode="stuck"))
    assert "offset_mv" not in figures
    assert "delay_us" not in figures


def test_pg_chatter_fails(tmp_path):
    result, figures = run_bench(tmp_path, "pg_threshold.sp", power_good(0, 0, mode="chatter"))
    assert figures["failures"][0] > 0
    assert "offset_mv" not in figures
    assert "the comparator did not switch cleanly" in result.stdout


@pytest.mark.parametrize("bench", ["latch_offset.sp", "pass_ratio.sp", "divider_ratio.sp", "pg_threshold.sp"])
def test_missing_block_prints_no_figure(tmp_path, bench):
    names = {"latch_offset.sp": ["offset_mv"], "pass_ratio.sp": ["ratio"],
             "divider_ratio.sp": ["ratio_error_pct", "pgtap_error_pct"], "pg_threshold.sp": ["offset_mv"]}[bench]
    result, figures = run_bench(tmp_path, bench, "")
    assert not set(names) & set(figures)

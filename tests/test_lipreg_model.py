import re
import subprocess

import pytest

from scriptrun import CASES, ROOT

# model_tt.params is the parameter file that the model bench wrote at tt.
PARAMS = CASES / "model_tt.params"


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for bench, extra in [("model_step_tb", []), ("model_cal_tb", [ROOT / "rtl/lipreg_ctrl.sv"])]:
        image = folder / f"{bench}.vvp"
        sources = [ROOT / "rtl/lipreg_model.sv", *extra, ROOT / f"benches/{bench}.sv"]
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
        built[bench] = image
    return built


def vvp(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *map(str, plusargs)], capture_output=True, text=True)


def calibrate(images, offset, params=PARAMS):
    result = vvp(images["model_cal_tb"], f"+params={params}", f"+offset={offset}", "+iload=1e-3")
    assert "FATAL" not in result.stdout + result.stderr, result.stdout
    return {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", result.stdout)}


def refused(result, message):
    text = result.stdout + result.stderr
    return "FATAL" in text and message in text


# PARAMETER FILE

def test_no_parameter_file(images, tmp_path):
    assert refused(vvp(images["model_cal_tb"], "+offset=0", "+iload=1e-3"), "no +params")
    assert refused(vvp(images["model_cal_tb"], f"+params={tmp_path / 'none'}", "+offset=0", "+iload=1e-3"),
                   "cannot open")


def test_missing_parameter(images, tmp_path):
    path = tmp_path / "model.params"
    path.write_text("".join(line for line in PARAMS.read_text().splitlines(True) if not line.startswith("gate_cap ")))
    assert refused(vvp(images["model_cal_tb"], f"+params={path}", "+offset=0", "+iload=1e-3"), "gate_cap is missing")


@pytest.mark.parametrize("name, garble", [("stage1_gm", lambda line: line + "x"),
                                           ("miller_res", lambda line: line.split()[0]),
                                           ("pass_current_100", lambda line: line.replace(" ", " 1e-3 ", 1))])
def test_garbled_parameter(images, tmp_path, name, garble):
    path = tmp_path / "model.params"
    lines = PARAMS.read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[0] == name]
    assert len(found) == 1
    lines[found[0]] = garble(lines[found[0]])
    path.write_text("\n".join(lines) + "\n")
    assert refused(vvp(images["model_cal_tb"], f"+params={path}", "+offset=0", "+iload=1e-3"), "is not 'name value'")


# CALIBRATION SIGNS

def test_positive_offset_raises_vout_and_takes_a_lower_code(images):
    # The trim step at VOUT is about 2.8 mV, so 3 mV at the input is about two codes.
    high = calibrate(images, 3e-3)
    low = calibrate(images, -3e-3)
    assert high["code"] in (13, 14, 15) and low["code"] in (17, 18, 19)
    for result in (high, low):
        assert abs(result["vout_err_mv"]) < 2.0
        assert result["keep_code"] == result["code"]
        assert result["keep_done_us"] < 15 < result["done_us"]


def test_step_levels(images, tmp_path):
    record = tmp_path / "step.txt"
    result = vvp(images["model_step_tb"], f"+params={PARAMS}", "+light=50e-6", "+heavy=1e-3", "+settle=200e-6",
                 f"+out={record}")
    assert result.returncode == 0, result.stdout
    rows = [line.split() for line in record.read_text().splitlines()[1:]]
    before = [float(vout) for time, vout in rows if float(time) < 0]
    after = [float(vout) for time, vout in rows if float(time) > 40e-6]
    assert 1.195 < before[-1] < 1.21 and 1.195 < after[-1] < 1.21
    assert before[-1] - min(float(vout) for _, vout in rows) == pytest.approx(6.45e-3, rel=0.05)

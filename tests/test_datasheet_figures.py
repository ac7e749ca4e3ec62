import sys

import pytest

from scriptrun import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_figures  # noqa: E402
from waveform import DataError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = [
    {"name": "psrr", "about": "Supply rejection", "figure": "psrr.psrr_db", "min": 36, "unit": "dB"},
    {"name": "model_undershoot", "about": "Model error", "figure": "model.undershoot_error_pct", "max": 20},
]


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def table_row(table, about):
    lines = table.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 7]]


def test_ranges_by_corner(tmp_path):
    path = write(tmp_path, "psrr,tt iload=1m,55.8,dB,schematic\n"
                           "psrr,ss_cold iload=1m,53.1,dB,schematic\n"
                           "psrr,ss_cold iload=2m,39.5,dB,schematic\n"
                           "psrr,ff_hot iload=1m,56.6,dB,schematic\n"
                           "model_undershoot,tt,4.2,%,schematic\n")
    table = datasheet_figures.characteristics(ROWS, datasheet_figures.read_values(path))
    assert table_row(table, "Supply rejection") == ["55.8", "39.5 to 53.1", "56.6", "at least 36", "dB",
                                                    "extracted core"]
    assert table_row(table, "Model error")[0] == "4.2"
    assert table_row(table, "Model error")[1] == ""
    assert table_row(table, "Model error")[5] == "model and extracted core"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_range_does_not_depend_on_order(tmp_path, order):
    samples = ["psrr,tt iload=1m sample 1,40.0,dB,schematic\n", "psrr,tt iload=1m sample 2,60.0,dB,schematic\n"]
    path = write(tmp_path, "".join(samples[k] for k in order) + "model_undershoot,tt,1,%,schematic\n")
    table = datasheet_figures.characteristics(ROWS, datasheet_figures.read_values(path))
    assert table_row(table, "Supply rejection")[0] == "40 to 60"


def test_row_without_figure_fails(tmp_path):
    path = write(tmp_path, "psrr,tt iload=1m,55.8,dB,schematic\n")
    with pytest.raises(DataError, match="model_undershoot"):
        datasheet_figures.characteristics(ROWS, datasheet_figures.read_values(path))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "psrr,tt iload=1m,55.8dB,dB,schematic\n")
    with pytest.raises(DataError, match="garbled"):
        datasheet_figures.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        datasheet_figures.read_values(tmp_path / "values.csv")


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\npsrr,55\n")
    with pytest.raises(DataError, match="columns"):
        datasheet_figures.read_values(path)

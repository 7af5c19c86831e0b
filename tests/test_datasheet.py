import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


# CURVE FILES

def test_columns_by_name():
    frequency, phase = plots.read_table(CASES / "response.dat", ["frequency", "gain_phase_deg"])
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert list(phase) == [-1.0, -9.0, -89.0]


def test_missing_column_fails():
    with pytest.raises(plots.DataError, match="no column"):
        plots.read_table(CASES / "response.dat", ["frequency", "onoise_spectrum"])


def test_garbled_or_missing_file_fails():
    with pytest.raises(plots.DataError):
        plots.read_table(CASES / "response_garbled.dat", ["frequency"])
    with pytest.raises(plots.DataError, match="no such file"):
        plots.read_table(CASES / "absent.dat", ["frequency"])


def test_common_mode_gains():
    modes, gains = plots.cm_gains(CASES / "cmsweep.log")
    assert list(modes) == [0.2, 0.4, 0.6]
    assert list(gains) == [12.01, 12.02, 11.9]
    with pytest.raises(plots.DataError):
        plots.cm_gains(CASES / "response.dat")


def test_thd_points_in_output_volts():
    # 0.05 V peak on each input side is 0.8 Vpp differential at the output, at a gain of 4
    amplitude, thd = plots.thd_points(CASES / "thd", "tt")
    assert list(amplitude) == [0.4, 0.8]
    assert list(thd) == [-85.25, -70.5]
    with pytest.raises(plots.DataError):
        plots.thd_points(CASES / "thd", "ss_cold")


def test_missing_figure_fails():
    with pytest.raises(plots.DataError, match="no figure"):
        plots.figures(CASES / "cmsweep.log", ["thd_dbc"])


# ELECTRICAL TABLE

def test_table_minimum_typical_maximum():
    config = {"spec": [{"name": "gain", "figure": "ol.gain_db", "min": 60, "unit": "dB", "about": "DC gain"}],
              "bench": [], "cell": [], "corner": []}
    for order in ([("tt", 64.0), ("ss_cold", 61.0), ("ff_hot", 66.0)], [("ff_hot", 66.0), ("ss_cold", 61.0), ("tt", 64.0)]):
        lines = results_table.datasheet(config, {"gain": order}, {"gain": {"schematic"}})
        assert lines[2] == "| DC gain | gain | 61 | 64 | 66 | at least 60 dB | schematic, 3 corners |"


# MODEL TABLE

def test_model_table_in_datasheet_units():
    lines = plots.model_table(CASES / "spec")
    assert lines[2] == "| open-loop DC gain | A0 | V/V | 1600 | 1700 | 1800 | 1900 |"
    assert "| second pole | FP2 | kHz | 120 | 120 | 120 | 120 |" in lines
    assert "| trim step, bit 0 | LSB | mV | 0.84 | 0.84 | 0.84 | 0.84 |" in lines
    assert lines[-2] == "| closed-loop -3 dB, model | | kHz | 23.00 | 24.00 | 25.00 | 26.00 |"


def test_model_table_without_a_figure_fails():
    with pytest.raises(plots.DataError):
        plots.model_table(CASES / "broken" / "spec")


def test_model_rows_name_the_model():
    config = {"spec": [{"name": "model_agreement", "figure": "model.f3db_err_pct", "max": 15, "unit": "%"}],
              "bench": [{"name": "model", "command": "python3 scripts/model_bench.py", "cell": ["lg_core"]}],
              "cell": [{"name": "lg_core", "layout": "build/layout/lg_core.gds"}], "corner": []}
    lines = results_table.datasheet(config, {"model_agreement": [("tt", 0.5), ("ss_cold", 2.5)]}, {})
    assert lines[2].endswith("| model, parameters from extracted lg_core, 2 corners |")


# REPORTED FIGURES

def test_reported_figures_by_corner_and_sample():
    lines = plots.reported_table(CASES / "spec")
    assert "| 3.5 | 6.5 | 9.5 | 12.5 | nA |" in lines[2]
    # offsets -4, 2 and 8 mV: mean 2, sample sigma 6, largest magnitude 8
    assert lines[-1] == "| input offset before trim at 27 C | 3 | 2 | 6 | 8 | mV |"


def test_reported_figures_missing_or_garbled_fail():
    with pytest.raises(plots.DataError):
        plots.reported_table(CASES / "broken" / "spec")
    with pytest.raises(plots.DataError, match="no such file"):
        plots.reported_table(CASES / "absent" / "spec")

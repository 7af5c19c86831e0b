import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("model_records", SCRIPTS / "model_records.py")
model_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_records)


def tone(frequency, amplitude, phase=0.0):
    time = np.arange(2 ** 16) * 1e-6
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_known_distortion():
    # h3 at -60 dBc, h2 at -80 dBc and a spur at -100 dBc, none of them on a bin
    samples = tone(1e3, 0.4) + tone(3e3, 0.4e-3, 0.3) + tone(2e3, 0.04e-3) + tone(7777, 4e-6) + 2e-3
    figures = model_records.spectrum_figures(samples, 1e6, 1e3)
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-8), abs=0.01)
    assert figures["harmonics"][0][2] == pytest.approx(-80, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures["spur_hz"] == pytest.approx(3e3, abs=16)


def test_spur_off_the_harmonics():
    samples = tone(1e3, 0.4) + tone(7777, 4e-5)
    figures = model_records.spectrum_figures(samples, 1e6, 1e3)
    assert figures["spur_dbc"] == pytest.approx(-80, abs=0.01)
    assert figures["spur_hz"] == pytest.approx(7777, abs=16)
    assert figures["thd_dbc"] < -150


def test_parameters_without_a_gain_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"parameters": {"AVDD": 0.8, "FP1": 100.0}}))
    with pytest.raises(ValueError, match="A0"):
        model_records.load_parameters(path)

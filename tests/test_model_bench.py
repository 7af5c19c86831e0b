import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "model_bench.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

A0, FP1, FP2 = 1670.0, 100.0, 107e3


def two_pole(frequency, a0=A0, fp1=FP1, fp2=FP2):
    return a0 / ((1 + 1j * frequency / fp1) * (1 + 1j * frequency / fp2))


def synthetic_gain(a0=A0, fp1=FP1, fp2=FP2):
    frequency = np.logspace(0, 6, 121)
    return frequency, two_pole(frequency, a0, fp1, fp2)


def first_order(fc, dc=4.0):
    return lambda frequency: dc / math.sqrt(1 + (frequency / fc) ** 2)


# TWO-POLE FIT

def test_fit_recovers_known_poles():
    frequency, gain = synthetic_gain()
    (a0, fp1, fp2), unity = model_bench.ota_fit(frequency, gain)
    assert a0 == pytest.approx(A0, rel=1e-6)
    assert fp1 == pytest.approx(FP1, rel=1e-6)
    assert fp2 == pytest.approx(FP2, rel=1e-6)
    assert 100e3 < unity < 200e3


@pytest.mark.parametrize("index", [0, 1, 2])
def test_fit_follows_a_factor_of_two(index):
    true = [A0, FP1, FP2]
    true[index] *= 2
    frequency, gain = synthetic_gain(*true)
    (fitted, _) = model_bench.ota_fit(frequency, gain)
    assert fitted[index] == pytest.approx(true[index], rel=1e-4)
    assert abs(fitted[index] / (true[index] / 2) - 1) > 0.5


def test_fit_with_excess_phase_stays_near():
    # a third pole at 1 MHz lags the phase near unity gain, which the two poles share out
    frequency, gain = synthetic_gain()
    gain = gain / (1 + 1j * frequency / 1e6)
    (a0, fp1, fp2), _ = model_bench.ota_fit(frequency, gain)
    assert a0 == pytest.approx(A0, rel=1e-3)
    assert fp1 == pytest.approx(FP1, rel=0.02)
    assert 0.7 * FP2 < fp2 < FP2


def test_fit_needs_a_unity_crossing():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(ValueError):
        model_bench.ota_fit(frequency, two_pole(frequency))


# -3 DB FINDERS

def expected_f3db(fc, reference=1e3):
    # a first-order response falls to 1/sqrt(2) of its value at the reference, not of its DC value
    return fc * math.sqrt(1 + 2 * (reference / fc) ** 2)


@pytest.mark.parametrize("fc", [12e3, 23.4e3, 80e3])
def test_find_f3db_first_order(fc):
    calls = []

    def gain_at(frequency):
        calls.append(frequency)
        return first_order(fc)(frequency)

    assert model_bench.find_f3db(gain_at) == pytest.approx(expected_f3db(fc), rel=1e-3)
    assert len(calls) < 30


def test_find_f3db_without_a_fall_fails():
    with pytest.raises(ValueError):
        model_bench.find_f3db(lambda frequency: 4.0)


def test_crossing_frequency_first_order():
    fc = 23.4e3
    frequency = np.logspace(3, 6, 301)
    magnitude = np.array([first_order(fc)(f) for f in frequency])
    found = model_bench.crossing_frequency(frequency, magnitude, magnitude[0] / math.sqrt(2))
    assert found == pytest.approx(expected_f3db(fc), rel=1e-3)


def test_crossing_frequency_outside_the_sweep_fails():
    frequency = np.logspace(3, 4, 11)
    magnitude = np.array([first_order(100e3)(f) for f in frequency])
    with pytest.raises(ValueError):
        model_bench.crossing_frequency(frequency, magnitude, magnitude[0] / math.sqrt(2))


# SWING AND COMMON MODE

def test_half_gain_swing_of_tanh():
    limit, gain = 0.3, 2000.0
    vid = np.linspace(-1e-3, 1e-3, 401) + 0.2e-3
    vod = 2 * limit * np.tanh(gain * (vid - 0.2e-3) / (2 * limit))
    swing, _, peak_gain = model_bench.half_gain_swing(vid, vod)
    # sech^2 falls to one half where tanh is 1/sqrt(2)
    assert swing == pytest.approx(limit / math.sqrt(2), rel=2e-3)
    assert peak_gain == pytest.approx(gain, rel=1e-3)


def test_half_gain_swing_outside_the_sweep_fails():
    vid = np.linspace(-0.1e-3, 0.1e-3, 41)
    with pytest.raises(ValueError):
        model_bench.half_gain_swing(vid, 0.6 * np.tanh(2000 * vid / 0.6))


def test_quadratic_about_the_centre():
    x = [0.24, 0.40, 0.56]
    y = [1.0 + 0.5 * (v - 0.4) + 3.0 * (v - 0.4) ** 2 for v in x]
    assert model_bench.quadratic(x, y, 0.4) == pytest.approx((1.0, 0.5, 3.0))


# NETLIST

def test_miller_size_extracted_and_schematic():
    extracted = "X1278 xstage2_nzp outp sky130_fd_pr__cap_mim_m3_1 l=31.6 w=31.6\n"
    schematic = "XCcp nzp outp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; note\n"
    assert model_bench.miller_size(extracted) == "w=31.6 l=31.6"
    assert model_bench.miller_size(schematic) == "w=31.6 l=31.6"
    with pytest.raises(ValueError):
        model_bench.miller_size("X187 xinput_vs vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n")


# LOGS, DATA AND FIGURES

def test_missing_value_fails():
    values = model_bench.values_of("model_value rin_p 2.0E+06\nmodel_value rf_p 8.0e6\n")
    assert values == {"rin_p": 2.0e6, "rf_p": 8.0e6}
    with pytest.raises(ValueError, match="rin_n"):
        model_bench.need(values, ["rin_p", "rin_n"])


def test_garbled_operating_point_fails():
    with pytest.raises(ValueError):
        model_bench.operating_points("model_op cm40 0.40 0.40 0.48\n")


def test_operating_point_windows():
    good = "model_op cm40 0.402 0.405 0.48 0.48 0.40 0.80\n"
    model_bench.check_windows(model_bench.operating_points(good), ["cm40"])
    with pytest.raises(ValueError, match="cm60"):
        model_bench.check_windows(model_bench.operating_points(good), ["cm40", "cm60"])
    # o1 above AVDD, the false state of res_xhigh_po
    false_state = "model_op cm40 0.402 0.405 0.95 0.95 0.40 0.80\n"
    with pytest.raises(ValueError, match="outside its window"):
        model_bench.check_windows(model_bench.operating_points(false_state), ["cm40"])


def test_wrdata_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0 2.0 -1.0\n 10.0 1.5 -0.5\n 100.0 1.0 -0.1\n")
    frequency, (gain,) = model_bench.complex_columns(path, 1)
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert gain[0] == 2.0 - 1.0j


@pytest.mark.parametrize("text", ["", " 1.0 2.0\n 10.0 1.5\n", " 1.0 2.0 -1.0\n 10.0 nan -0.5\n", "1.0 2.0 x\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_bench.complex_columns(path, 1)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.complex_columns(tmp_path / "absent.txt", 1)


def test_testbench_result_line():
    line = "model_tb frequency 1.0e+03 amplitude_out 3.98e-02 gain 3.98e+00 phase_deg -4.02\n"
    assert model_bench.model_tb_line(line)["gain"] == pytest.approx(3.98)
    with pytest.raises(ValueError):
        model_bench.model_tb_line("model_tb frequency 1.0e+03 amplitude_out 3.98e-02\n")
    with pytest.raises(ValueError):
        model_bench.model_tb_line(line.replace("3.98e+00", "nan"))


def test_ngspice_error_fails(tmp_path, monkeypatch):
    log = "Doing analysis at TEMP = 27\nError: no such vector vprobe_p#branch\n"

    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=log)

    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="no such vector"):
        model_bench.run_ngspice(tmp_path, "deck", "title\n.end\n")


def test_missing_output_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout="done\n"))
    with pytest.raises(RuntimeError, match="wrote no"):
        model_bench.run_ngspice(tmp_path, "deck", "title\n.end\n", ["ota_cm40.txt"])


def test_missing_signoff_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main() == 2
    assert "f3db" not in capsys.readouterr().out


def test_failed_simulation_prints_no_figures(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "0.8"),
                        ("SIGNOFF_DVDD", "1.8"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)

    def failing(*args):
        raise RuntimeError("model_ota: ngspice failed")

    monkeypatch.setattr(model_bench, "ota_parameters", failing)
    assert model_bench.main() == 1
    assert "f3db" not in capsys.readouterr().out
    assert not (tmp_path / "model_parameters.json").exists()

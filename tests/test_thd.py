import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "thd.py"
spec = importlib.util.spec_from_file_location("thd", SCRIPT)
thd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thd)

FREQ = 1e3
AMPLITUDE = 0.4
H2_DBC = -60.0
H3_DBC = -66.0
EXPECTED_THD = 10 * np.log10(10 ** (H2_DBC / 10) + 10 ** (H3_DBC / 10))


def time_axis(periods=4.3):
    # uneven steps, as a transient writes them
    rng = np.random.default_rng(1)
    steps = rng.uniform(0.2e-6, 1.0e-6, int(periods / FREQ / 0.6e-6))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= periods / FREQ]


def differential(time):
    phase = 2 * np.pi * FREQ * time
    return AMPLITUDE * (np.sin(phase)
                        + 10 ** (H2_DBC / 20) * np.sin(2 * phase + 0.7)
                        + 10 ** (H3_DBC / 20) * np.cos(3 * phase))


def write(path, time, outp, outn):
    np.savetxt(path, np.column_stack([time, outp, time, outn]))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


# KNOWN ANSWERS

def test_known_thd(tmp_path):
    time = time_axis()
    diff = differential(time)
    # settling tail before the last two periods must not count
    diff = diff + np.where(time < 2e-3, 0.3 * np.exp(-time / 2e-4), 0)
    path = write(tmp_path / "thd.dat", time, 0.4 + diff / 2, 0.4 - diff / 2)
    code, figures = run(path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(EXPECTED_THD, abs=0.1)


def test_swapped_outputs_same_thd(tmp_path):
    time = time_axis()
    diff = differential(time)
    path = write(tmp_path / "thd.dat", time, 0.4 - diff / 2, 0.4 + diff / 2)
    code, figures = run(path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(EXPECTED_THD, abs=0.1)


def test_fundamental_amplitude():
    time = time_axis()
    assert thd.fundamental_amplitude(time, differential(time)) == pytest.approx(AMPLITUDE, rel=1e-3)
    assert thd.fundamental_amplitude(time, -differential(time)) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_cm_excursion(tmp_path):
    time = time_axis()
    diff = differential(time)
    common = 0.41 + 5e-3 * np.sin(4 * np.pi * FREQ * time)
    path = write(tmp_path / "thd.dat", time, common + diff / 2, common - diff / 2)
    code, figures = run(path, "--periods", 3)
    assert code == 0
    assert figures["cm_excursion_mv"] == pytest.approx(5.0, abs=0.02)


# WORST OF SEVERAL COMMON MODES

def distorted(time, h2_dbc):
    phase = 2 * np.pi * FREQ * time
    return AMPLITUDE * (np.sin(phase) + 10 ** (h2_dbc / 20) * np.sin(2 * phase))


@pytest.mark.parametrize("order", [(-70.0, -55.0), (-55.0, -70.0)])
def test_worst_of_files(tmp_path, order):
    time = time_axis()
    paths = []
    for index, h2_dbc in enumerate(order):
        diff = distorted(time, h2_dbc)
        common = 0.4 + 1e-3 * (index + 1) * np.sin(4 * np.pi * FREQ * time)
        paths.append(write(tmp_path / f"thd_cm{index}.dat", time, common + diff / 2, common - diff / 2))
    code, figures = run(*paths, "--periods", 3)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert figures["cm_excursion_mv"] == pytest.approx(2.0, abs=0.02)


def test_default_reads_every_common_mode(tmp_path):
    time = time_axis()
    for index, h2_dbc in enumerate((-72.0, -58.0, -66.0)):
        diff = distorted(time, h2_dbc)
        write(tmp_path / f"thd_cm{index + 1}.dat", time, 0.4 + diff / 2, 0.4 - diff / 2)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "thd_dbc = -58.0" in result.stdout


# BAD INPUT

def test_one_bad_file_of_several(tmp_path):
    time = time_axis()
    diff = differential(time)
    good = write(tmp_path / "thd_cm1.dat", time, 0.4 + diff / 2, 0.4 - diff / 2)
    bad = tmp_path / "thd_cm2.dat"
    bad.write_text("1e-6 0.4 1e-6 0.4\n2e-6 0.41 2e-6 nope\n")
    code, figures = run(good, bad)
    assert code != 0 and not figures


def test_no_file_in_run_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and "thd_dbc" not in result.stdout


def test_missing_file(tmp_path):
    code, figures = run(tmp_path / "absent.dat")
    assert code != 0 and not figures


def test_garbled_file(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("1e-6 0.4 1e-6 0.4\n2e-6 0.41 2e-6 nope\n")
    code, figures = run(path)
    assert code != 0 and not figures


def test_empty_file(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("")
    code, figures = run(path)
    assert code != 0 and not figures


def test_short_file(tmp_path):
    time = time_axis(periods=1.5)
    diff = differential(time)
    path = write(tmp_path / "thd.dat", time, 0.4 + diff / 2, 0.4 - diff / 2)
    code, figures = run(path)
    assert code != 0 and not figures

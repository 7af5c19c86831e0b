#!/usr/bin/env python3
"""Types out the datasheet's curves as small PNGs from the results of a signoff run."""

import argparse
import json
import re
import sys
import warnings
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
STYLES = {"tt": ("black", "-"), "ss_cold": ("tab:blue", "--"), "ff_hot": ("tab:red", "-."), "ss_hot": ("tab:orange", ":")}
SIZE = (6.0, 3.4)
DPI = 90


class DataError(Exception):
    pass


# READING

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise DataError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: not numeric ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise DataError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {len(names)} finite columns")
    return [data[:, names.index(name)] for name in columns]


def read_plain(path, count):
    """Time and count vectors of a wrdata file written with wr_singlescale and no names."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: not numeric ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise DataError(f"{path}: {data.shape} values, expected rows of {count + 1} finite columns")
    return [data[:, index] for index in range(count + 1)]


def cm_gains(path):
    """Input common modes and closed-loop gains from the cmsweep bench's log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    found = re.findall(r"^input common mode (\S+) V: gain (\S+) dB", path.read_text(), re.M)
    if len(found) < 2:
        raise DataError(f"{path}: {len(found)} gain lines")
    try:
        return np.array([float(mode) for mode, _ in found]), np.array([float(gain) for _, gain in found])
    except ValueError:
        raise DataError(f"{path}: a gain line is not numeric") from None


def figures(path, names):
    """Named figures ("name = number") of a log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if not match:
            raise DataError(f"{path}: no figure {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise DataError(f"{path}: {name} is not numeric") from None
    return values


def thd_points(folder, corner):
    """Output amplitude (V peak differential) and THD from the THD sweep's run folders."""
    points = []
    for run in sorted(Path(folder).glob(f"{corner}_amplitude_*")):
        amplitude = float(run.name.split("_amplitude_")[1])
        thd = figures(run / "post.log", ["thd_dbc"])["thd_dbc"]
        points.append((16 * amplitude, thd))
    if len(points) < 2:
        raise DataError(f"{folder}: {len(points)} amplitudes at {corner}")
    return np.array(sorted(points)).T


def model_parameters(spec, corner):
    """The parameters and the two -3 dB frequencies of the model bench's run at a corner."""
    path = spec / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        return record["parameters"], record["f3db_model_hz"], record["f3db_transistor_hz"]
    except (ValueError, KeyError) as error:
        raise DataError(f"{path}: {error}") from None


# MODEL TABLE
# name, label, unit, scale from the model's SI value
MODEL_ROWS = (
    ("A0", "open-loop DC gain", "V/V", 1),
    ("FP1", "dominant pole", "Hz", 1),
    ("FP2", "second pole", "kHz", 1e-3),
    ("CIN", "OTA input capacitance, each side", "pF", 1e12),
    ("SLEW", "output slew rate, each side", "V/us", 1e-6),
    ("VSWING", "output swing from the common mode, each side", "V", 1),
    ("GAIN_CM1", "gain change against OTA input common mode", "1/V", 1),
    ("GAIN_CM2", "gain change, second order", "1/V^2", 1),
    ("VOCM0", "output common mode off AVDD/2", "mV", 1e3),
    ("VOCM1", "output common mode against input common mode", "V/V", 1),
    ("RIN", "input resistor", "MOhm", 1e-6),
    ("RF", "feedback resistor", "MOhm", 1e-6),
    ("CF", "feedback capacitor with the resistors' own", "pF", 1e12),
    ("VOS", "input offset at code 64", "mV", 1e3),
    ("LSB", "trim step, bit 0", "mV", 1e3),
    ("SPAN", "trim span, code 0 to 127", "mV", 1e3),
)


def model_table(spec):
    columns = [model_parameters(spec, corner) for corner in CORNERS]
    lines = ["| parameter | name | unit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 3) + "|"]
    for name, label, unit, scale in MODEL_ROWS:
        cells = " | ".join(f"{parameters[name] * scale:.4g}" for parameters, _, _ in columns)
        lines.append(f"| {label} | {name} | {unit} | {cells} |")
    lines.append("| closed-loop -3 dB, model | | kHz | " + " | ".join(f"{model / 1e3:.2f}" for _, model, _ in columns) + " |")
    lines.append("| closed-loop -3 dB, transistors | | kHz | " +
                 " | ".join(f"{transistors / 1e3:.2f}" for _, _, transistors in columns) + " |")
    return lines


# PLOTS

REPORTED_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")


def reported_table(spec):
    """The figures that the specification reports without a limit: the OTA input current at 70 C
    (cmsweep, each corner) and the input offset before trim (trim, each sample at tt)."""
    currents = [figures(spec / "cmsweep" / corner / "run.log", ["iin_na"])["iin_na"] for corner in REPORTED_CORNERS]
    runs = sorted((spec / "trim").glob("tt_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise DataError(f"{spec / 'trim'}: no samples")
    offsets = np.array([figures(run / "command.log", ["offset_before_mv"])["offset_before_mv"] for run in runs])
    lines = ["| figure | " + " | ".join(REPORTED_CORNERS) + " | unit |", "|---" * (len(REPORTED_CORNERS) + 2) + "|",
             "| OTA input current at 70 C with the corner's process and AVDD, largest over input common modes 0.2 to 0.6 V | "
             + " | ".join(f"{value:.4g}" for value in currents) + " | nA |",
             "",
             "| figure | samples | mean | sigma | largest magnitude | unit |", "|---" * 6 + "|",
             f"| input offset before trim at 27 C | {len(offsets)} | {offsets.mean():.3g} | {offsets.std(ddof=1) if len(offsets) > 1 else 0.0:.3g} | "
             f"{np.abs(offsets).max():.3g} | mV |"]
    return lines


def new_axes(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(SIZE[0], SIZE[1] * (1.5 if rows > 1 else 1)), sharex=True)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path}")


def plot_response(plt, spec, out):
    figure, (magnitude, phase) = new_axes(plt, rows=2)
    for corner in CORNERS:
        frequency, gain, angle, closed = read_table(spec / "ol" / corner / "response.dat",
                                                    ["frequency", "gain_mag_db", "gain_phase_deg", "closed_loop_db"])
        color, line = STYLES[corner]
        magnitude.semilogx(frequency, gain, color=color, linestyle=line, label=f"open loop, {corner}")
        magnitude.semilogx(frequency, closed, color=color, linestyle=line, linewidth=0.8)
        phase.semilogx(frequency, angle, color=color, linestyle=line, label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-40, 70)
    magnitude.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7, loc="lower left")
    magnitude.set_title("OTA open-loop gain, and closed-loop gain from the pins (thin)", fontsize=9)
    phase.set_ylabel("open-loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1, 1e7)
    phase.grid(True, which="both", linewidth=0.3)
    save(figure, out / "response.png")


def plot_noise(plt, spec, out):
    figure, axes = new_axes(plt)
    for corner in CORNERS:
        frequency, density = read_table(spec / "noise" / corner / "noise_density.dat", ["frequency", "onoise_spectrum"])
        color, line = STYLES[corner]
        axes.loglog(frequency, density * 1e9, color=color, linestyle=line, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Differential output noise density", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "noise.png")


def plot_gain_cm(plt, spec, out):
    figure, axes = new_axes(plt)
    for corner in CORNERS:
        modes, gains = cm_gains(spec / "cmsweep" / corner / "run.log")
        middle = gains[np.argmin(abs(modes - 0.4))]
        color, line = STYLES[corner]
        axes.plot(modes, gains - middle, color=color, linestyle=line, marker=".", label=corner)
    axes.axhline(0.5, color="grey", linewidth=0.6)
    axes.axhline(-0.5, color="grey", linewidth=0.6)
    axes.set_ylim(-0.6, 0.6)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("gain - gain at 0.4 V (dB)")
    axes.set_title("Closed-loop gain at 1 kHz against input common mode (limit 0.5 dB)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "gain_cm.png")


def plot_offset(plt, spec, out):
    runs = sorted((spec / "trim").glob("tt_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise DataError(f"{spec / 'trim'}: no samples")
    names = ["offset_before_mv", "offset_27c_mv", "offset_0c_mv", "offset_70c_mv"]
    rows = [figures(run / "command.log", names) for run in runs]
    samples = [int(run.name.rsplit("_", 1)[1]) for run in runs]
    figure, axes = new_axes(plt)
    axes.plot(samples, [abs(row["offset_before_mv"]) for row in rows], "o", color="grey", markersize=4, label="before trim")
    axes.plot(samples, [row["offset_27c_mv"] for row in rows], "s", color="black", markersize=3, label="after trim, 27 C")
    axes.plot(samples, [max(row["offset_0c_mv"], row["offset_70c_mv"]) for row in rows], "^", color="tab:red",
              markersize=3, label="after trim, worse of 0 and 70 C")
    axes.axhline(1.0, color="black", linewidth=0.6)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|input offset| (mV)")
    axes.set_title(f"Input offset over {len(runs)} samples at tt (after trim: worst over supplies and common modes)",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "offset_trim.png")


def plot_startup(plt, spec, out):
    figure, (common, differential) = new_axes(plt, rows=2)
    for corner in CORNERS:
        time, avdd, outp, outn = read_plain(spec / "startup" / corner / "startup_avdd_first.dat", 3)
        color, line = STYLES[corner]
        common.plot(time * 1e6, avdd, color=color, linestyle=line, linewidth=0.6)
        common.plot(time * 1e6, (outp + outn) / 2, color=color, linestyle=line, label=corner)
        differential.plot(time * 1e6, 1e3 * (outp - outn), color=color, linestyle=line)
    common.set_ylabel("AVDD (thin), output CM (V)")
    common.legend(fontsize=7)
    common.grid(True, linewidth=0.3)
    common.set_title("Start-up, AVDD first and DVDD 20 us later, 10 us ramps", fontsize=9)
    differential.set_ylabel("differential output (mV)")
    differential.set_xlabel("time (us)")
    differential.set_xlim(0, 600)
    differential.grid(True, linewidth=0.3)
    save(figure, out / "startup.png")


def plot_thd(plt, sweep, out):
    figure, axes = new_axes(plt)
    for corner in CORNERS:
        try:
            amplitude, thd = thd_points(sweep, corner)
        except DataError:
            if corner == "tt":
                raise
            continue
        color, line = STYLES[corner]
        axes.plot(amplitude, thd, color=color, linestyle=line, marker=".", label=corner)
    axes.axvline(0.8, color="grey", linewidth=0.6)
    axes.axhline(-60, color="grey", linewidth=0.6)
    axes.set_xlabel("differential output (Vpp)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD at 1 kHz against output amplitude, input common mode 0.2 to 0.6 V (worst)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "thd_amplitude.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/launchgain", help="folder of a whole signoff run")
    parser.add_argument("--thd-sweep", default="build/datasheet/spec/thd", help="run folders of the THD sweep")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--model-table", action="store_true", help="print the model's parameters and make no plot")
    parser.add_argument("--reported", action="store_true", help="print the reported figures and make no plot")
    args = parser.parse_args(argv)

    if args.reported:
        try:
            print("\n".join(reported_table(Path(args.run) / "spec")))
        except DataError as error:
            print(f"datasheet_plots: {error}", file=sys.stderr)
            return 1
        return 0

    if args.model_table:
        try:
            print("\n".join(model_table(Path(args.run) / "spec")))
        except DataError as error:
            print(f"datasheet_plots: {error}", file=sys.stderr)
            return 1
        return 0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec, out = Path(args.run) / "spec", Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_response(plt, spec, out)
        plot_noise(plt, spec, out)
        plot_gain_cm(plt, spec, out)
        plot_offset(plt, spec, out)
        plot_startup(plt, spec, out)
        plot_thd(plt, Path(args.thd_sweep), out)
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

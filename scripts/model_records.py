#!/usr/bin/env python3

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

FREQUENCY = 1e3
NOISE_GAIN = 4.0  # nominal signal gain, to turn an output amplitude into an input one
FULL_SCALE_VPP = 0.8  # differential output
OUTPUT_VPP = (0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.6, 2.0)

SPECTRUM_POINTS = 2 ** 16
DECIMATION = 50  # model steps a sample, 1 us
SPECTRUM_SETTLE = 5e-3
KAISER_BETA = 20.0
LOBE_BINS = 7  # each side of a component, the window's main lobe is 6.4
HARMONICS = range(2, 21)


def load_parameters(path):
    record = json.loads(Path(path).read_text())
    parameters = record["parameters"]
    missing = [name for name in ("AVDD", "A0", "FP1", "FP2", "RIN", "RF", "CF", "CIN") if name not in parameters]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return parameters


def gain_amplitude(image, parameters, out_path):
    common_mode = parameters["AVDD"] / 2
    rows = []
    for output_vpp in OUTPUT_VPP:
        amplitude = output_vpp / 2 / NOISE_GAIN
        result = model_bench.run_model(image, FREQUENCY, amplitude, common_mode, settle=2e-3)
        rows.append({"output_vpp_nominal": output_vpp, "input_peak_v": amplitude,
                     "output_vpp": 2 * result["amplitude_out"], "gain": result["gain"]})
    reference = rows[0]["gain"]
    for row in rows:
        row["gain_change_pct"] = (row["gain"] / reference - 1) * 100
    write_csv(out_path, rows)

    full_scale = next(row for row in rows if row["output_vpp_nominal"] == FULL_SCALE_VPP)
    print(f"closed-loop gain at 1 kHz, small signal: {reference:.5f}")
    print(f"at {FULL_SCALE_VPP} Vpp differential: {full_scale['gain']:.5f} ({full_scale['gain_change_pct']:+.4f} %)")
    for limit in (0.1, 1.0):
        last = None
        for row in rows:
            if abs(row["gain_change_pct"]) > limit:
                break
            last = row["output_vpp_nominal"]
        print(f"gain within {limit} % of the small-signal gain up to {last} Vpp differential")
    print(f"wrote {out_path}")


def component_power(power, centre):
    low = max(centre - LOBE_BINS, 0)
    return float(np.sum(power[low:centre + LOBE_BINS + 1]))


def spectrum_figures(samples, sample_rate, frequency):
    """THD and the largest other component, in dBc, of a Kaiser-windowed spectrum."""
    samples = np.asarray(samples, float)
    samples = samples - np.mean(samples)
    window = np.kaiser(len(samples), KAISER_BETA)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    bin_width = sample_rate / len(samples)

    fundamental_bin = int(round(frequency / bin_width))
    fundamental = component_power(power, fundamental_bin)
    harmonics = []
    for order in HARMONICS:
        centre = int(round(order * frequency / bin_width))
        if centre + LOBE_BINS >= len(power):
            break
        harmonics.append((order, order * frequency, component_power(power, centre)))
    distortion = sum(level for _, _, level in harmonics)
    thd_dbc = 10 * math.log10(distortion / fundamental) if distortion > 0 else -math.inf

    # the largest component whose own lobe stays clear of DC and of the fundamental's lobe
    clear = 2 * LOBE_BINS + 1
    masked = power.copy()
    masked[:clear] = 0
    masked[max(fundamental_bin - clear, 0):fundamental_bin + clear + 1] = 0
    spur_bin = int(np.argmax(masked))
    spur_dbc = 10 * math.log10(component_power(power, spur_bin) / fundamental)
    return {
        "thd_dbc": thd_dbc,
        "harmonics": [(order, at, 10 * math.log10(level / fundamental)) for order, at, level in harmonics],
        "spur_hz": spur_bin * bin_width,
        "spur_dbc": spur_dbc,
    }


def spectrum(image, parameters, out_path):
    common_mode = parameters["AVDD"] / 2
    amplitude = FULL_SCALE_VPP / 2 / NOISE_GAIN
    dump = image.parent / "spectrum_samples.txt"
    dump.unlink(missing_ok=True)
    result = model_bench.run_model(image, FREQUENCY, amplitude, common_mode, settle=SPECTRUM_SETTLE,
                                   extra=[f"+dump_count={SPECTRUM_POINTS}", f"+decimation={DECIMATION}",
                                          f"+dump={dump}"])
    data = np.loadtxt(dump, ndmin=2)
    if data.shape != (SPECTRUM_POINTS, 2) or not np.all(np.isfinite(data)):
        raise ValueError(f"{dump}: expected {SPECTRUM_POINTS} finite samples, found shape {data.shape}")
    spacing = np.diff(data[:, 0])
    if not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ValueError(f"{dump}: samples are not evenly spaced")
    figures = spectrum_figures(data[:, 1], 1 / spacing[0], FREQUENCY)

    rows = [{"component": "fundamental", "frequency_hz": FREQUENCY, "level_dbc": 0.0}]
    rows += [{"component": f"h{order}", "frequency_hz": at, "level_dbc": level}
             for order, at, level in figures["harmonics"]]
    rows.append({"component": "largest_spur", "frequency_hz": figures["spur_hz"], "level_dbc": figures["spur_dbc"]})
    rows.append({"component": "thd", "frequency_hz": "", "level_dbc": figures["thd_dbc"]})
    write_csv(out_path, rows)

    print(f"{SPECTRUM_POINTS} samples at {1 / spacing[0] / 1e6:g} MHz, Kaiser window (beta {KAISER_BETA:g}), "
          f"{FREQUENCY / 1e3:g} kHz at {2 * result['amplitude_out']:.4f} Vpp differential")
    print(f"THD (h2 to h{figures['harmonics'][-1][0]}): {figures['thd_dbc']:.1f} dBc")
    print(f"largest spur: {figures['spur_dbc']:.1f} dBc at {figures['spur_hz']:.0f} Hz")
    print(f"wrote {out_path}")


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="records of the real-number model at the tt parameters")
    parser.add_argument("record", choices=("gain-amplitude", "spectrum"))
    parser.add_argument("parameters", help="model_parameters.json of a model bench run")
    parser.add_argument("out", type=Path, help="CSV to write")
    arguments = parser.parse_args()

    try:
        parameters = load_parameters(arguments.parameters)
        image = model_bench.compile_model(parameters, arguments.out.parent / "model_records")
        if arguments.record == "gain-amplitude":
            gain_amplitude(image, parameters, arguments.out)
        else:
            spectrum(image, parameters, arguments.out)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

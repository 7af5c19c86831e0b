#!/usr/bin/env python3
import argparse
import glob
import os
import sys
import warnings

import numpy as np

POINTS_PER_PERIOD = 512
HARMONICS = range(2, 10)


class DataError(Exception):
    pass


# READING

def read_wrdata(path):
    """Return time, outp and outn from an ngspice wrdata file of two vectors."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: not numeric ({error})") from None
    if data.size == 0:
        raise DataError(f"{path}: empty")

    # each vector comes with its own time column unless wr_singlescale is set
    if data.shape[1] == 4:
        time, outp, outn = data[:, 0], data[:, 1], data[:, 3]
    elif data.shape[1] == 3:
        time, outp, outn = data[:, 0], data[:, 1], data[:, 2]
    else:
        raise DataError(f"{path}: {data.shape[1]} columns, expected 4 (or 3)")

    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite values")
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time is not increasing")
    return time, outp, outn


# ANALYSIS

def resample(time, values, freq, periods):
    """Resample the last whole periods onto a uniform grid, end point excluded."""
    span = periods / freq
    if len(time) < 2 or time[-1] - time[0] < span * (1 - 1e-9):
        raise DataError(f"data covers {time[-1] - time[0]:.4g} s, "
                        f"{periods} periods need {span:.4g} s")
    count = periods * POINTS_PER_PERIOD
    grid = time[-1] - span + np.arange(count) * (span / count)
    return grid, np.interp(grid, time, values)


def harmonic_phasors(time, values, freq, periods, orders):
    """Complex peak amplitudes at the given multiples of freq."""
    grid, uniform = resample(time, values, freq, periods)
    phase = 2 * np.pi * freq * (grid - grid[0])
    return np.array([2 * np.mean(uniform * np.exp(-1j * order * phase))
                     for order in orders])


def fundamental_amplitude(time, values, freq=1e3, periods=2):
    """Peak amplitude of the fundamental, in the unit of values."""
    return abs(harmonic_phasors(time, values, freq, periods, [1])[0])


def thd_dbc(time, values, freq=1e3, periods=2):
    phasors = harmonic_phasors(time, values, freq, periods, [1, *HARMONICS])
    fundamental = abs(phasors[0])
    if fundamental == 0:
        raise DataError("no fundamental")
    power = np.sum(np.abs(phasors[1:]) ** 2)
    return 10 * np.log10(power / fundamental ** 2)


def cm_excursion_mv(time, outp, outn, freq=1e3, periods=2):
    _, common = resample(time, (outp + outn) / 2, freq, periods)
    return 1e3 * np.max(np.abs(common - np.mean(common)))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="THD and output common-mode "
                                     "excursion from an ngspice wrdata file")
    parser.add_argument("paths", nargs="*", help="wrdata files; default: thd_*.dat in SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, default=1e3, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=2,
                        help="whole periods taken from the end of the file")
    args = parser.parse_args(argv)
    paths = args.paths
    if not paths:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("no data file given and SIGNOFF_DIR is not set")
        paths = sorted(glob.glob(os.path.join(os.environ["SIGNOFF_DIR"], "thd_*.dat")))
        if not paths:
            print("thd.py: no thd_*.dat file in SIGNOFF_DIR", file=sys.stderr)
            return 1
    if args.freq <= 0 or args.periods < 1:
        parser.error("--freq and --periods must be positive")

    # every file must read, so a missing common mode fails rather than shrinking the worst
    results = []
    for path in paths:
        try:
            time, outp, outn = read_wrdata(path)
            thd = thd_dbc(time, outp - outn, args.freq, args.periods)
            excursion = cm_excursion_mv(time, outp, outn, args.freq, args.periods)
        except DataError as error:
            print(f"thd.py: {error}", file=sys.stderr)
            return 1
        results.append((thd, excursion))
        print(f"{os.path.basename(path)}: THD {thd:.3f} dBc, common-mode excursion {excursion:.4f} mV")

    print(f"thd_dbc = {max(thd for thd, _ in results):.3f}")
    print(f"cm_excursion_mv = {max(excursion for _, excursion in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

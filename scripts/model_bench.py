#!/usr/bin/env python3

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim_search import log_problem, window_problem  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl" / "lg_amp_model.sv"
TESTBENCH = ROOT / "benches" / "model" / "lg_amp_model_tb.sv"

PIN_COMMON_MODES = (0.2, 0.4, 0.6)
VICM0 = 0.40
CLOAD = 10e-12
SPOT_FREQUENCY = 10e3  # CIN and CF
FEEDBACK_STEP = 0.05   # each input pin from the common mode (V)
TRIM_CODES = (64, 65, 0, 127)
OFFSET_COMMON_MODE = 0.4
OFFSET_DRIFT = 1e-3    # largest move of the output offset over the transient (V)
SWING_HALF_WIDTH = 1.2e-3  # about the centre, differential input (V)
SWING_STEP = 25e-6

REFERENCE_FREQUENCY = 1e3
MODEL_INPUT_AMPLITUDE = 0.01  # differential, peak (V)
BRACKET_FACTOR = 1.5
BISECTION_RATIO = 1.005

# DECKS

CIRCUIT = """.include {header}
.include {netlist}
.include {root}/analog/lg_ota.spice

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref dc 100n

{control_pins}

* INPUTS
Vsource_p source_p 0 dc {pin_common_mode} ac 0.5
Vsource_n source_n 0 dc {pin_common_mode} ac -0.5
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* AMPLIFIER
* The probes between the feedback switches and the OTA read the OTA's own input current.
Xota avdd 0 dvdd iref vinp vinn eq code0 code1 code2 code3 code4 code5 code6 tie_en vcm outp outn lg_ota
Xfeedback inp inn outp outn switch_p switch_n vcm fb_en tie_en 0 lg_feedback
Vprobe_p switch_p vinp 0
Vprobe_n switch_n vinn 0
{ota_drive}
* LOADS
Cload_p outp 0 10p
Cload_n outn 0 10p
Xcomparator avdd 0 cmp_clk outp outn q qb lg_comparator

* The kit's poly bodies allow a false operating point, so the solve starts near the real one.
* The CMFB integrator node sits between two high-impedance drains and starts at AVDD/2, as at
* power-up.
.nodeset v(outp)={half} v(outn)={half} v(vcm)={half} v(vinp)=0.4 v(vinn)=0.4
+ v(xota.o1p)={o1} v(xota.o1n)={o1} v(xota.vcmfb)={vcmfb} v(xota.xcore.{integrator})={half}
"""

CLOSED_LOOP_DECK = """{title}
{circuit}
.control
set num_threads=1
{steps}
quit 0
.endc
.end
"""

SWING_DRIVE = """
* OPEN-LOOP DRIVE
* The feedback switches are open and the OTA inputs follow vcm, as in test mode, plus vdiff.
Vdiff diff 0 0
Bvinp vinp 0 v=v(vcm) + v(diff) / 2
Bvinn vinn 0 v=v(vcm) - v(diff) / 2
"""

SWING_DECK = """open-loop transfer of the OTA for the output swing
{circuit}
.control
set num_threads=1
dc vdiff {start} {stop} {step}
let vod = v(outp) - v(outn)
wrdata {data} vod v(outp) v(outn) v(xota.o1p) v(xota.o1n) v(vcm) v(avdd)
quit 0
.endc
.end
"""

FEEDBACK_DECK = """model parameters of the feedback network and the Miller capacitor
.include {header}
.include {netlist}

* CONTROL
Vfb_en fb_en 0 {dvdd}
Vtie_en tie_en 0 0
Vcm vcm 0 {half}

* PINS, OUTPUTS AND SUMMING NODES
* The outputs sit at four times the input step in opposition, as in closed loop, so the DC
* current of each input resistor flows on through its feedback resistor and not the switch.
Vpin_p inp 0 {pin_p}
Vpin_n inn 0 {pin_n}
Vout_p outp 0 dc {out_p} ac 1
Vout_n outn 0 dc {out_n} ac 1
Vsum_p vinp 0 {half}
Vsum_n vinn 0 {half}
Xfeedback inp inn outp outn vinp vinn vcm fb_en tie_en 0 lg_feedback

* MILLER CAPACITOR
* one instance of the size that the netlist gives the stage-2 compensation
Vmiller miller 0 dc 0 ac 1
Xmiller miller 0 sky130_fd_pr__cap_mim_m3_1 {miller_size}

.control
set num_threads=1
op
let rin_p = (v(inp) - v(xfeedback.sump)) / (-i(vpin_p))
let rin_n = (v(xfeedback.sumn) - v(inn)) / i(vpin_n)
let rf_p = (v(xfeedback.sump) - v(outn)) / i(vout_n)
let rf_n = (v(outp) - v(xfeedback.sumn)) / (-i(vout_p))
let switch_drop = max(abs(v(xfeedback.sump) - v(vinp)), abs(v(xfeedback.sumn) - v(vinn)))
echo "model_value rin_p $&rin_p"
echo "model_value rin_n $&rin_n"
echo "model_value rf_p $&rf_p"
echo "model_value rf_n $&rf_n"
echo "model_value switch_drop $&switch_drop"

* TRANSFER ADMITTANCE
* current from each output into its held summing node, which includes the share of the
* resistor's distributed capacitance that acts across it
ac lin 1 {frequency} {frequency}
let omega = 2 * pi * {frequency}
let cf_p = imag(i(vsum_p)) / omega
let cf_n = imag(i(vsum_n)) / omega
let miller = abs(imag(i(vmiller))) / omega
echo "model_value cf_p $&cf_p"
echo "model_value cf_n $&cf_n"
echo "model_value miller $&miller"
quit 0
.endc
.end
"""


def control_pin_lines(dvdd, code=64, feedback=True):
    lines = ["* CONTROL PINS"]
    pins = [("fb_en", dvdd if feedback else 0), ("tie_en", 0), ("eq", 0), ("cmp_clk", 0)]
    pins += [(f"code{bit}", dvdd if code >> bit & 1 else 0) for bit in range(7)]
    for pin, level in pins:
        lines.append(f"V{pin} {pin}_source 0 {level}")
        lines.append(f"R{pin} {pin}_source {pin} 1k")
    return "\n".join(lines)


def integrator_node(netlist_text):
    """The CMFB integrator node inside lg_core: flat on the extracted core, in xcmfb on the schematic."""
    return "xcmfb_vint" if re.search(r"\bxcmfb_vint\b", netlist_text) else "xcmfb.vint"


def circuit(setup, pin_common_mode, code=64, feedback=True, ota_drive=""):
    vdd = setup["vdd"]
    return CIRCUIT.format(
        header=setup["header"], netlist=setup["netlist"], root=ROOT, vdd=vdd, dvdd=setup["dvdd"], half=vdd / 2,
        o1=vdd - 0.3, vcmfb=vdd - 0.25, pin_common_mode=pin_common_mode, ota_drive=ota_drive,
        integrator=integrator_node(Path(setup["netlist"]).read_text()),
        control_pins=control_pin_lines(setup["dvdd"], code, feedback))


def record_lines(point):
    """Control lines that echo the nets of the window check under the name of the point."""
    nets = ("v(outp)", "v(outn)", "v(xota.o1p)", "v(xota.o1n)", "v(vcm)", "v(avdd)")
    lines = [f"let window{index} = {net}" for index, net in enumerate(nets)]
    lines.append(f'echo "model_op {point} ' + " ".join(f"$&window{index}" for index in range(len(nets))) + '"')
    return lines


def common_mode_name(pin_common_mode):
    return f"cm{int(round(pin_common_mode * 100))}"


def stage2_devices(netlist_text):
    """Instance paths of the two stage-2 sinks, for the extracted or the schematic core."""
    if re.search(r"\bxinput_vg\b", netlist_text):
        return [f"m.xota.xcore.xxstage2_xm7{side}.msky130_fd_pr__nfet_01v8" for side in "pn"]
    return [f"m.xota.xcore.xstage2.xm7{side}.msky130_fd_pr__nfet_01v8" for side in "pn"]


def ota_steps(vdd, devices):
    steps = []
    for pin_common_mode in PIN_COMMON_MODES:
        name = common_mode_name(pin_common_mode)
        steps += [f"* PIN COMMON MODE {pin_common_mode} V",
                  f"alter vsource_p dc={pin_common_mode}", f"alter vsource_n dc={pin_common_mode}", "op"]
        steps += record_lines(name)
        steps += ["let ota_common_mode = (v(vinp) + v(vinn)) / 2",
                  "let output_common_mode = (v(outp) + v(outn)) / 2 - v(vcm)",
                  f'echo "model_value vicm_{name} $&ota_common_mode"',
                  f'echo "model_value vocm_{name} $&output_common_mode"']
        if pin_common_mode == VICM0:
            steps += [f"let stage2_current = (abs(@{devices[0]}[id]) + abs(@{devices[1]}[id])) / 2",
                      'echo "model_value stage2_current $&stage2_current"']
        steps += ["ac dec 20 1 1meg", "let gain = v(outp,outn) / v(vinp,vinn)",
                  "let admittance = (i(vprobe_p) - i(vprobe_n)) / v(vinp,vinn)",
                  f"wrdata ota_{name}.txt gain admittance", ""]

    steps += ["* CLOSED LOOP AT AVDD/2", f"alter vsource_p dc={vdd / 2}", f"alter vsource_n dc={vdd / 2}", "op"]
    steps += record_lines("closed_loop")
    steps += ["ac dec 100 1k 1meg", "let response = v(outp,outn) / v(source_p,source_n)",
              "wrdata closed_loop.txt response"]
    return "\n".join(steps)


def offset_steps(dvdd):
    steps = []
    for code in TRIM_CODES:
        steps.append(f"* CODE {code}")
        steps += [f"alter vcode{bit} dc={dvdd if code >> bit & 1 else 0}" for bit in range(7)]
        steps.append("op")
        steps += record_lines(f"code_{code}")
        steps += ["let offset = v(outp) - v(outn)", f'echo "model_value op_offset_{code} $&offset"',
                  "tran 1u 300u", "let last = length(v(outp)) - 1",
                  "let offset = v(outp)[last] - v(outn)[last]", f'echo "model_value offset_{code} $&offset"', ""]
    return "\n".join(steps)


def miller_size(netlist_text):
    """w and l of the Miller capacitor between nzp and outp, as the netlist writes them."""
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) < 4 or "sky130_fd_pr__cap_mim_m3_1" not in fields:
            continue
        nets = {fields[1].lower(), fields[2].lower()}
        if nets in ({"xstage2_nzp", "outp"}, {"nzp", "outp"}):
            size = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in size or "l" not in size:
                break
            return " ".join(f"{key}={size[key]}" for key in ("w", "l", "mult", "m") if key in size)
    raise ValueError("no Miller capacitor between nzp and outp in the netlist")


# LOGS AND DATA

def values_of(log):
    values = {}
    for match in re.finditer(r"^model_value (\S+) (\S+)\s*$", log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def operating_points(log):
    """Nets of every recorded operating point by name; a garbled record raises ValueError."""
    points = {}
    for line in log.splitlines():
        if line.startswith("model_op"):
            fields = line.split()
            if len(fields) != 8:
                raise ValueError(f"garbled operating point record: {line!r}")
            points[fields[1]] = tuple(float(field) for field in fields[2:])
    return points


def check_windows(points, expected):
    for name in expected:
        if name not in points:
            raise ValueError(f"no operating point recorded for {name}")
        problem = window_problem(*points[name])
        if problem:
            raise ValueError(f"operating point {name} outside its window: {problem}")


def need(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")


def load_columns(path):
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path.name} is empty")
    return np.loadtxt(path, ndmin=2)


def complex_columns(path, count):
    """Frequency and count complex vectors from an ngspice wrdata file."""
    data = load_columns(path)
    if data.shape[1] != 3 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: expected {3 * count} finite columns, found shape {data.shape}")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def real_columns(path, count):
    data = load_columns(path)
    if data.shape[1] != 2 * count or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: expected {2 * count} finite columns, found shape {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# MEASUREMENTS

def fit_two_pole(frequency, gain):
    """A0, FP1 and FP2 of the two-pole response nearest the complex gain, in log magnitude and
    phase (radians), by Levenberg-Marquardt."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    target = np.log(np.abs(gain)) + 1j * np.unwrap(np.angle(gain))

    def residual(parameters):
        a0, fp1, fp2 = np.exp(parameters)
        error = np.log(a0) - np.log(1 + 1j * frequency / fp1) - np.log(1 + 1j * frequency / fp2) - target
        return np.concatenate([error.real, error.imag])

    def jacobian(parameters):
        s1 = 1j * frequency / np.exp(parameters[1])
        s2 = 1j * frequency / np.exp(parameters[2])
        columns = np.stack([np.ones_like(s1), s1 / (1 + s1), s2 / (1 + s2)], axis=1)
        return np.concatenate([columns.real, columns.imag])

    # start: the DC gain, its -3 dB point and the last frequency
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    fp1 = frequency[below[0]] if below.size else frequency[-1]
    parameters = np.log([magnitude[0], fp1, max(frequency[-1], 10 * fp1)])

    damping = 1e-3
    error = residual(parameters)
    cost = error @ error
    for _ in range(200):
        slope = jacobian(parameters)
        normal = slope.T @ slope
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -slope.T @ error)
        trial_error = residual(parameters + step)
        trial_cost = trial_error @ trial_error
        if trial_cost <= cost:
            parameters, error, cost = parameters + step, trial_error, trial_cost
            damping = max(damping / 10, 1e-12)
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break

    a0, fp1, fp2 = np.exp(parameters)
    if fp1 > fp2:
        fp1, fp2 = fp2, fp1
    return float(a0), float(fp1), float(fp2)


def ota_fit(frequency, gain):
    """The two-pole fit from the first point up to the unity-gain frequency."""
    unity = np.nonzero(np.abs(gain) < 1)[0]
    if not unity.size or unity[0] < 10:
        raise ValueError("the OTA gain does not cross unity inside the sweep")
    last = unity[0]
    return fit_two_pole(frequency[:last + 1], gain[:last + 1]), float(frequency[last])


def crossing_frequency(frequency, magnitude, target):
    """First frequency at which the magnitude falls below target, interpolated in log frequency."""
    below = np.nonzero(np.asarray(magnitude) < target)[0]
    if not below.size or below[0] == 0:
        raise ValueError(f"the response does not fall through {target:.4g} inside the sweep")
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    return math.exp(f0 + (f1 - f0) * (m0 - target) / (m0 - m1))


def find_f3db(gain_at, reference=REFERENCE_FREQUENCY, factor=BRACKET_FACTOR, ratio=BISECTION_RATIO):
    """Frequency at which gain_at falls to 1/sqrt(2) of its value at the reference frequency.

    The frequency is raised by factor until the gain is below the target, the bracket is halved in
    log frequency until its ends are within ratio, and the crossing is interpolated between them.
    """
    target = gain_at(reference) / math.sqrt(2)
    low, low_gain = reference, None
    high = reference * factor
    for _ in range(40):
        high_gain = gain_at(high)
        if high_gain < target:
            break
        low, low_gain = high, high_gain
        high *= factor
    else:
        raise ValueError("the gain does not fall to -3 dB")
    if low_gain is None:
        low_gain = gain_at(low)

    while high / low > ratio:
        middle = math.sqrt(low * high)
        middle_gain = gain_at(middle)
        if middle_gain < target:
            high, high_gain = middle, middle_gain
        else:
            low, low_gain = middle, middle_gain
    fraction = (low_gain - target) / (low_gain - high_gain)
    return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))


def half_gain_swing(differential_input, differential_output):
    """Output excursion of each side at which the small-signal gain has fallen to half its peak,
    the smaller of the two ends."""
    vid = np.asarray(differential_input, float)
    vod = np.asarray(differential_output, float)
    slope = np.gradient(vod, vid)
    peak = int(np.argmax(np.abs(slope)))
    half = abs(slope[peak]) / 2
    excursions = []
    for direction in (1, -1):
        index = peak
        while 0 <= index + direction < len(vid) and abs(slope[index + direction]) >= half:
            index += direction
        after = index + direction
        if not 0 <= after < len(vid):
            raise ValueError("the gain does not fall to half inside the sweep")
        s0, s1 = abs(slope[index]), abs(slope[after])
        fraction = (s0 - half) / (s0 - s1)
        crossing = vod[index] + fraction * (vod[after] - vod[index])
        excursions.append(abs(crossing) / 2)
    return min(excursions), peak, abs(slope[peak])


def quadratic(x, y, centre):
    """c0, c1, c2 of c0 + c1 (x - centre) + c2 (x - centre)^2 through the points."""
    c2, c1, c0 = np.polyfit(np.asarray(x) - centre, np.asarray(y), 2)
    return float(c0), float(c1), float(c2)


# SIMULATIONS

def run_ngspice(run_dir, name, deck, outputs=()):
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck_path.name], cwd=run_dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1500)
    (run_dir / f"{name}.log").write_text(result.stdout)
    problem = log_problem(result.stdout)
    if result.returncode != 0 or problem:
        raise RuntimeError(f"{name}: ngspice failed (exit {result.returncode}): {problem}, see {run_dir / name}.log")
    for output in outputs:
        if not (run_dir / output).is_file():
            raise RuntimeError(f"{name}: ngspice wrote no {output}")
    return result.stdout


def ota_parameters(setup, run_dir):
    netlist_text = Path(setup["netlist"]).read_text()
    names = [common_mode_name(pin_common_mode) for pin_common_mode in PIN_COMMON_MODES]
    deck = CLOSED_LOOP_DECK.format(title="model parameters of the OTA in closed loop", circuit=circuit(setup, VICM0),
                                   steps=ota_steps(setup["vdd"], stage2_devices(netlist_text)))
    log = run_ngspice(run_dir, "model_ota", deck, [f"ota_{name}.txt" for name in names] + ["closed_loop.txt"])
    check_windows(operating_points(log), names + ["closed_loop"])
    values = values_of(log)
    need(values, [f"{kind}_{name}" for kind in ("vicm", "vocm") for name in names] + ["stage2_current"])

    fits = {}
    for name in names:
        frequency, (gain, admittance) = complex_columns(run_dir / f"ota_{name}.txt", 2)
        fits[name] = ota_fit(frequency, gain)
        if name == common_mode_name(VICM0):
            spot = int(np.argmin(np.abs(np.log(frequency / SPOT_FREQUENCY))))
            cin = admittance[spot].imag / (2 * math.pi * frequency[spot])
    (a0_mid, fp1, fp2), unity = fits[common_mode_name(VICM0)]

    vicm = [values[f"vicm_{name}"] for name in names]
    gain_c0, gain_c1, gain_c2 = quadratic(vicm, [fits[name][0][0] for name in names], VICM0)
    vocm = quadratic(vicm, [values[f"vocm_{name}"] for name in names], VICM0)

    frequency, (response,) = complex_columns(run_dir / "closed_loop.txt", 1)
    if abs(frequency[0] - REFERENCE_FREQUENCY) > 1e-6 * REFERENCE_FREQUENCY:
        raise ValueError("closed_loop.txt does not start at the reference frequency")
    magnitude = np.abs(response)
    f3db_transistor = crossing_frequency(frequency, magnitude, magnitude[0] / math.sqrt(2))

    # A0 is the quadratic's value at VICM0, so the model meets the DC gain at all three points.
    parameters = {
        "A0": gain_c0, "FP1": fp1, "FP2": fp2, "CIN": cin,
        "VICM0": VICM0, "GAIN_CM1": gain_c1 / gain_c0, "GAIN_CM2": gain_c2 / gain_c0,
        "VOCM0": vocm[0], "VOCM1": vocm[1], "VOCM2": vocm[2],
    }
    details = {
        "ota_unity_gain_hz": unity, "a0_fit_at_pin_0p4": a0_mid,
        "dc_gain": {name: fits[name][0][0] for name in names}, "ota_common_mode": dict(zip(names, vicm)),
        "stage2_current_a": values["stage2_current"], "closed_loop_gain_1khz": float(magnitude[0]),
    }
    return parameters, details, f3db_transistor


def feedback_parameters(setup, run_dir):
    half = setup["vdd"] / 2
    deck = FEEDBACK_DECK.format(
        header=setup["header"], netlist=setup["netlist"], dvdd=setup["dvdd"], half=half,
        pin_p=half + FEEDBACK_STEP, pin_n=half - FEEDBACK_STEP, out_p=half + 4 * FEEDBACK_STEP,
        out_n=half - 4 * FEEDBACK_STEP, frequency=SPOT_FREQUENCY,
        miller_size=miller_size(Path(setup["netlist"]).read_text()))
    values = values_of(run_ngspice(run_dir, "model_feedback", deck))
    need(values, ["rin_p", "rin_n", "rf_p", "rf_n", "switch_drop", "cf_p", "cf_n", "miller"])
    # the summing nodes must sit at the held nodes, or the drive is not the closed-loop one
    if values["switch_drop"] > 1e-3:
        raise ValueError(f"feedback switches drop {values['switch_drop']:.4g} V")
    parameters = {
        "RIN": (values["rin_p"] + values["rin_n"]) / 2,
        "RF": (values["rf_p"] + values["rf_n"]) / 2,
        "CF": (values["cf_p"] + values["cf_n"]) / 2,
    }
    for name, value in parameters.items():
        if not value > 0:
            raise ValueError(f"{name} measured {value:.4g}")
    return parameters, values["miller"]


def swing_parameter(setup, run_dir, centre):
    """VSWING from a DC sweep about centre, the differential input that nulls the offset.

    Every point of this sweep needs gmin stepping, at about a second each, so the sweep covers
    only the active region. A sweep whose ends do not reach half gain is taken again once,
    centred on its peak.
    """
    for attempt in range(2):
        name = f"swing_{attempt + 1}"
        deck = SWING_DECK.format(circuit=circuit(setup, setup["vdd"] / 2, feedback=False, ota_drive=SWING_DRIVE),
                                 start=centre - SWING_HALF_WIDTH, stop=centre + SWING_HALF_WIDTH,
                                 step=SWING_STEP, data=f"{name}.txt")
        run_ngspice(run_dir, f"model_{name}", deck, [f"{name}.txt"])
        vid, (vod, *nets) = real_columns(run_dir / f"{name}.txt", 7)
        try:
            swing, peak, peak_gain = half_gain_swing(vid, vod)
            break
        except ValueError:
            if attempt:
                raise
            centre = float(vid[int(np.argmax(np.abs(np.gradient(vod, vid))))])

    # window at the point of peak gain, the open loop's own operating point
    problem = window_problem(*(net[peak] for net in nets))
    if problem:
        raise ValueError(f"open-loop operating point outside its window: {problem}")
    return swing, float(peak_gain)


def offset_parameters(setup, run_dir, a0, rin, rf):
    deck = CLOSED_LOOP_DECK.format(title="closed-loop offset against trim code",
                                   circuit=circuit(setup, OFFSET_COMMON_MODE), steps=offset_steps(setup["dvdd"]))
    log = run_ngspice(run_dir, "model_offset", deck)
    check_windows(operating_points(log), [f"code_{code}" for code in TRIM_CODES])
    values = values_of(log)
    need(values, [f"{kind}_{code}" for kind in ("op_offset", "offset") for code in TRIM_CODES])
    for code in TRIM_CODES:
        if abs(values[f"offset_{code}"] - values[f"op_offset_{code}"]) > OFFSET_DRIFT:
            raise ValueError(f"code {code}: the operating point moved over the transient, so it was not the real one")

    # input referred through the model's own DC loop, vo (RIN / (RIN + RF) + 1 / A0)
    referred = {code: values[f"offset_{code}"] * (rin / (rin + rf) + 1 / a0) for code in TRIM_CODES}
    parameters = {"VOS": referred[64], "LSB": referred[64] - referred[65], "SPAN": referred[0] - referred[127]}
    # the model's DAC lowers the output as the code rises
    if not (parameters["LSB"] > 0 and parameters["SPAN"] > 0):
        raise ValueError(f"the trim DAC does not lower the output as the code rises: LSB {parameters['LSB']:.4g} V, "
                         f"SPAN {parameters['SPAN']:.4g} V")
    return parameters


# MODEL

def parameter_include(parameters):
    return ",\n".join(f"    .{name}({value:.12e})" for name, value in parameters.items()) + "\n"


def compile_model(parameters, build_dir):
    build_dir.mkdir(parents=True, exist_ok=True)
    (build_dir / "model_parameters.svh").write_text(parameter_include(parameters))
    image = build_dir / "lg_amp_model_tb.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(build_dir), "-s", "lg_amp_model_tb",
                             "-o", str(image), str(TESTBENCH), str(MODEL)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed (exit {result.returncode}):\n{result.stdout}")
    return image


def model_tb_line(output):
    match = re.search(r"^model_tb frequency (\S+) amplitude_out (\S+) gain (\S+) phase_deg (\S+)\s*$", output, re.M)
    if not match:
        raise ValueError("the model testbench printed no result")
    values = [float(field) for field in match.groups()]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"the model testbench printed a non-finite result: {match.group(0)}")
    return dict(zip(("frequency", "amplitude_out", "gain", "phase_deg"), values))


def run_model(image, frequency, amplitude, common_mode, periods=4, settle=None, extra=()):
    if settle is None:
        settle = max(300e-6, 2 / frequency)
    arguments = ["vvp", "-n", str(image), f"+frequency={frequency!r}", f"+amplitude={amplitude!r}",
                 f"+common_mode={common_mode!r}", f"+settle={settle!r}", f"+periods={periods}", *extra]
    result = subprocess.run(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1200)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL|error)", result.stdout, re.M):
        raise RuntimeError(f"vvp failed (exit {result.returncode}):\n{result.stdout[-2000:]}")
    return model_tb_line(result.stdout)


def model_parameter_list(setup, ota, feedback, swing, slew, offsets):
    parameters = {"AVDD": setup["vdd"]}
    parameters.update({key: ota[key] for key in ("A0", "FP1", "FP2")})
    parameters.update({"SLEW": slew, "VSWING": swing, "CIN": ota["CIN"]})
    parameters.update({key: ota[key] for key in ("VICM0", "GAIN_CM1", "GAIN_CM2", "VOCM0", "VOCM1", "VOCM2")})
    parameters.update(feedback)
    parameters.update(offsets)
    return parameters


def main():
    try:
        setup = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dvdd": float(os.environ["SIGNOFF_DVDD"]),
        }
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad signoff variable: {error}", file=sys.stderr)
        return 2

    try:
        ota, details, f3db_transistor = ota_parameters(setup, run_dir)
        feedback, miller = feedback_parameters(setup, run_dir)
        offsets = offset_parameters(setup, run_dir, ota["A0"], feedback["RIN"], feedback["RF"])
        swing, open_loop_gain = swing_parameter(setup, run_dir, -offsets["VOS"])
        slew = details["stage2_current_a"] / (CLOAD + miller)
        parameters = model_parameter_list(setup, ota, feedback, swing, slew, offsets)
        details.update({"miller_f": miller, "open_loop_peak_gain": open_loop_gain})

        image = compile_model(parameters, run_dir / "model")
        common_mode = setup["vdd"] / 2
        f3db_model = find_f3db(lambda frequency: run_model(image, frequency, MODEL_INPUT_AMPLITUDE, common_mode)["gain"])
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    error_pct = abs(f3db_model - f3db_transistor) / f3db_transistor * 100
    record = {"corner": corner, "parameters": parameters, "details": details,
              "f3db_model_hz": f3db_model, "f3db_transistor_hz": f3db_transistor, "f3db_err_pct": error_pct}
    (run_dir / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")

    for name, value in parameters.items():
        print(f"parameter {name}: {value:.6g}")
    print(f"f3db_khz = {f3db_model / 1e3:.4f}")
    print(f"f3db_transistor_khz = {f3db_transistor / 1e3:.4f}")
    print(f"f3db_err_pct = {error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Trim command bench: the successive-approximation search as DC steps, then the trimmed offsets."""

import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = (0.72, 0.80, 0.88)
TEMPERATURES = (0, 27, 70)
EXTRA_COMMON_MODES = (0.2, 0.6)  # at 0 and 70 C only
RAIL_MARGIN = 0.1
O1_HEADROOM = (0.05, 0.6)
COMMON_MODE_ERROR = 0.2

DECK = """trim search as DC steps
.include {header}
.include {netlist}
.include {root}/analog/lg_core.spice
.include {root}/analog/lg_ota.spice

* SUPPLIES AND PINS
* The sources hold their set values for op; a transient ramps them from zero, as at power-up.
Vramp ramp 0 dc 1 pwl(0 0 10u 1)
Vavdd avdd_set 0 {vdd}
Bavdd avdd 0 v=v(avdd_set)*v(ramp)
Vdvdd dvdd_set 0 {dvdd}
Bdvdd dvdd 0 v=v(dvdd_set)*v(ramp)
Iref avdd iref dc 100n pwl(0 0 10u 100n)
Vincm incm_set 0 {half}
Bincm incm 0 v=v(incm_set)*v(ramp)
Rinp incm inp 1k
Rinn incm inn 1k
Vfb fb 0 0
Vtie tie 0 {dvdd}
Veq eq 0 0
{code_sources}

* AMPLIFIER
Xota avdd 0 dvdd iref vinp vinn eq c0 c1 c2 c3 c4 c5 c6 tie vcm outp outn lg_ota
Xfeedback inp inn outp outn vinp vinn vcm fb tie 0 lg_feedback
Cloadp outp 0 10p
Cloadn outn 0 10p
.nodeset v(vcm)={half} v(outp)={half} v(outn)={half} v(vinp)={half} v(vinn)={half} v(xota.o1p)={o1} v(xota.o1n)={o1}
.nodeset v(xota.vs)={vs} v(xota.xcore.{inner}vg)={vg} v(xota.vbp)={vbp} v(xota.vbn)=0.4 v(xota.vcmfb)={cmfb}

.control
set num_threads=1

* SEARCH AT 27 C
* the half-LSB unit is on through tie_en, inputs tied to vcm, feedback switched out
foreach bit 6 5 4 3 2 1 0
  alter vc$bit dc={dvdd}
{solve_search}
  let sign = vdiff
  if sign < 0
    alter vc$bit dc=0
  end
end
let code = 0
foreach bit 6 5 4 3 2 1 0
  let level = @vc$bit[dc]
  if level > 0
    let code = code + 2^$bit
  end
end
echo "trim_result trim_code $&code"
set trimcode = "$&code"

* CLOSED LOOP
alter vtie dc=0
alter vfb dc={dvdd}
{solve_final}
let trimmed = vdiff / 4
echo "trim_result offset_final_v $&trimmed"
{closed_loop_steps}
quit 0
.endc
.end
"""


def code_sources(code=0):
    lines = []
    for bit in range(7):
        level = "{dvdd}" if code >> bit & 1 else "0"
        lines.append(f"Vc{bit} c{bit} 0 {level}")
    return "\n".join(lines)


def apply_code_lines(expression, dvdd):
    """Control lines that put the code given by a vector expression on the DAC pins."""
    lines = [f"let wanted = {expression}", "if wanted < 0\n  let wanted = 0\nend", "if wanted > 127\n  let wanted = 127\nend"]
    for bit in range(7):
        lines.append(f"let level = ({dvdd}) * (floor(wanted / 2^{bit}) - 2 * floor(wanted / 2^{bit + 1}))")
        lines.append(f"alter vc{bit} dc=$&level")
    return lines


def record_lines(point, at=""):
    """Control lines that echo the nets the window check needs, under the name of the point."""
    nets = ("v(outp)", "v(outn)", "v(xota.o1p)", "v(xota.o1n)", "v(vcm)", "v(avdd)")
    lines = [f"let window{index} = {net}{at}" for index, net in enumerate(nets)]
    lines.append(f'echo "trim_op {point} ' + " ".join(f"$&window{index}" for index in range(len(nets))) + '"')
    return lines


def solve_lines(point, open_loop=False):
    """An op, its record and vdiff, the differential output. Gmin stepping can end on a false
    solution of the kit's res_xhigh_po (a resistor chain at hundreds of volts, o1 above AVDD), so a
    point outside its window is taken again as the end of a 2 ms transient from zero supplies, the
    state that the circuit reaches at power-up. The retry is logged, and the window check reads the
    last record."""
    low, high = O1_HEADROOM
    outside = [f"(headroom lt {low})", f"(headroom gt {high})"]
    if not open_loop:
        outside += [f"(v(outp) lt {RAIL_MARGIN})", f"(v(outn) lt {RAIL_MARGIN})",
                    f"(v(outp) gt v(avdd) - {RAIL_MARGIN})", f"(v(outn) gt v(avdd) - {RAIL_MARGIN})",
                    f"(abs((v(outp) + v(outn)) / 2 - v(vcm)) gt {COMMON_MODE_ERROR})"]
    return (["op", *record_lines(point), "let vdiff = v(outp) - v(outn)",
             "let headroom = v(avdd) - (v(xota.o1p) + v(xota.o1n)) / 2",
             "let retry = " + " | ".join(outside), "if retry > 0",
             f'  echo "trim_retry {point} from a power-up transient"', "  tran 2u 2m 0 2u",
             "  let last = length(v(outp)) - 1", *("  " + line for line in record_lines(point, "[last]")),
             "  let vdiff = v(outp)[last] - v(outn)[last]", "end"])


def point_name(temp, vdd, common_mode=None):
    """Name of an offset point; its result is this name with _v."""
    name = f"offset_{temp}c_{int(round(vdd * 100))}"
    return f"{name}_cm{int(round(common_mode * 100))}" if common_mode is not None else name


def offset_points():
    """(temperature, supply, input common mode or None for AVDD/2) of every trimmed offset."""
    points = []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            points.append((temp, vdd, None))
            if temp != 27:
                points += [(temp, vdd, common_mode) for common_mode in EXTRA_COMMON_MODES]
    return points


def closed_loop_steps(dvdd):
    # Vectors made by let belong to the plot of the last analysis, so values that must outlive
    # an op are kept in shell variables with set.
    steps = []

    steps += apply_code_lines("64", dvdd)
    steps += solve_lines("code_64")
    steps += ["let before = vdiff / 4", 'echo "trim_result offset_before_v $&before"']

    # mean step over the whole span, so one uneven carry does not distort the residual
    for code, tag in ((0, "below"), (127, "above")):
        steps += apply_code_lines(str(code), dvdd)
        steps += [f'echo "trim_result code_{tag} $&wanted"'] + solve_lines(f"code_{code}")
        steps += ["let point = vdiff / 4", f'echo "trim_result offset_{tag}_v $&point"']

    # local step, the quantum that the search rounds to
    for expression, tag in (("$trimcode - 1", "down"), ("$trimcode + 1", "up")):
        steps += apply_code_lines(expression, dvdd)
        steps += [f'echo "trim_result code_{tag} $&wanted"'] + solve_lines(f"code_{tag}")
        steps += ["let point = vdiff / 4", f'echo "trim_result offset_{tag}_v $&point"']

    steps += apply_code_lines("$trimcode", dvdd)
    for temp, vdd, common_mode in offset_points():
        name = point_name(temp, vdd, common_mode)
        steps += [f"option temp={temp}", f"alter vavdd dc={vdd}", f"alter vincm dc={common_mode or vdd / 2}"]
        steps += solve_lines(name)
        steps += ["let point = vdiff / 4", f'echo "trim_result {name}_v $&point"']
    return "\n".join(steps)


def window_problem(outp, outn, o1p, o1n, vcm, avdd, open_loop=False):
    """Why an operating point is not normal operation, or None.

    Open-loop search steps may rail their outputs, so only o1 is checked there.
    """
    headroom = avdd - (o1p + o1n) / 2
    if not O1_HEADROOM[0] <= headroom <= O1_HEADROOM[1]:
        return f"o1 {headroom:.3f} V below AVDD"
    if open_loop:
        return None
    if min(outp, outn) < RAIL_MARGIN or max(outp, outn) > avdd - RAIL_MARGIN:
        return f"outputs at {outp:.3f} and {outn:.3f} V, within {RAIL_MARGIN} V of a rail"
    common_mode_error = (outp + outn) / 2 - vcm
    if abs(common_mode_error) > COMMON_MODE_ERROR:
        return f"output common mode {common_mode_error:+.3f} V from vcm"
    return None


def operating_points(log):
    """Nets of every recorded operating point, by point name; a garbled record raises ValueError."""
    points = {}
    for line in log.splitlines():
        if line.startswith("trim_op"):
            fields = line.split()
            if len(fields) != 8:
                raise ValueError(f"garbled operating point record: {line!r}")
            points[fields[1]] = tuple(float(field) for field in fields[2:])
    return points


def check_window(points):
    """The first point outside its window as a message, or None; every expected point must be there."""
    expected = [f"search_bit{bit}" for bit in range(6, -1, -1)]
    expected += ["final", "code_64", "code_0", "code_127", "code_down", "code_up"]
    expected += [point_name(*point) for point in offset_points()]
    for name in expected:
        if name not in points:
            return f"no operating point recorded for {name}"
        problem = window_problem(*points[name], open_loop=name.startswith("search"))
        if problem:
            return f"{name}: {problem}"
    return None


def log_problem(log):
    """The first error in an ngspice log that the analysis did not recover from, or None.

    During gmin stepping the kit's res_xhigh_po body expression can overflow on an intermediate
    iterate ("out of range for ^" in a brbody line). Such an error is accepted only when the same
    stepping then reports completion before the next analysis starts; any other error fails.
    """
    lines = log.splitlines()
    waiting = None
    for index, line in enumerate(lines):
        if line.startswith("Error"):
            next_line = lines[index + 1] if index + 1 < len(lines) else ""
            if "out of range for ^" in line and ".brbody" in next_line and waiting is None:
                waiting = line
                continue
            return line
        if waiting and "stepping completed" in line:
            waiting = None
        elif waiting and (line.startswith("Doing analysis") or "failed" in line.lower() and "gmin" not in line.lower()):
            return waiting
    return waiting


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: missing or bad signoff variable: {error}", file=sys.stderr)
        return 2

    root = Path(__file__).resolve().parent.parent
    # An extracted core is flat, with xinput/vg named xinput_vg.
    inner = "xinput_" if re.search(r"\bxinput_vg\b", Path(netlist).read_text()) else "xinput."
    deck = DECK.format(
        header=header, netlist=netlist, root=root, inner=inner, vdd=vdd, dvdd=dvdd, half=vdd / 2, o1=vdd - 0.32,
        vs=vdd - 0.5, vg=vdd - 0.24, vbp=vdd - 0.36, cmfb=vdd - 0.25,
        code_sources=code_sources(), closed_loop_steps=closed_loop_steps(dvdd),
        solve_search="\n".join("  " + line for line in solve_lines("search_bit$bit", open_loop=True)),
        solve_final="\n".join(solve_lines("final")),
    )
    deck_path = run_dir / "trim.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", str(deck_path)], cwd=run_dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1500)
    (run_dir / "trim.log").write_text(result.stdout)
    problem = log_problem(result.stdout)
    if result.returncode != 0 or problem:
        print(f"trim: ngspice failed (exit {result.returncode}): {problem}, see {run_dir / 'trim.log'}", file=sys.stderr)
        return 1

    try:
        problem = check_window(operating_points(result.stdout))
    except ValueError as error:
        problem = str(error)
    if problem:
        print(f"trim: operating point outside its window at {problem}, see {run_dir / 'trim.log'}", file=sys.stderr)
        return 1

    values = {}
    for match in re.finditer(r"^trim_result (\S+) (\S+)\s*$", result.stdout, re.M):
        values[match.group(1)] = float(match.group(2))
    return report(values)


def report(values):
    points = [f"{point_name(*point)}_v" for point in offset_points()]
    needed = ["trim_code", "offset_final_v", "offset_before_v", "code_below", "offset_below_v", "code_above",
              "offset_above_v", "code_down", "offset_down_v", "code_up", "offset_up_v"] + points
    missing = [name for name in needed if name not in values]
    if missing:
        print(f"trim: no result for {', '.join(missing)}", file=sys.stderr)
        return 1

    code_span = values["code_above"] - values["code_below"]
    lsb = abs(values["offset_below_v"] - values["offset_above_v"]) / code_span if code_span else 0.0
    local_span = values["code_up"] - values["code_down"]
    local_lsb = abs(values["offset_down_v"] - values["offset_up_v"]) / local_span if local_span else 0.0
    if lsb <= 0 or local_lsb <= 0:
        print("trim: the DAC step measured zero", file=sys.stderr)
        return 1

    def worst_mv(temp):
        return max(abs(values[f"{point_name(*point)}_v"]) for point in offset_points() if point[0] == temp) * 1e3

    print(f"trim_code = {int(values['trim_code'])}")
    print(f"offset_before_mv = {values['offset_before_v'] * 1e3:.4f}")
    print(f"offset_27c_mv = {worst_mv(27):.4f}")
    print(f"offset_0c_mv = {worst_mv(0):.4f}")
    print(f"offset_70c_mv = {worst_mv(70):.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"residual_lsb = {values['offset_final_v'] / lsb:.4f}")
    print(f"local_lsb_mv = {local_lsb * 1e3:.4f}")
    print(f"residual_local_lsb = {values['offset_final_v'] / local_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

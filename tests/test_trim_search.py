import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "trim_search.py"
spec = importlib.util.spec_from_file_location("trim_search", SCRIPT)
trim_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_search)


def results(points):
    """Bench results; points(temp, supply index, input common mode or None) gives each offset."""
    values = {
        "trim_code": 61,
        "offset_final_v": 0.3e-3,
        "offset_before_v": -6.0e-3,
        "code_below": 0,
        "offset_below_v": 50.8e-3,
        "code_above": 127,
        "offset_above_v": -50.8e-3,
        "code_down": 60,
        "offset_down_v": 1.3e-3,
        "code_up": 62,
        "offset_up_v": -0.9e-3,
    }
    for temp, vdd, common_mode in trim_search.offset_points():
        index = trim_search.SUPPLIES.index(vdd)
        values[f"{trim_search.point_name(temp, vdd, common_mode)}_v"] = points(temp, index, common_mode)
    return values


def figures(capsys, values):
    assert trim_search.report(values) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_known_answer(capsys):
    printed = figures(capsys, results(lambda temp, index, common_mode: 0.1e-3 * (index + 1) + temp * 1e-5))
    assert printed["offset_27c_mv"] == pytest.approx(0.3 + 0.27)
    assert printed["offset_0c_mv"] == pytest.approx(0.3)
    assert printed["offset_70c_mv"] == pytest.approx(0.3 + 0.7)
    assert printed["lsb_mv"] == pytest.approx(0.8)
    assert printed["residual_lsb"] == pytest.approx(0.375)
    assert printed["local_lsb_mv"] == pytest.approx(1.1)
    assert printed["residual_local_lsb"] == pytest.approx(0.3 / 1.1, abs=1e-4)
    assert printed["offset_before_mv"] == pytest.approx(-6.0)


@pytest.mark.parametrize("worst_index", [0, 2])
def test_worst_supply_either_end(capsys, worst_index):
    # a negative offset is the worst at one end of the supply range, in both orders
    def points(temp, index, common_mode):
        return -2.0e-3 if index == worst_index and common_mode is None else 0.5e-3

    printed = figures(capsys, results(points))
    assert printed["offset_27c_mv"] == pytest.approx(2.0)


def test_residual_keeps_its_sign(capsys):
    values = results(lambda temp, index, common_mode: 0.0)
    values["offset_final_v"] = -0.2e-3
    printed = figures(capsys, values)
    assert printed["residual_lsb"] == pytest.approx(-0.25)
    assert printed["residual_local_lsb"] == pytest.approx(-0.2 / 1.1, abs=1e-4)


def test_missing_result_fails(capsys):
    values = results(lambda temp, index, common_mode: 0.0)
    del values["offset_70c_88_v"]
    assert trim_search.report(values) == 1
    assert "offset_27c_mv" not in capsys.readouterr().out


def test_local_step_at_the_end_of_the_range(capsys):
    # at code 127 the step above is clamped, so the local step comes from one code alone
    values = results(lambda temp, index, common_mode: 0.0)
    values.update(code_down=126, offset_down_v=0.7e-3, code_up=127, offset_up_v=-0.2e-3)
    assert figures(capsys, values)["local_lsb_mv"] == pytest.approx(0.9)


def test_flat_local_step_fails(capsys):
    values = results(lambda temp, index, common_mode: 0.0)
    values["offset_up_v"] = values["offset_down_v"]
    assert trim_search.report(values) == 1


def test_flat_dac_fails(capsys):
    values = results(lambda temp, index, common_mode: 0.0)
    values["offset_above_v"] = values["offset_below_v"]
    assert trim_search.report(values) == 1


# COMMON-MODE POINTS
@pytest.mark.parametrize("temp", [0, 70])
@pytest.mark.parametrize("common_mode", trim_search.EXTRA_COMMON_MODES)
def test_common_mode_point_sets_the_worst(capsys, temp, common_mode):
    # the common-mode point is the worst, of either sign, while the others read less
    def points(point_temp, index, point_common_mode):
        if point_temp == temp and index == 1 and point_common_mode == common_mode:
            return -3.0e-3 if common_mode < 0.4 else 3.0e-3
        return 0.4e-3

    printed = figures(capsys, results(points))
    assert printed[f"offset_{temp}c_mv"] == pytest.approx(3.0)
    assert printed[f"offset_{70 - temp}c_mv"] == pytest.approx(0.4)
    assert printed["offset_27c_mv"] == pytest.approx(0.4)


def test_common_mode_points_are_not_taken_at_27c():
    assert all(common_mode is None for temp, vdd, common_mode in trim_search.offset_points() if temp == 27)
    assert len(trim_search.offset_points()) == 3 + 2 * 3 * 3


def test_missing_common_mode_point_fails(capsys):
    values = results(lambda temp, index, common_mode: 0.0)
    del values["offset_0c_72_cm60_v"]
    assert trim_search.report(values) == 1
    assert "offset_0c_72_cm60_v" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_search.main() == 2


RECOVERED = """Note: Starting true gmin stepping

Error: 1.14462e+205, 2 out of range for ^
    in line b.xfeedback.xrfp7.x0.brbody

Note: True gmin stepping completed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def test_recovered_overflow_is_accepted():
    assert trim_search.log_problem(RECOVERED) is None


def test_unrecovered_overflow_fails():
    log = RECOVERED.replace("Note: True gmin stepping completed\n", "")
    assert "out of range" in trim_search.log_problem(log)


def test_other_error_fails():
    assert trim_search.log_problem("Doing analysis\nError: no such vector code\n") == "Error: no such vector code"


# OPERATING-POINT WINDOW
NORMAL = (0.41, 0.39, 0.47, 0.47, 0.40, 0.80)  # outp, outn, o1p, o1n, vcm, avdd


def record(name, nets):
    return f"trim_op {name} " + " ".join(f"{value:g}" for value in nets)


def all_points(nets=NORMAL, **changed):
    names = [f"search_bit{bit}" for bit in range(7)] + ["final", "code_64", "code_0", "code_127", "code_down", "code_up"]
    names += [trim_search.point_name(*point) for point in trim_search.offset_points()]
    return {name: changed.get(name, nets) for name in names}


def test_normal_points_pass():
    assert trim_search.window_problem(*NORMAL) is None
    assert trim_search.check_window(all_points()) is None


@pytest.mark.parametrize("nets, words", [
    ((0.09, 0.40, 0.47, 0.47, 0.40, 0.80), "rail"),   # outp near ground
    ((0.40, 0.09, 0.47, 0.47, 0.40, 0.80), "rail"),   # outn near ground
    ((0.71, 0.40, 0.47, 0.47, 0.55, 0.80), "rail"),   # outp near AVDD
    ((0.40, 0.71, 0.47, 0.47, 0.55, 0.80), "rail"),   # outn near AVDD
    ((0.40, 0.40, 0.76, 0.76, 0.40, 0.80), "o1"),     # o1 pinned near AVDD
    ((0.40, 0.40, 0.19, 0.19, 0.40, 0.80), "o1"),     # o1 collapsed
    ((0.17, 0.17, 0.47, 0.47, 0.40, 0.80), "common mode"),
    ((0.63, 0.63, 0.47, 0.47, 0.40, 0.80), "common mode"),
])
def test_point_outside_window_fails(nets, words):
    assert words in trim_search.window_problem(*nets)
    name = trim_search.point_name(0, 0.72, 0.6)
    problem = trim_search.check_window(all_points(**{name: nets}))
    assert problem.startswith(name) and words in problem


def test_edges_of_the_window():
    # just inside each bound passes, just outside fails
    assert trim_search.window_problem(0.101, 0.699, 0.47, 0.47, 0.40, 0.80) is None
    assert trim_search.window_problem(0.40, 0.40, 0.749, 0.749, 0.40, 0.80) is None
    assert trim_search.window_problem(0.40, 0.40, 0.201, 0.201, 0.40, 0.80) is None
    assert trim_search.window_problem(0.21, 0.21, 0.47, 0.47, 0.40, 0.80) is None
    assert trim_search.window_problem(0.40, 0.40, 0.751, 0.751, 0.40, 0.80) is not None
    assert trim_search.window_problem(0.19, 0.19, 0.47, 0.47, 0.40, 0.80) is not None


def test_open_loop_search_step_may_rail_but_not_starve():
    railed = (0.79, 0.01, 0.47, 0.47, 0.40, 0.80)
    assert trim_search.check_window(all_points(search_bit6=railed)) is None
    starved = (0.79, 0.01, 0.78, 0.78, 0.40, 0.80)
    assert trim_search.check_window(all_points(search_bit6=starved)).startswith("search_bit6")


def test_missing_point_fails():
    points = all_points()
    del points["offset_70c_80_cm20"]
    assert "offset_70c_80_cm20" in trim_search.check_window(points)


def test_records_are_parsed():
    log = "\n".join([record("final", NORMAL), "trim_result trim_code 64", record("code_0", (0.5, 0.3, 0.47, 0.47, 0.40, 0.80))])
    points = trim_search.operating_points(log)
    assert points["final"] == pytest.approx(NORMAL)
    assert points["code_0"][:2] == pytest.approx((0.5, 0.3))


@pytest.mark.parametrize("line", ["trim_op final 0.41 0.39 0.47 0.47 0.40", "trim_op final 0.41 0.39 0.47 0.47 0.40 0.80 0.1",
                                  "trim_op final 0.41 0.39 0.47 nan? 0.40 0.80"])
def test_garbled_record_fails(line):
    with pytest.raises(ValueError):
        trim_search.operating_points(line)


def test_bench_refuses_a_point_outside_the_window(monkeypatch, tmp_path, capsys):
    # a whole run whose log has every result but one railed point exits non-zero and names it
    values = results(lambda temp, index, common_mode: 0.1e-3)
    log = [f"trim_result {name} {value:g}" for name, value in values.items()]
    bad = trim_search.point_name(0, 0.72)
    log += [record(name, (0.43, 0.55, 0.47, 0.47, 0.40, 0.72) if name != bad else (0.02, 0.70, 0.47, 0.47, 0.40, 0.72))
            for name in all_points()]

    class Finished:
        returncode = 0
        stdout = "\n".join(log) + "\n"

    monkeypatch.setattr(trim_search.subprocess, "run", lambda *args, **kwargs: Finished())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lg_core\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "0.72"), ("SIGNOFF_DVDD", "1.6")):
        monkeypatch.setenv(name, value)
    assert trim_search.main() == 1
    captured = capsys.readouterr()
    assert bad in captured.err and "offset_0c_mv" not in captured.out


def test_a_point_outside_its_window_is_solved_again_from_power_up():
    lines = trim_search.solve_lines("offset_70c_80_cm20")
    assert lines[0] == "op"
    retry = lines[lines.index("if retry > 0"):]
    assert any(line.strip().startswith("tran ") and "uic" not in line for line in retry)
    assert any("trim_retry offset_70c_80_cm20" in line for line in retry)
    assert any(line.strip().startswith('echo "trim_op offset_70c_80_cm20') for line in retry)
    assert retry[-1] == "end"


def test_the_open_loop_retry_checks_o1_only():
    closed = next(line for line in trim_search.solve_lines("final") if line.startswith("let retry"))
    search = next(line for line in trim_search.solve_lines("search_bit6", open_loop=True) if line.startswith("let retry"))
    assert "v(outp) lt" in closed and "v(outp)" not in search and "headroom lt" in search


def test_the_supplies_ramp_only_in_a_transient():
    assert "Vramp ramp 0 dc 1 pwl(0 0 10u 1)" in trim_search.DECK
    assert "Bavdd avdd 0 v=v(avdd_set)*v(ramp)" in trim_search.DECK

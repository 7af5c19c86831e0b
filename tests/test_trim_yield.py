import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "trim_yield.py"
spec = importlib.util.spec_from_file_location("trim_yield", SCRIPT)
trim_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_yield)

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "launchgain.limits.toml"
BOUNDS = {"offset_trimmed_0c": 5.0, "offset_trimmed_27c": 1.0, "offset_trimmed_70c": 5.0}


def table(rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},tt sample {sample},{value},mV,schematic" for row, sample, value in rows]
    return lines


def full(values_27c, other=0.5):
    rows = [("offset_trimmed_27c", sample, value) for sample, value in enumerate(values_27c, 1)]
    for row in ("offset_trimmed_0c", "offset_trimmed_70c"):
        rows += [(row, sample, other) for sample in range(1, len(values_27c) + 1)]
    return table(rows)


def test_limits_come_from_the_locked_copy():
    assert trim_yield.limits(LIMITS) == BOUNDS


@pytest.mark.parametrize("values_27c, worst_sample", [([0.4, 1.3, 0.9, 1.0], 2), ([1.3, 0.4, 1.0, 0.9], 1)])
def test_known_yield_and_worst_in_both_orders(values_27c, worst_sample):
    lines, complete = trim_yield.summary(trim_yield.sample_values(full(values_27c)), BOUNDS, 4)
    assert complete
    line = next(line for line in lines if line.startswith("offset_trimmed_27c"))
    # 1.0 sits on the limit and passes, 1.3 fails
    assert "3 of 4" in line and "75.0 %" in line
    assert f"worst 1.3 mV at sample {worst_sample}" in line


def test_missing_sample_counts_as_a_failure():
    rows = full([0.4, 0.5, 0.6])
    rows = [line for line in rows if line != "offset_trimmed_27c,tt sample 2,0.5,mV,schematic"]
    lines, complete = trim_yield.summary(trim_yield.sample_values(rows), BOUNDS, 3)
    assert not complete
    assert any("2 of 3" in line for line in lines if line.startswith("offset_trimmed_27c:"))
    assert any("no value for samples 2" in line for line in lines)


def test_fewer_samples_than_asked_fail():
    lines, complete = trim_yield.summary(trim_yield.sample_values(full([0.4, 0.5])), BOUNDS, 300)
    assert not complete


@pytest.mark.parametrize("line", ["offset_trimmed_27c,tt sample 1,abc,mV,schematic",
                                  "offset_trimmed_27c,ss_cold,0.4,mV,schematic"])
def test_garbled_value_fails(line):
    with pytest.raises(ValueError):
        trim_yield.sample_values(["row,where,value,unit,netlist", line])


def test_missing_file_fails(tmp_path):
    assert trim_yield.main(["trim_yield.py", str(tmp_path / "none.csv"), str(LIMITS), "300"]) == 1


def test_whole_run(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(full([0.2, 0.7])) + "\n")
    assert trim_yield.main(["trim_yield.py", str(path), str(LIMITS), "2"]) == 0
    assert "offset_trimmed_27c: 2 of 2" in capsys.readouterr().out

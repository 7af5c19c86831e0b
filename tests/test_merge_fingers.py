import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge"


def merged(tmp_path):
    output = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASE / "extracted.spice"),
                    str(CASE / "schematic.spice"), str(output)], check=True, capture_output=True)
    return output.read_text()


def device(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    words = line.split()
    return words[1:5], dict(word.split("=") for word in words[6:])


def test_fingers_become_one_device_per_instance(tmp_path):
    text = merged(tmp_path)
    terminals, values = device(text, "Xxinput_xmdp")
    assert terminals == ["o1p", "o1p", "avdd", "o1p"]
    assert (values["w"], values["nf"], values["l"]) == ("2", "2", "8")
    terminals, values = device(text, "Xxstage2_xm6")
    assert terminals == ["outp", "o1p", "avdd", "o1p"]
    assert (values["w"], values["nf"]) == ("3", "3")


def test_junctions_follow_the_terminal_when_a_finger_is_turned(tmp_path):
    _, values = device(merged(tmp_path), "Xxinput_xmdp")
    assert float(values["ad"]) == 0.5 + 0.25
    assert float(values["as"]) == 0.25 + 0.25
    assert float(values["pd"]) == 3 + 1.5


def test_parallel_instances_of_the_schematic_share_one_device(tmp_path):
    terminals, values = device(merged(tmp_path), "Xxinput_xmb1_xinput_xmb2")
    assert terminals == ["xinput_tail", "bias", "vss", "vss"]
    assert (values["w"], values["nf"]) == ("16", "2")


def test_dummies_go_and_everything_else_stays(tmp_path):
    text = merged(tmp_path)
    assert "avdd avdd avdd avdd" not in text
    assert "X9 outp xstage2_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7" in text
    assert "C0 o1p vss 1.5e-13" in text and "C1 o1p outp 2e-14" in text
    assert "* 8 extracted fingers in 4 devices, 1 dummies" in text
    assert text.rstrip().endswith(".ends lg_core")


def test_an_unknown_element_stops_the_merge(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text((CASE / "extracted.spice").read_text().replace("C1 o1p outp 2e-14", "L1 o1p outp 1n"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(bad),
                             str(CASE / "schematic.spice"), str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0


def merged_chain(tmp_path):
    output = tmp_path / "chain.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASE / "resistor_chain.spice"),
                    str(CASE / "resistor_schematic.spice"), str(output)], check=True, capture_output=True)
    return output.read_text()


def test_resistor_segments_become_one_resistor(tmp_path):
    text = merged_chain(tmp_path)
    # o1p to the port tap through four segments of 10, 20, 30 and 40 um
    assert "X1 o1p tap vss sky130_fd_pr__res_xhigh_po_0p35 l=100" in text
    assert "* 1 extracted fingers in 1 devices, 0 dummies with source, drain and bulk on one net left out, " \
           "7 resistor segments in 4 resistors" in text


def test_segments_stop_at_a_port_a_device_or_another_model(tmp_path):
    text = merged_chain(tmp_path)
    assert "X5 tap gate_end vss sky130_fd_pr__res_xhigh_po_0p35 l=5" in text
    assert "X6 gate_end far vss sky130_fd_pr__res_xhigh_po_0p35 l=6" in text
    assert "X8 far wide vss sky130_fd_pr__res_xhigh_po_0p69 l=7" in text


def test_capacitance_of_a_dropped_node_moves_to_the_nearer_end(tmp_path):
    text = merged_chain(tmp_path)
    # of the three inner nodes of four segments, mid_1 and mid_2 go to o1p and mid_3 to tap, so C2
    # joins o1p to itself and goes
    assert "C0 o1p vss 1e-15" in text
    assert "C1 tap vss 3e-15" in text
    assert "C3 o1p avdd 4e-15" in text
    assert "C2 " not in text and "mid_" not in text

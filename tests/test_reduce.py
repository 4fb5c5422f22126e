import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import reduce_extracted  # noqa: E402

PORTS = ["A", "B", "VDD", "VSS"]


def extracted(*body, ports="B A VSS VDD"):
    return "\n".join(["* extracted", f".subckt cell {ports}", *body, ".ends"])


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def caps(lines):
    found = {}
    for line in lines:
        if line.startswith("C"):
            words = line.split()
            found[(words[1], words[2])] = float(words[3])
    return found


def test_fingers_merge_into_one_device_with_summed_width_and_junctions():
    lines = reduce_extracted.reduce(extracted(
        "X0 A g B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=2 l=0.15",
        "X1 B g A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0 ps=0 w=2 l=0.15",
        "X2 A g B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5"), PORTS)
    assert lines[0] == ".subckt cell A B VDD VSS"
    merged, longer = devices(lines)
    assert "w=4 " in merged and "nf=2" in merged and "ad=0.5 " in merged and "ps=1" in merged
    assert "w=2 " in longer and "l=0.5" in longer


def test_shorted_dummy_is_dropped_and_a_gate_capacitor_kept():
    lines = reduce_extracted.reduce(extracted(
        "X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25"), PORTS)
    assert len(devices(lines)) == 1 and " A " in devices(lines)[0]


def test_small_couplings_go_to_ground_unless_a_kept_net_takes_them():
    body = ["X0 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            "C0 A B 0.2f", "C1 g B 0.03f", "C2 A VSS 1f", "C3 g A 0.5f"]
    lines = reduce_extracted.reduce(extracted(*body), PORTS, lump_below=1e-15, keep=["g"], keep_below=0.1e-15)
    found = caps(lines)
    assert found[("A", "g")] == pytest.approx(0.5e-15)
    assert ("A", "B") not in found and ("B", "g") not in found
    assert found[("A", "VSS")] == pytest.approx(1.2e-15)
    assert found[("B", "VSS")] == pytest.approx(0.23e-15)
    assert found[("VSS", "g")] == pytest.approx(0.03e-15)


def test_port_mismatch_fails():
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(extracted("X0 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", ports="A B VDD"), PORTS)


def test_garbled_line_fails():
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(extracted("X0 A g B VSS sky130_fd_pr__nfet_01v8 w=1u2 l=0.15"), PORTS)
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(extracted("R0 A B 100"), PORTS)
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce("* nothing", PORTS)

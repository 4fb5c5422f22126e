import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import reduce_extracted  # noqa: E402

PORTS = ["A", "B", "VDD", "VSS"]
RES = "sky130_fd_pr__res_high_po_1p41"


def extracted(*body, ports="B A VSS VDD"):
    return "\n".join(["* extracted", f".subckt cell {ports}", *body, ".ends"])


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def resistors(lines):
    return [line for line in lines if line.startswith("XR")]


def params(line):
    return {key: float(text) for key, text in (word.split("=") for word in line.split() if "=" in word)}


def caps(lines):
    found = {}
    for line in lines:
        if line.startswith("C"):
            words = line.split()
            found[(words[1], words[2])] = float(words[3])
    return found


def test_fingers_merge_into_one_device_with_summed_width():
    lines = reduce_extracted.reduce(extracted(
        "X0 A g B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=2 l=0.15",
        "X1 B g A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0 ps=0 w=2 l=0.15",
        "X2 A g B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5"), PORTS)
    assert lines[0] == ".subckt cell A B VDD VSS"
    merged, longer = devices(lines)
    assert merged.split()[1:6] == ["A", "g", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert params(merged)["w"] == 4 and params(merged)["nf"] == 2
    assert params(longer)["w"] == 2 and params(longer)["l"] == 0.5


def test_junctions_stay_on_their_nets_when_fingers_face_both_ways():
    # A carries 0.3 (drain of X0) and 0 (source of X1), B 0.1 and 0.2
    lines = reduce_extracted.reduce(extracted(
        "X0 A g B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=2 l=0.15",
        "X1 B g A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0 ps=0 w=2 l=0.15"), PORTS)
    merged = params(devices(lines)[0])
    assert merged["ad"] == pytest.approx(0.3) and merged["pd"] == pytest.approx(2)
    assert merged["as"] == pytest.approx(0.3) and merged["ps"] == pytest.approx(2.5)


def test_shorted_dummy_is_dropped_and_a_gate_capacitor_kept():
    lines = reduce_extracted.reduce(extracted(
        "X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25"), PORTS)
    assert len(devices(lines)) == 1 and " A " in devices(lines)[0]


def test_dummy_shorted_to_a_signal_hands_its_junction_to_that_net():
    # the dummy's second side reads the whole diffusion of A (18), its first side its share
    lines = reduce_extracted.reduce(extracted(
        "X0 A A A VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=18 ps=100 w=8 l=0.25",
        "X1 A g B VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2 ps=9 w=8 l=0.25",
        "X2 B h VDD VDD sky130_fd_pr__pfet_01v8 ad=3 pd=7 as=3 ps=7 w=1 l=0.15"), PORTS)
    kept = devices(lines)
    assert len(kept) == 2
    pair = params(kept[0])
    assert kept[0].split()[1:4] == ["A", "g", "B"]
    assert pair["ad"] == pytest.approx(18) and pair["pd"] == pytest.approx(100)
    assert pair["as"] == pytest.approx(2)
    assert params(kept[1])["ad"] == pytest.approx(3)


def test_whole_diffusion_read_on_a_shorted_dummy_is_not_counted_twice():
    # A and B are twins of 1.0 each: two switch shares of 0.3, a dummy share of 0.1 or 0.2 and
    # the rest lost on the dummy's merged side; Magic prints the whole on either side
    lines = reduce_extracted.reduce(extracted(
        "X0 A g C VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=0.42 l=0.15",
        "X1 C g A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=0.42 l=0.15",
        "X2 A A A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.5 as=1.0 ps=4 w=0.42 l=0.15",
        "X3 B h D VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=0.42 l=0.15",
        "X4 D h B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=0.42 l=0.15",
        "X5 B B B VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=4 as=0.2 ps=1 w=0.42 l=0.15",
        ports="A B C D VSS"), ["A", "B", "C", "D", "VSS"])
    kept = devices(lines)
    assert len(kept) == 2
    for line, net in zip(kept, ("A", "B")):
        junction = params(line)
        side = "d" if line.split()[1] == net else "s"
        assert junction[f"a{side}"] == pytest.approx(1.0) and junction[f"p{side}"] == pytest.approx(4)


def test_whole_diffusion_smaller_than_the_shares_fails():
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(extracted(
            "X0 A A A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.5 as=0.5 ps=2 w=0.42 l=0.15",
            "X1 A g B VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=2 as=0.3 ps=1 w=0.42 l=0.15"), PORTS)


def test_dummy_junction_with_no_device_on_its_net_fails():
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(extracted(
            "X0 A A A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
            "X1 B g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"), PORTS)


def test_resistor_segments_join_into_the_schematic_model():
    lines = reduce_extracted.reduce(extracted(
        "X0 VDD VDD VSS sky130_fd_pr__res_high_po_1p41 l=20",
        f"X1 A m1_5_7# VSS {RES} l=20",
        f"X2 m1_5_7# B VSS {RES} l=20",
        "X3 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"), PORTS)
    assert resistors(lines) == ["XR0 A B VSS sky130_fd_pr__res_high_po w=1.41 l=40"]


def test_inner_node_capacitance_goes_to_the_ends_by_place():
    # the inner node sits a quarter of the way from A
    lines = reduce_extracted.reduce(extracted(
        f"X1 A m VSS {RES} l=10",
        f"X2 m B VSS {RES} l=30",
        "X3 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "C0 m VSS 4f", "C1 m g 2f", "C2 A m 1f"), PORTS)
    found = caps(lines)
    assert found[("A", "VSS")] == pytest.approx(3e-15)
    assert found[("B", "VSS")] == pytest.approx(1e-15)
    assert found[("A", "g")] == pytest.approx(1.5e-15)
    assert found[("B", "g")] == pytest.approx(0.5e-15)
    assert found[("A", "B")] == pytest.approx(0.25e-15)
    assert not any("m" in pair for pair in found)


def test_three_segments_join_and_spread_both_inner_nodes():
    lines = reduce_extracted.reduce(extracted(
        f"X1 n2 B VSS {RES} l=20",
        f"X2 A n1 VSS {RES} l=20",
        f"X3 n1 n2 VSS {RES} l=20",
        "X4 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "C0 n1 VSS 3f", "C1 n2 VSS 3f"), PORTS)
    (joined,) = resistors(lines)
    assert set(joined.split()[1:3]) == {"A", "B"} and params(joined)["l"] == 60
    found = caps(lines)
    assert found[("A", "VSS")] == pytest.approx(3e-15)
    assert found[("B", "VSS")] == pytest.approx(3e-15)


def test_a_node_that_touches_anything_else_stays_a_node():
    lines = reduce_extracted.reduce(extracted(
        f"X1 A m VSS {RES} l=20",
        f"X2 m B VSS {RES} l=20",
        f"X3 B VDD VSS {RES} l=20",
        f"X4 VDD n VSS {RES} l=5",
        f"X5 n VDD VSS {RES} l=5",
        "X6 A m B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"), PORTS)
    ends = sorted(tuple(sorted(line.split()[1:3])) for line in resistors(lines))
    assert ends == [("A", "m"), ("B", "VDD"), ("B", "m")]


def test_different_resistor_widths_are_not_joined():
    lines = reduce_extracted.reduce(extracted(
        f"X1 A m VSS {RES} l=20",
        "X2 m B VSS sky130_fd_pr__res_high_po_0p69 l=20",
        "X3 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"), PORTS)
    assert len(resistors(lines)) == 2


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
    for body in ("X0 A g B VSS sky130_fd_pr__nfet_01v8 w=1u2 l=0.15",
                 "X0 A g B VSS sky130_fd_pr__nfet_01v8 w=1",
                 "R0 A B 100",
                 f"X1 A B VSS {RES} w=1.41",
                 f"X1 A B VSS {RES} l=2x0",
                 "X1 A B VSS sky130_fd_pr__res_high_po l=20",
                 "X1 A sky130_fd_pr__res_high_po_1p41 l=20"):
        with pytest.raises(reduce_extracted.NetlistError):
            reduce_extracted.reduce(extracted(body, "X9 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"), PORTS)
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce("* nothing", PORTS)


def test_resistor_ring_fails():
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(extracted(
            f"X1 m n VSS {RES} l=20",
            f"X2 n m VSS {RES} l=20",
            "X3 A g B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"), PORTS)


def test_missing_input_file_stops_the_command(tmp_path, monkeypatch):
    schematic = tmp_path / "cell.sp"
    schematic.write_text(".subckt slice A B VDD VSS\n.ends\n")
    monkeypatch.setattr(sys, "argv", ["reduce_extracted.py", str(tmp_path / "absent.spice"), str(schematic),
                                      str(tmp_path / "out.sp")])
    with pytest.raises(SystemExit) as stop:
        reduce_extracted.main()
    assert stop.value.code not in (0, None)
    assert not (tmp_path / "out.sp").exists()


def test_dummy_junction_goes_to_the_widest_device_of_its_own_model_on_either_twin():
    # the lvt pair is listed first on A and last on B; the dummy's 0.2 goes to the wide switch
    lines = reduce_extracted.reduce(extracted(
        "X0 A p T VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2 as=0.5 ps=2 w=6 l=0.3",
        "X1 A g C VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",
        "X2 A h D VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3.36 l=0.15",
        "X3 A A A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0 ps=0 w=0.42 l=0.15",
        "X4 B g C VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",
        "X5 B h D VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3.36 l=0.15",
        "X6 B B B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0 ps=0 w=0.42 l=0.15",
        "X7 B p T VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2 as=0.5 ps=2 w=6 l=0.3",
        ports="A B C D T VSS"), ["A", "B", "C", "D", "T", "VSS"])
    widths = {}
    for line in devices(lines):
        words = line.split()
        net = "A" if "A" in words[1:4] else "B"
        side = "d" if words[1] == net else "s"
        widths[(net, params(line)["w"])] = params(line)[f"a{side}"]
    assert widths[("A", 3.36)] == pytest.approx(0.3) and widths[("B", 3.36)] == pytest.approx(0.3)
    assert widths[("A", 6)] == pytest.approx(0.5) and widths[("B", 6)] == pytest.approx(0.5)

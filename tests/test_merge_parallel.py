from punlow.merge_parallel import merge

NETLIST = """* core, extracted by Magic
.subckt cell A B VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=2
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=2
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4
X3 B G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.1 ps=1 w=0.5 l=2
X4 VDD G B VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.1 ps=1 w=0.5 l=2
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=2
X6 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
+ m=1
C0 A VSS 1.5e-15
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_symmetric_units_merge_in_either_orientation():
    merged, stats = merge(NETLIST)
    first = [line for line in devices(merged) if line.startswith("X0 ")]
    assert len(first) == 1
    assert first[0].endswith("m=2 mult=2")
    assert stats["devices"] == 6


def test_other_sizes_and_asymmetric_units_stay_apart():
    merged, _ = merge(NETLIST)
    names = [line.split()[0] for line in devices(merged)]
    assert "X2" in names
    assert "X3" in names and "X4" in names


def test_shorted_dummy_dropped_and_other_lines_kept():
    merged, stats = merge(NETLIST)
    assert stats["dropped"] == 1
    assert "X5 " not in merged
    assert "C0 A VSS 1.5e-15" in merged
    assert "X6 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=1" in merged
    assert merged.rstrip().endswith(".ends cell")

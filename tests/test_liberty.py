import pytest

from punlow import liberty
from punlow.liberty import LibertyError

LIBRARY = """
library ("small") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        cell_leakage_power : 0.0020000;
        pin ("A") { capacitance : 0.002; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("Q") { direction : output; }
        cell_leakage_power : 0.0100000;
    }
    cell ("sky130_fd_sc_hd__tapvpwrvgnd_1") {
        area : 1.25;
    }
}
"""

STAT = """
       3 cells
        2   sky130_fd_sc_hd__dfrtp_1
        1   sky130_fd_sc_hd__inv_1
"""


def test_leakage_per_cell():
    leakage = liberty.cell_leakage_nw(LIBRARY)
    assert leakage == pytest.approx({"sky130_fd_sc_hd__inv_1": 0.002, "sky130_fd_sc_hd__dfrtp_1": 0.01})


def test_unit_scales_to_nw():
    leakage = liberty.cell_leakage_nw(LIBRARY.replace('"1nW"', '"1pW"'))
    assert leakage["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(1e-5)


@pytest.mark.parametrize("counts, expected", [
    ({"sky130_fd_sc_hd__dfrtp_1": 2, "sky130_fd_sc_hd__inv_1": 1}, 0.022),
    ({"sky130_fd_sc_hd__dfrtp_1": 1, "sky130_fd_sc_hd__inv_1": 2}, 0.014),
])
def test_total(counts, expected):
    assert liberty.total_leakage_nw(liberty.cell_leakage_nw(LIBRARY), counts) == pytest.approx(expected)


def test_counts_from_stat():
    assert liberty.cell_counts(STAT) == {"sky130_fd_sc_hd__dfrtp_1": 2, "sky130_fd_sc_hd__inv_1": 1}


def test_failures(tmp_path, capsys):
    with pytest.raises(LibertyError, match="no leakage in the library for sky130_fd_sc_hd__nand2_1"):
        liberty.total_leakage_nw(liberty.cell_leakage_nw(LIBRARY), {"sky130_fd_sc_hd__nand2_1": 1})
    with pytest.raises(LibertyError, match="leakage_power_unit"):
        liberty.cell_leakage_nw(LIBRARY.replace('leakage_power_unit : "1nW";', ""))
    with pytest.raises(LibertyError, match="no kit cells"):
        liberty.cell_counts("garbled report")

    library = tmp_path / "small.lib"
    library.write_text(LIBRARY)
    assert liberty.main([str(library), "--cell", "sky130_fd_sc_hd__inv_1=3"]) == 0
    assert capsys.readouterr().out == "sequencer_leakage_nw = 0.006\n"
    assert liberty.main([str(library), "--cell", "sky130_fd_sc_hd__inv_1=x"]) == 1
    assert liberty.main([str(tmp_path / "missing.lib"), "--cell", "sky130_fd_sc_hd__inv_1=1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "punlow.liberty:" in captured.err

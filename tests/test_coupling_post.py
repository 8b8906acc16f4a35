import pytest

from measure import coupling_post
from measure.figures import MeasureError

NETLIST = """* lna, extracted by Magic
.subckt lna VDD VSS INP INN OUT VLNA IB MODE SETTLE
X1 amp_n INN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 amp_n INN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 amp_n OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 amp_p INP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 OUT amp_n 9.5f
C1 amp_n OUT 2e-15
C2 INN amp_n 20f
C3 amp_p OUT 7f
C4 OUT VSS 1p
.ends
"""


def figures(text):
    return coupling_post.coupling(coupling_post.subcircuit(text, "lna"))


def test_known_netlist():
    result = figures(NETLIST)
    assert result["out_inn_total_ff"] == pytest.approx(11.5)
    assert result["unit_overlap_ff"] == pytest.approx(10.0)
    assert result["coupling_out_inn_ff"] == pytest.approx(1.5)


def test_deficit_counts_as_much_as_excess():
    low = figures(NETLIST.replace("C1 amp_n OUT 2e-15", "C1 amp_n OUT -1e-15"))
    assert low["out_inn_total_ff"] == pytest.approx(8.5)
    assert low["coupling_out_inn_ff"] == pytest.approx(1.5)


def test_continuation_line_is_joined():
    text = NETLIST.replace("C1 amp_n OUT 2e-15", "C1 amp_n OUT\n+ 4e-15")
    assert figures(text)["coupling_out_inn_ff"] == pytest.approx(3.5)


def test_other_cells_ignored():
    text = ".subckt other OUT amp_n\nC9 OUT amp_n 1p\n.ends\n" + NETLIST
    assert figures(text)["out_inn_total_ff"] == pytest.approx(11.5)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        figures(NETLIST.replace("9.5f", "nine"))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        coupling_post.subcircuit(NETLIST.replace(".ends", ""), "lna")


def test_schematic_without_parasitics_fails():
    schematic = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
    with pytest.raises(MeasureError):
        figures(schematic)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        coupling_post.main(tmp_path)


def test_schematic_prints_no_figure(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(".subckt lna OUT amp_n\n.ends\n")
    coupling_post.main(tmp_path)
    assert "=" not in capsys.readouterr().out

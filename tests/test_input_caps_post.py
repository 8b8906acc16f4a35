from pathlib import Path

import pytest

from measure import input_caps_post
from measure.coupling_post import subcircuit
from measure.figures import MeasureError

CASE = Path(__file__).parent / "cases" / "lna_input_caps.spice"


def figures(text):
    return input_caps_post.input_caps(subcircuit(text, "lna"))


def test_known_netlist():
    result = figures(CASE.read_text())
    assert result["amp_n_vss_ff"] == pytest.approx(42.5)
    assert result["amp_n_inp_ff"] == pytest.approx(20.0)
    assert result["amp_p_vss_ff"] == pytest.approx(47.0)
    assert result["amp_p_inn_ff"] == pytest.approx(11.0)


def test_sides_are_not_swapped():
    text = CASE.read_text().replace("amp_n", "node_x").replace("amp_p", "amp_n").replace("node_x", "amp_p")
    text = text.replace("INN", "net_x").replace("INP", "INN").replace("net_x", "INP")
    result = figures(text)
    assert result["amp_n_vss_ff"] == pytest.approx(47.0)
    assert result["amp_n_inp_ff"] == pytest.approx(11.0)
    assert result["amp_p_vss_ff"] == pytest.approx(42.5)
    assert result["amp_p_inn_ff"] == pytest.approx(20.0)


def test_own_input_is_not_the_opposite_one():
    text = CASE.read_text().replace("C2 amp_n INP 20f", "C2 amp_n INN 20f")
    with pytest.raises(MeasureError):
        figures(text)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        figures(CASE.read_text().replace("47f", "forty"))


def test_missing_pair_fails():
    with pytest.raises(MeasureError):
        figures(CASE.read_text().replace("C3 amp_p VSS 47f\n", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        input_caps_post.main(tmp_path)


def test_truncated_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CASE.read_text().split(".ends")[0])
    with pytest.raises(MeasureError):
        input_caps_post.main(tmp_path)


def test_folder_prints_figures(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CASE.read_text())
    input_caps_post.main(tmp_path)
    assert "amp_p_vss_ff = 47\n" in capsys.readouterr().out


def test_schematic_prints_no_figure(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(".subckt lna VSS INP INN amp_n amp_p\n.ends\n")
    input_caps_post.main(tmp_path)
    assert "=" not in capsys.readouterr().out

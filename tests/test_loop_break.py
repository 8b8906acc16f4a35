import pytest

from measure.figures import MeasureError
from measure.lna_stb import figures
from measure.loop_break import broken_copy, subcircuits

HIERARCHICAL = """* cells
.subckt lna_ota VDD VSS INP INN OUT IB MODE MODEB
XMcasc OUT VBN2 fold VSS sky130_fd_pr__nfet_01v8 w=4 l=20
.ends lna_ota
.subckt lna VDD VSS INP INN OUT VLNA IB MODE SETTLE
Xota VDD VSS amp_p amp_n OUT IB mode_run
+ mode_run_b lna_ota
XC2n amp_n OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends lna
"""

FLAT = """.subckt lna VDD VSS INP INN OUT VLNA IB MODE SETTLE
X0 OUT xota_VBN2 xota_fold_n VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 w=4 l=20
X1 xota_mirror_2 xota_VBP2 OUT VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=5
X2 OUT amp_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 load_ecg xota_VBN2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 OUT amp_n 0.3f
.ends
"""


def broken_body(text):
    return subcircuits(broken_copy(text))["lna_loop"]


def test_hierarchical_break_moves_only_the_ota_pin():
    cell = broken_body(HIERARCHICAL)
    assert cell["ports"][-1] == "OTA_OUT"
    ota, capacitor = cell["body"]
    assert ota[5] == "OTA_OUT"
    assert capacitor[2] == "OUT"


def test_flat_break_moves_both_cascodes_and_nothing_else():
    body = broken_body(FLAT)["body"]
    assert body[0][1] == "OTA_OUT" and body[0][3] == "xota_fold_n"
    assert body[1][3] == "OTA_OUT" and body[1][1] == "xota_mirror_2"
    assert body[2][1] == "OUT"
    assert body[3][3] == "OUT"
    assert body[4][1] == "OUT"


@pytest.mark.parametrize("text", [
    FLAT.replace("X1 xota_mirror_2 xota_VBP2 OUT", "X1 xota_mirror_2 xota_VBP2 xota_out2"),
    FLAT.replace("xota_VBN2 xota_fold_n", "xota_fold_p xota_fold_n"),
    FLAT.replace("X2 OUT amp_n", "X2 OUT xota_VBN2"),
    HIERARCHICAL.replace("amp_n OUT IB", "amp_n OUT2 IB"),
    HIERARCHICAL.replace(".subckt lna VDD", ".subckt lna_main VDD"),
    HIERARCHICAL.replace(".ends lna\n", ""),
    "+ VDD\n" + HIERARCHICAL,
])
def test_unbreakable_netlists_fail(text):
    with pytest.raises(MeasureError):
        broken_copy(text)


def test_figures_keep_only_the_bench_figures():
    log = "crossing_ecg = 4.2e2\nphase_margin_deg = 89.9\nphase_margin_deg = 75.5\nsettle_margin_deg = 80.1\n"
    assert figures(log) == [("phase_margin_deg", 89.9), ("phase_margin_deg", 75.5), ("settle_margin_deg", 80.1)]


@pytest.mark.parametrize("log", [
    "phase_margin_deg = 89.9\n",
    "phase_margin_deg = 89.9\nsettle_margin_deg = nan\n",
    "Error: unknown subckt lna_loop\nphase_margin_deg = 89.9\nsettle_margin_deg = 80\n",
    "",
])
def test_incomplete_or_failed_logs_fail(log):
    with pytest.raises(MeasureError):
        figures(log)

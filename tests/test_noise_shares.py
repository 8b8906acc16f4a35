import pytest

from measure import noise_shares
from measure.figures import MeasureError

P = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
N = "sky130_fd_pr__nfet_01v8"

HIERARCHICAL = f"""* lna schematic
.subckt lna VDD VSS INP INN OUT VLNA IB MODE SETTLE
Xota VDD VSS amp_p amp_n OUT IB MODE MODEB lna_ota
Xpseudo_n OUT amp_n lna_pseudores
.ends
.subckt lna_ota VDD VSS INP INN OUT IB MODE MODEB
XMpair_p0 fold_p INP TAIL TAIL {PLVT} w=10 l=2
XMpair_n0 fold_n INN TAIL TAIL {PLVT} w=10 l=2
XMsink_p0a fold_p VBN1 sink_1 VSS {N} w=0.5 l=20
XMsink_switch_p0 sink_1 VDD VSS VSS {N} w=2 l=0.5
XMcasc_n1 mirror_in VBN2 fold_p VSS {N} w=4 l=20
XMmirror_1 mirror_1 mirror_in VDD VDD {PLVT} w=8 l=8
XMcasc_p1 mirror_in VBP2 mirror_1 VDD {PLVT} w=1.5
+ l=5
XMvbp2_0 VBP2 VBP2 vbp2_1 vbp2_1 {PLVT} w=0.42 l=20
.ends
.subckt lna_pseudores A B
XMa1 mid1 mid1 A A {P} w=0.42 l=1
.ends
"""

FLAT = f"""* lna, extracted by Magic
.subckt lna VDD VSS INP INN OUT VLNA IB MODE SETTLE
X0 xota_fold_p amp_p xota_tail xota_tail {PLVT} ad=1 w=10 l=2
X1 xota_fold_n amp_n xota_tail xota_tail {PLVT} w=10 l=2
X2 xota_fold_p xota_vbn1 net_1 VSS {N} w=0.5 l=20
X3 net_1 VDD VSS VSS {N} w=2 l=0.5
X4 xota_mirror_in xota_vbn2 xota_fold_p VSS {N} w=4 l=20
X5 xota_mirror_1 xota_mirror_in VDD VDD {PLVT} w=8 l=8
X6 xota_mirror_in xota_vbp2 xota_mirror_1 VDD {PLVT} w=1.5 l=5
X7 xota_vbp2 xota_vbp2 xota_vbp2_1 xota_vbp2_1 {PLVT} w=0.42 l=20
X8 xpseudo_n_mid1 xpseudo_n_mid1 OUT OUT {P} w=0.42 l=1
C0 OUT amp_n 1f
.ends
"""


def listing(names, values):
    lines = ["inoise_total = 9e-06"]
    for name, value in zip(names, values):
        model = "sky130_fd_pr__nfet_01v8" if "sink" in name or "casc_n" in name or name in ("x2", "x3", "x4") else PLVT
        if "pseudo" in name or name == "x8":
            model = P
        lines.append(f"inoise_total.m.xlna_ecg.{name}.m{model} = {value:e}")
        lines.append(f"inoise_total.m.xlna_ecg.{name}.m{model}.id = {value / 2:e}")
    return "\n".join(lines) + "\n"


SCHEMATIC_NAMES = ["xota.xmpair_p0", "xota.xmpair_n0", "xota.xmsink_p0a", "xota.xmsink_switch_p0",
                   "xota.xmcasc_n1", "xota.xmmirror_1", "xota.xmcasc_p1", "xota.xmvbp2_0", "xpseudo_n.xma1"]
FLAT_NAMES = [f"x{index}" for index in range(9)]
VALUES = [3e-6, 4e-6, 1e-6, 2e-6, 7e-6, 6e-6, 8e-6, 9e-6, 5e-6]


def run(netlist, names, values=VALUES):
    devices = noise_shares.flatten(noise_shares.subcircuits(netlist))
    return noise_shares.shares(devices, noise_shares.device_noise(listing(names, values)))


@pytest.mark.parametrize("netlist, names", [(HIERARCHICAL, SCHEMATIC_NAMES), (FLAT, FLAT_NAMES)])
def test_groups_in_both_views(netlist, names):
    values, counts = run(netlist, names)
    assert values["pair"] == pytest.approx(5e-6)
    assert values["sink"] == pytest.approx(5 ** 0.5 * 1e-6)
    assert values["mirror"] == pytest.approx(10e-6)
    assert values["pseudo"] == pytest.approx(5e-6)
    assert counts == {"pair": 2, "sink": 2, "mirror": 2, "pseudo": 1}


def test_unequal_values_swapped():
    swapped = [4e-6, 3e-6, 2e-6, 1e-6, 7e-6, 8e-6, 6e-6, 9e-6, 5e-6]
    values, _ = run(FLAT, FLAT_NAMES, swapped)
    assert values["pair"] == pytest.approx(5e-6)
    assert values["mirror"] == pytest.approx(10e-6)


def test_device_without_noise_fails():
    with pytest.raises(MeasureError, match="no noise"):
        run(FLAT, FLAT_NAMES[:-1], VALUES[:-1])


def test_garbled_value_fails():
    devices = noise_shares.flatten(noise_shares.subcircuits(FLAT))
    text = listing(FLAT_NAMES, VALUES).replace("3.000000e-06", "3.0e-0x", 1)
    with pytest.raises(MeasureError):
        noise_shares.shares(devices, noise_shares.device_noise(text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise_shares.main(tmp_path)
    (tmp_path / "cells.spice").write_text(FLAT)
    with pytest.raises(MeasureError, match="noise_devices.txt"):
        noise_shares.main(tmp_path)


def test_missing_group_fails():
    netlist = FLAT.replace("X8 xpseudo_n_mid1 xpseudo_n_mid1 OUT OUT", "X8 OUT VLNA OUT OUT")
    with pytest.raises(MeasureError, match="pseudo"):
        run(netlist, FLAT_NAMES)

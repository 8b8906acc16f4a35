import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import channel_post, logic_power
from measure.figures import MeasureError

CASES = Path(__file__).parent / "cases"


def stimulus(**changes):
    values = {"tone_v": 1.5e-3, "tone_hz": 187.5, "sample_hz": 8000, "clk_hz": 128000, "vref": 1.2,
              "skip": 4, "count": 128, "vdd_uw": 7.0, "vref_uw": 0.3}
    values.update(changes)
    return values


def codes_for(gain, count=132, tone_hz=187.5):
    # codes of a tone of gain times 1.5 mV at the driver input, rounded as the ADC does
    amplitude_codes = gain * 1.5e-3 * 1.2 * 1024 / 1.2
    n = np.arange(count)
    return [[1000.0 * k, round(512 + amplitude_codes * math.sin(2 * math.pi * tone_hz * k / 8000))] for k in n]


def test_gain_of_forty_db():
    figures = channel_post.tone_figures(stimulus(), codes_for(100))
    assert figures["gain_db"] == pytest.approx(40, abs=0.02)
    assert figures["sndr_db"] > 50


def test_gain_tracks_amplitude_not_doubled():
    figures = channel_post.tone_figures(stimulus(), codes_for(50))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(50), abs=0.05)


def test_one_period_of_forty_conversions():
    figures = channel_post.tone_figures(stimulus(tone_hz=200, skip=2, count=40), codes_for(100, 42, 200))
    assert figures["gain_db"] == pytest.approx(40, abs=0.05)
    assert figures["sndr_db"] > 45
    halved = channel_post.tone_figures(stimulus(tone_hz=200, skip=2, count=40), codes_for(50, 42, 200))
    assert halved["gain_db"] == pytest.approx(20 * math.log10(50), abs=0.1)


@pytest.mark.parametrize("count", [30, 50, 20])
def test_part_of_a_period_fails(count):
    # 200 Hz at 8 kS/s repeats every 40 conversions
    with pytest.raises(MeasureError):
        channel_post.tone_figures(stimulus(tone_hz=200, skip=2, count=count), codes_for(100, 60, 200))


def test_too_few_codes_fail():
    with pytest.raises(MeasureError):
        channel_post.tone_figures(stimulus(), codes_for(100, count=100))


def test_power_sum_includes_logic():
    figures = channel_post.power_figures(stimulus(), 0.2)
    assert figures["power_uw"] == pytest.approx(7.5)
    assert figures["power_logic_uw"] == pytest.approx(0.2)


def test_logic_report_is_read():
    uw, pins = logic_power.parse_report(CASES / "logic_power_tt.rpt")
    assert uw == pytest.approx(0.2)
    assert pins == 212


def test_missing_logic_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic_power.parse_report(tmp_path / "logic_power.rpt")


@pytest.mark.parametrize("damage", ["Annotated 212", "Total ", "loaded_unannotated", "Annotated 0 pin",
                                    "loaded_unannotated_drivers 5"])
def test_garbled_logic_report_fails(tmp_path, damage):
    text = (CASES / "logic_power_tt.rpt").read_text()
    if damage == "Annotated 0 pin":
        text = text.replace("Annotated 212 pin", damage)
    elif damage == "loaded_unannotated_drivers 5":
        text = text.replace("loaded_unannotated_drivers 0", damage)
    else:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(damage))
    report = tmp_path / "logic_power.rpt"
    report.write_text(text)
    with pytest.raises(MeasureError):
        logic_power.parse_report(report)


def channel_run(tmp_path, leave_out):
    # a channel run folder and a routed controller, less one of its inputs
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "channel_stim.txt").write_text("\n".join(f"{key} {value}" for key, value in stimulus().items()))
    (folder / "sar_codes.txt").write_text("\n".join(f"{t} {c}" for t, c in codes_for(100)))
    (tmp_path / channel_post.ROUTED).mkdir(parents=True)
    inputs = {
        "activity": (folder / "sar_ctrl.vcd", (CASES / "controller.vcd").read_text()),
        "netlist": (tmp_path / channel_post.NETLIST, "module sar_ctrl; endmodule\n"),
        "spef": (tmp_path / channel_post.SPEF, "*SPEF \"IEEE 1481-1998\"\n"),
    }
    for name, (path, text) in inputs.items():
        if name != leave_out:
            path.write_text(text)
    return folder


@pytest.mark.parametrize("leave_out, name", [("activity", "sar_ctrl.vcd"), ("netlist", "6_final.v"),
                                             ("spef", "6_final.spef")])
def test_post_fails_without_an_input(tmp_path, leave_out, name):
    folder = channel_run(tmp_path, leave_out)
    with pytest.raises(MeasureError, match=name):
        channel_post.main(folder, tmp_path, "tt")


def test_scope_of_controller():
    assert logic_power.vcd_scope(CASES / "controller.vcd") == "sar_ctrl_cosim/controller"


def test_scope_missing_fails(tmp_path):
    vcd = tmp_path / "empty.vcd"
    shutil.copy(CASES / "controller.vcd", vcd)
    vcd.write_text(vcd.read_text().replace("COMP", "CMP"))
    with pytest.raises(MeasureError):
        logic_power.vcd_scope(vcd)

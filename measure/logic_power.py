"""Controller power from OpenSTA on the routed netlist and its parasitics, with the activity of one co-simulated run."""

import os
import re
from pathlib import Path

from . import sta
from .figures import MeasureError
from .flow_figures import ANNOTATION_TCL

LIBRARY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Nearest characterised library for each corner of the channel benches
CORNER_LIBERTY = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ss_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
ANNOTATED_LINE = re.compile(r"Annotated\s+(\d+)\s+pin activities")
UNANNOTATED_LINE = re.compile(r"^loaded_unannotated_drivers\s+(\d+)\s*$", re.MULTILINE)


def vcd_scope(vcd_path, module_port="COMP"):
    """Hierarchical path, as OpenSTA's read_vcd wants it, of the scope that declares the controller's COMP."""
    scopes = []
    with open(vcd_path) as vcd:
        for line in vcd:
            fields = line.split()
            if fields[:2] == ["$scope", "module"]:
                scopes.append(fields[2])
            elif fields[:1] == ["$upscope"]:
                scopes.pop()
            elif fields[:1] == ["$var"] and len(fields) > 4 and fields[4] == module_port and len(scopes) > 1:
                return "/".join(scopes)
            elif fields[:1] == ["$enddefinitions"]:
                break
    raise MeasureError(f"{vcd_path}: no scope below the top declares {module_port}")


def write_script(folder, netlist, spef, liberty, vcd, scope, period_ns):
    script = Path(folder) / "logic_power.tcl"
    script.write_text(
        f"read_liberty {liberty}\n"
        f"read_verilog {netlist}\n"
        "link_design sar_ctrl\n"
        f"create_clock -name clk -period {period_ns} [get_ports CLK]\n"
        "set_propagated_clock [all_clocks]\n"
        f"read_spef {spef}\n"
        + ANNOTATION_TCL +
        f"read_vcd -scope {scope} {vcd}\n"
        "report_power\n"
    )
    return script


def run(folder, netlist, spef, corner, period_ns, pdk_root=None):
    folder = Path(folder)
    netlist, spef = Path(netlist), Path(spef)
    vcd = folder / "sar_ctrl.vcd"
    for needed in (netlist, spef, vcd):
        if not needed.is_file():
            raise MeasureError(f"{needed} is missing")
    if corner not in CORNER_LIBERTY:
        raise MeasureError(f"no library is chosen for corner {corner}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    liberty = Path(pdk_root) / LIBRARY_DIR / CORNER_LIBERTY[corner]

    script = write_script(folder, netlist.resolve(), spef.resolve(), liberty, vcd.resolve(), vcd_scope(vcd), period_ns)
    return sta.run(script.resolve(), folder, folder / "logic_power.rpt", "on the controller's power")


def parse_report(report):
    """Total power in uW and the count of annotated pins; any other shape of report is an error."""
    report = Path(report)
    text = sta.read_report(report)
    unannotated = UNANNOTATED_LINE.findall(text)
    if len(unannotated) != 1 or int(unannotated[0]) != 0:
        raise MeasureError(f"{report}: the parasitics do not cover every loaded net")
    annotated = ANNOTATED_LINE.search(text)
    totals = [TOTAL_LINE.match(line) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if not annotated or len(totals) != 1:
        raise MeasureError(f"{report} has no activity annotation or no single Total line")
    pins = int(annotated.group(1))
    if pins == 0:
        raise MeasureError(f"{report}: no pin took its activity from the run")
    try:
        total_w = float(totals[0].group(4))
    except ValueError:
        raise MeasureError(f"{report}: unreadable Total line") from None
    return total_w * 1e6, pins

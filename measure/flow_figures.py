import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import sta
from .figures import MeasureError, print_figure, to_number

DESIGN = "sar_ctrl"
CONFIG = Path("flow/config.mk")
SDC = Path("flow/sar_ctrl.sdc")
RUN_SCRIPT = Path("flow/run.sh")
STAGE_PATH = Path("sky130hd") / DESIGN / "base"
CORNERS = ("slow", "fast")

LIBRARY_LINE = re.compile(r"^\s*export\s+(SLOW|FAST)_LIB_FILES\s*[:?]?=\s*\$\(LIBRARY_DIR\)/(\S+\.lib)\s*$")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "electrical_violations", "loaded_unannotated_drivers",
               "check_setup_warnings")
TIMING_LINE = re.compile(r"^(" + "|".join(TIMING_KEYS) + r")\s+(\S+)\s*$")
ROUTE_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)

# OpenSTA gives 1e30 as the slack of a design with no constrained path
UNCONSTRAINED_NS = 1e29

# The SPEF leaves drivers without a load (an unused half-adder sum, the clock tree's dummy loads)
# unannotated, so only a driver whose net reaches an input counts against the annotation.
ANNOTATION_TCL = """\
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded_unannotated 0
foreach line [split $annotation "\\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  set object [get_pins -quiet $name]
  if {$object ne ""} {
    set net [get_nets -quiet -of_objects $object]
  } elseif {[get_ports -quiet $name] ne ""} {
    set net [get_nets -quiet $name]
  } else {
    incr loaded_unannotated
    continue
  }
  if {$net eq "" || $net eq "NULL"} { continue }
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {[llength $loads] > 0} { incr loaded_unannotated }
}
puts "loaded_unannotated_drivers $loaded_unannotated"
"""


def results_dir(flow_dir):
    return Path(flow_dir) / "results" / STAGE_PATH


def reports_dir(flow_dir):
    return Path(flow_dir) / "reports" / STAGE_PATH


def logs_dir(flow_dir):
    return Path(flow_dir) / "logs" / STAGE_PATH


def corner_libraries(config):
    """Liberty file names of the flow's slow and fast corners, as its config.mk lists them."""
    config = Path(config)
    if not config.is_file():
        raise MeasureError(f"{config} is missing")
    found = {}
    for line in config.read_text().splitlines():
        match = LIBRARY_LINE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    if sorted(found) != sorted(CORNERS) or any(len(names) != 1 for names in found.values()):
        raise MeasureError(f"{config}: expected one SLOW_LIB_FILES and one FAST_LIB_FILES under $(LIBRARY_DIR)")
    return {corner: names[0] for corner, names in found.items()}


def run_flow(flow_dir, root):
    result = subprocess.run(["bash", str(Path(root) / RUN_SCRIPT), str(flow_dir)],
                            capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        raise MeasureError(f"the stock flow failed: {result.stderr.strip()[-2000:]}")


# VIOLATIONS

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def metric_count(metrics, key, where):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"{where}: {key} is {value!r}, not a count")
    return value


def route_violations(report, metrics_file):
    """Detailed-routing DRC markers; the report and the router's own count must agree."""
    report = Path(report)
    if not report.is_file():
        raise MeasureError(f"{report} is missing")
    markers = len(ROUTE_VIOLATION.findall(report.read_text()))
    counted = metric_count(read_metrics(metrics_file), "detailedroute__route__drc_errors", metrics_file)
    if markers != counted:
        raise MeasureError(f"{report} holds {markers} markers, the router counted {counted}")
    return markers


def antenna_violations(metrics_file):
    return metric_count(read_metrics(metrics_file), "detailedroute__antenna__violating__nets", metrics_file)


def klayout_violations(lyrdb):
    lyrdb = Path(lyrdb)
    if not lyrdb.is_file():
        raise MeasureError(f"{lyrdb} is missing")
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{lyrdb}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError(f"{lyrdb} is not a KLayout report database")
    return len(items.findall("item"))


def core_area(metrics_file):
    value = read_metrics(metrics_file).get("finish__design__core__area")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise MeasureError(f"{metrics_file}: finish__design__core__area is {value!r}")
    return float(value)


# TIMING

def write_timing_script(folder, corner, liberty, netlist, spef, sdc):
    script = Path(folder) / f"timing_{corner}.tcl"
    script.write_text(
        "set sta_recovery_removal_checks_enabled 1\n"
        f"read_liberty {liberty}\n"
        f"read_verilog {netlist}\n"
        f"link_design {DESIGN}\n"
        f"read_sdc {sdc}\n"
        f"read_spef {spef}\n"
        "set_propagated_clock [all_clocks]\n"
        "set_timing_derate -early 0.95\n"
        "set_timing_derate -late 1.05\n"
        + ANNOTATION_TCL +
        "sta::redirect_string_begin\n"
        "check_setup -verbose\n"
        "set warnings [sta::redirect_string_end]\n"
        "puts $warnings\n"
        "puts \"check_setup_warnings [llength [regexp -all -inline -line {^Warning} $warnings]]\"\n"
        "sta::redirect_string_begin\n"
        "report_check_types -max_slew -max_capacitance -max_fanout -violators\n"
        "set electrical [sta::redirect_string_end]\n"
        "puts $electrical\n"
        "puts \"electrical_violations [llength [regexp -all -inline -line {\\(VIOLATED\\)} $electrical]]\"\n"
        "report_checks -path_delay max -format full_clock_expanded\n"
        "report_checks -path_delay min -format full_clock_expanded\n"
        "puts \"setup_slack_ns [worst_slack -max]\"\n"
        "puts \"hold_slack_ns [worst_slack -min]\"\n"
    )
    return script


def run_timing(folder, corner, liberty, netlist, spef, sdc):
    for needed in (liberty, netlist, spef, sdc):
        if not Path(needed).is_file():
            raise MeasureError(f"{needed} is missing")
    inputs = [Path(path).resolve() for path in (liberty, netlist, spef, sdc)]
    script = write_timing_script(folder, corner, *inputs).resolve()
    return sta.run(script, folder, Path(folder) / f"timing_{corner}.rpt", f"at the {corner} corner")


def parse_timing(report):
    """Worst setup and hold slack in ns and the count of slew, load and fanout violations of one corner."""
    report = Path(report)
    text = sta.read_report(report)
    values = {}
    for line in text.splitlines():
        match = TIMING_LINE.match(line)
        if match:
            if match.group(1) in values:
                raise MeasureError(f"{report}: {match.group(1)} given twice")
            values[match.group(1)] = to_number(match.group(2), str(report))
    missing = [name for name in TIMING_KEYS if name not in values]
    if missing:
        raise MeasureError(f"{report}: no {', '.join(missing)}")
    if values["loaded_unannotated_drivers"] != 0:
        raise MeasureError(f"{report}: {values['loaded_unannotated_drivers']:g} loaded drivers have no parasitics")
    if values["check_setup_warnings"] != 0:
        raise MeasureError(f"{report}: check_setup found {values['check_setup_warnings']:g} problems")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) >= UNCONSTRAINED_NS:
            raise MeasureError(f"{report}: {name} is {values[name]:g}, so no path is constrained")
    return {"setup": values["setup_slack_ns"], "hold": values["hold_slack_ns"],
            "electrical": int(values["electrical_violations"])}


def worst_timing(per_corner):
    """Worst setup and hold slack and the sum of electrical violations over the slow and fast corner."""
    if sorted(per_corner) != sorted(CORNERS):
        raise MeasureError(f"timing of corners {sorted(per_corner)}, {sorted(CORNERS)} needed")
    return {
        "setup": min(corner["setup"] for corner in per_corner.values()),
        "hold": min(corner["hold"] for corner in per_corner.values()),
        "electrical": sum(corner["electrical"] for corner in per_corner.values()),
    }


# FIGURES

def figures(folder, flow_dir, root, pdk_root):
    results, reports, logs = results_dir(flow_dir), reports_dir(flow_dir), logs_dir(flow_dir)
    route = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    antenna = antenna_violations(logs / "5_2_route.json")
    klayout = klayout_violations(reports / "6_drc.lyrdb")

    library_dir = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    per_corner = {}
    for corner, name in corner_libraries(Path(root) / CONFIG).items():
        report = run_timing(folder, corner, library_dir / name, results / "6_final.v",
                            results / "6_final.spef", Path(root) / SDC)
        per_corner[corner] = parse_timing(report)
    worst = worst_timing(per_corner)

    # Counted: detailed-routing DRC markers, nets that break the antenna rule after routing,
    # KLayout's DRC of the filled GDS with the platform's deck (metal layers and grid only, since
    # the deck leaves FEOL off), and Liberty's slew, load and fanout limits at both corners.
    # Not run: the flow's LVS, which fails as installed on sky130hd.
    found = {
        "violations": route + antenna + klayout + worst["electrical"],
        "route_violations": route,
        "antenna_violations": antenna,
        "klayout_violations": klayout,
        "electrical_violations": worst["electrical"],
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = per_corner[corner]["setup"]
        found[f"hold_slack_{corner}_ns"] = per_corner[corner]["hold"]
    found["core_area_um2"] = core_area(logs / "6_report.json")
    return found


def main(folder, root, pdk_root):
    folder = Path(folder)
    flow_dir = folder / "flow"
    run_flow(flow_dir, root)
    for name, value in figures(folder, flow_dir, root, pdk_root).items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        if not os.environ.get("PDK_ROOT"):
            raise MeasureError("PDK_ROOT is not set")
        main(os.environ["SIGNOFF_DIR"], os.getcwd(), os.environ["PDK_ROOT"])
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

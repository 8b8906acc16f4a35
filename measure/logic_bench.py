import os
import re
import subprocess
import sys
from pathlib import Path

from measure.figures import FIGURE_LINE, MeasureError, print_figure, to_number

SOURCES = (
    "model/adc_params.sv",
    "model/cdac_model.sv",
    "model/comparator_model.sv",
    "model/adc_model.sv",
    "rtl/sar_ctrl.sv",
)
TESTBENCHES = {
    "logic_tb": "benches/logic_tb.sv",
    "logic_reset_tb": "benches/logic_reset_tb.sv",
}
NOMINAL = "tests/cases/adc_nominal.params"
EXACT = "tests/cases/adc_exact_thresholds.params"

# run, testbench, parameter file, plusargs
RUNS = (
    ("conversion", "logic_tb", NOMINAL, ()),
    ("thresholds", "logic_tb", EXACT, ("+thresholds",)),
    ("reset", "logic_reset_tb", NOMINAL, ()),
)
PRINTED = {
    "logic_tb": ("checks", "failures", "worst_error_lsb"),
    "logic_reset_tb": ("looks", "unknown_outputs", "checks", "failures"),
}
COUNTS = ("checks", "failures", "looks", "unknown_outputs")
TROUBLE = re.compile(r"^\s*(FATAL|ERROR)\b|\berror:|\bsorry:", re.IGNORECASE)


def read_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if TROUBLE.search(line):
            raise MeasureError(f"{where}: {line.strip()}")
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"{where}: garbled figure line {line!r}")
        if name in values:
            raise MeasureError(f"{where}: {name} printed twice")
        value = to_number(match.group(2), where)
        if name in COUNTS and (value < 0 or value != int(value)):
            raise MeasureError(f"{where}: {name} = {match.group(2)} is not a count")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    if values["checks"] == 0:
        raise MeasureError(f"{path}: the testbench reached no check")
    if values.get("looks", 1) == 0:
        raise MeasureError(f"{path}: the reset test looked at no output")
    return values


def figures(results):
    """Combine the runs' figures; results maps each run of RUNS to its read log."""
    missing = [run for run, _, _, _ in RUNS if run not in results]
    if missing:
        raise MeasureError(f"no result from {', '.join(missing)}")
    return {
        "failures": sum(values["failures"] for values in results.values()),
        "checks": sum(values["checks"] for values in results.values()),
        "worst_error_lsb": max(results[run]["worst_error_lsb"] for run in ("conversion", "thresholds")),
        "unknown_outputs": results["reset"]["unknown_outputs"],
        "looks": results["reset"]["looks"],
    }


def simulate(command, folder, log_name):
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = Path(folder) / log_name
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {run.returncode}, see {log}")
    return log


def main(folder, root):
    folder, root = Path(folder), Path(root)
    sources = [str(root / source) for source in SOURCES]

    # COMPILE
    # From the sources in the root, never from build/, so that a patched
    # copy of the RTL is what runs.
    for name, testbench in TESTBENCHES.items():
        command = ["iverilog", "-g2012", "-o", f"{name}.vvp", *sources, str(root / testbench)]
        simulate(command, folder, f"{name}.compile.log")

    # RUN
    results = {}
    for run, name, parameters, plusargs in RUNS:
        command = ["vvp", "-n", f"{name}.vvp", f"+adc_params={root / parameters}", *plusargs]
        log = simulate(command, folder, f"{run}.log")
        results[run] = read_log(log, PRINTED[name])

    for name, value in figures(results).items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.getcwd())
    except (MeasureError, KeyError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.figures import FIGURE_LINE, MeasureError, to_number
from measure.loop_break import broken_copy

DECK = Path("benches/lna_stb.sp")
REQUIRED = ("phase_margin_deg", "settle_margin_deg")
PRINTED = REQUIRED + ("pm_ecg_deg", "pm_emg_deg", "crossing_ecg_hz", "crossing_emg_hz",
                      "crossing_settle_hz", "out_settle_v")
NGSPICE_ERROR = re.compile(r"^\s*error\b|could not find|singular matrix|timestep too small", re.IGNORECASE)


def compose(folder, header, netlist):
    (folder / "lna_loop.spice").write_text(broken_copy(Path(netlist).read_text()))
    title, body = DECK.read_text().split("\n", 1)
    deck = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    (folder / "run.sp").write_text(deck)


def figures(log):
    found = []
    for line in log.splitlines():
        if NGSPICE_ERROR.search(line):
            raise MeasureError(f"ngspice: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in PRINTED:
            found.append((match.group(1), to_number(match.group(2), "run.log")))
    names = {name for name, _ in found}
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise MeasureError(f"run.log has no {', '.join(missing)}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    compose(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode}, see {folder / 'run.log'}")
    for name, value in figures(run.stdout):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"lna_stb: {error}", file=sys.stderr)
        sys.exit(1)

"""OpenSTA runs of the controller's netlists, and the first reading of their reports."""

import re
import subprocess
from pathlib import Path

from .figures import MeasureError


def run(script, folder, report, what):
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=folder, timeout=600)
    report = Path(report)
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"OpenSTA failed {what}, see {report}")
    return report


def read_report(report):
    """The report's text; a missing report or one that holds an error fails."""
    report = Path(report)
    if not report.is_file():
        raise MeasureError(f"{report} is missing")
    text = report.read_text()
    if re.search(r"^Error", text, re.MULTILINE):
        raise MeasureError(f"{report} reports an error")
    return text

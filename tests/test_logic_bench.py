import sys
from pathlib import Path

import pytest

from measure import logic_bench
from measure.figures import MeasureError

CONVERSION = "checks = 2576\nfailures = 3\nworst_error_lsb = 1.4900\nlogic_tb.sv:144: $finish called\n"
THRESHOLDS = "checks = 1025\nfailures = 0\nworst_error_lsb = 0.5000\n"
RESET = "looks = 2020\nunknown_outputs = 7\nchecks = 68\nfailures = 1\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def results(tmp_path, conversion=CONVERSION, thresholds=THRESHOLDS, reset=RESET):
    return {
        "conversion": logic_bench.read_log(write(tmp_path, "conversion.log", conversion), logic_bench.PRINTED["logic_tb"]),
        "thresholds": logic_bench.read_log(write(tmp_path, "thresholds.log", thresholds), logic_bench.PRINTED["logic_tb"]),
        "reset": logic_bench.read_log(write(tmp_path, "reset.log", reset), logic_bench.PRINTED["logic_reset_tb"]),
    }


def test_known_answer(tmp_path):
    figures = logic_bench.figures(results(tmp_path))
    assert figures == {
        "failures": 4,
        "checks": 3669,
        "worst_error_lsb": pytest.approx(1.49),
        "unknown_outputs": 7,
        "looks": 2020,
    }


def test_worst_error_in_either_run(tmp_path):
    swapped = results(tmp_path, conversion=CONVERSION.replace("1.4900", "0.4900"),
                      thresholds=THRESHOLDS.replace("0.5000", "1.5000"))
    assert logic_bench.figures(swapped)["worst_error_lsb"] == pytest.approx(1.5)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.read_log(tmp_path / "absent.log", logic_bench.PRINTED["logic_tb"])


@pytest.mark.parametrize("text", [
    "checks = 2576\nworst_error_lsb = 0.49\n",                       # no failures line
    "checks = 2576\nfailures = none\nworst_error_lsb = 0.49\n",      # not a number
    "checks = 2576\nfailures = 0 0\nworst_error_lsb = 0.49\n",       # two values
    "checks = 2576\nfailures = 0.5\nworst_error_lsb = 0.49\n",       # not a count
    "checks = 2576\nfailures = 0\nfailures = 0\nworst_error_lsb = 0.49\n",
    "checks = 0\nfailures = 0\nworst_error_lsb = 0.49\n",            # no check reached
    "FATAL: model/adc_params.sv:30: vref is missing\nchecks = 1\nfailures = 0\nworst_error_lsb = 0.49\n",
])
def test_garbled_log_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        logic_bench.read_log(write(tmp_path, "conversion.log", text), logic_bench.PRINTED["logic_tb"])


def test_reset_test_without_looks_fails(tmp_path):
    with pytest.raises(MeasureError):
        results(tmp_path, reset=RESET.replace("looks = 2020", "looks = 0"))


def test_missing_run_fails(tmp_path):
    partial = results(tmp_path)
    del partial["thresholds"]
    with pytest.raises(MeasureError):
        logic_bench.figures(partial)


def test_failed_simulator_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.simulate([sys.executable, "-c", "import sys; sys.exit(1)"], tmp_path, "run.log")
    assert (tmp_path / "run.log").is_file()


# PARAMETER FILE
# The model itself must stop on a bad parameter file, so the bench runs no
# conversion on made-up values.

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def reset_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    sources = [str(ROOT / source) for source in logic_bench.SOURCES]
    command = ["iverilog", "-g2012", "-o", "bench.vvp", *sources, str(ROOT / logic_bench.TESTBENCHES["logic_reset_tb"])]
    logic_bench.simulate(command, folder, "compile.log")
    return folder


def nominal_with(tmp_path, old, new):
    text = (ROOT / logic_bench.NOMINAL).read_text()
    assert old in text
    return write(tmp_path, "adc.params", text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("cap_top 1.5e-13", "# cap_top left out"),
    ("vref 1.2", "vref 1.2V"),
    ("cap_b3 3.84e-14", "cap_b3"),
    ("noise_seed 1", "noise_seed 1.5"),
    ("vcm 0.6", "vcm 0.6\nvcm 0.6"),
])
def test_bad_parameter_file_stops_the_model(reset_bench, tmp_path, old, new):
    path = nominal_with(tmp_path, old, new)
    with pytest.raises(MeasureError):
        logic_bench.simulate(["vvp", "-n", "bench.vvp", f"+adc_params={path}"], reset_bench, "run.log")
    assert "FATAL" in (reset_bench / "run.log").read_text()


def test_missing_parameter_file_stops_the_model(reset_bench, tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.simulate(["vvp", "-n", "bench.vvp", f"+adc_params={tmp_path / 'absent.params'}"], reset_bench, "run.log")


def test_nominal_parameter_file_runs(reset_bench):
    log = logic_bench.simulate(["vvp", "-n", "bench.vvp", f"+adc_params={ROOT / logic_bench.NOMINAL}"], reset_bench, "run.log")
    values = logic_bench.read_log(log, logic_bench.PRINTED["logic_reset_tb"])
    assert values["unknown_outputs"] == 0 and values["failures"] == 0

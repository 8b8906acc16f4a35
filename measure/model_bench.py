"""Block runs at the corner and sample, then the real-number model of the converter and the channel."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import channel_post, spectrum
from .figures import FIGURE_LINE, MeasureError, print_figure, read_table, to_number

BOLTZMANN = 1.380649e-23
TOP_UNITS = 1228        # sampled units on TOP: 1023 binary, 1 dummy, two ranges of 102
RANGE_UNITS = 102

# deck, the figures it must give, whether it tags them as parameters
BLOCK_RUNS = {
    "lna": ("benches/model_lna.sp", ("gain_db", "fl_hz", "fh_hz", "out_dc_v", "noise_density_v"), True),
    "driver": ("benches/model_driver.sp", ("points",), True),
    "cdac": ("benches/model_cdac.sp",
             tuple(f"share_b{bit}" for bit in range(10)) + ("share_sampled", "share_range_high", "unit_f"), True),
    "comparator": ("benches/model_comparator.sp", ("trip_v",), True),
    "comparator_noise": ("benches/comparator_noise.sp", ("noise_mv",), False),
}
MODEL_SOURCES = (
    "model/adc_params.sv",
    "model/cdac_model.sv",
    "model/comparator_model.sv",
    "model/adc_model.sv",
    "model/electrode_source.sv",
    "model/lna_model.sv",
    "model/driver_model.sv",
    "rtl/sar_ctrl.sv",
    "benches/model_tb.sv",
)

# SNDR ROW
# -1 dBFS of the 0.1 to 1.1 V range, 51 periods in 4096 conversions at 8 kS/s.
CLK_HZ = 128e3
SAMPLE_HZ = CLK_HZ / 16
POINTS = 4096
TONE_BIN = 51
SKIP = 2
FULL_SCALE_V = 1.0
SNDR_TONE = {
    "clk_hz": CLK_HZ,
    "conversions": SKIP + POINTS,
    "tone_v": 0.5 * FULL_SCALE_V * 10 ** (-1 / 20),
    "tone_hz": TONE_BIN * SAMPLE_HZ / POINTS,
    "center_v": 0.6,
}

# CHANNEL TONE
# The channel bench's electrode tone: 1.5 mV at 400 Hz on a 300 mV offset, 20 conversions.
CHANNEL_TONE = {
    "clk_hz": CLK_HZ,
    "conversions": SKIP + 20,
    "tone_v": 1.5e-3,
    "tone_hz": 400.0,
    "offset_v": 0.3,
}

PARAMETER_LINE = re.compile(r"^parameter\s+(.*)$")
NGSPICE_ERROR = re.compile(r"^\s*error\b|could not find|singular matrix|timestep too small|no such vector",
                           re.IGNORECASE)


# BLOCK RUNS
def read_block_log(text, required, tagged, where):
    """Figures of one block run, from 'parameter name = value' lines where the deck tags them."""
    found = {}
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise MeasureError(f"{where}: ngspice: {line.strip()}")
        if tagged:
            match = PARAMETER_LINE.match(line)
            if not match:
                continue
            line = match.group(1)
        match = FIGURE_LINE.match(line)
        if tagged and not match:
            raise MeasureError(f"{where}: unparsed line {line!r}")
        if not match or match.group(1) not in required:
            continue
        if tagged and match.group(1) in found:
            raise MeasureError(f"{where}: {match.group(1)} printed twice")
        found[match.group(1)] = to_number(match.group(2), where)
    missing = [name for name in required if name not in found]
    if missing:
        raise MeasureError(f"{where} has no {', '.join(missing)}")
    return found


def run_block(folder, root, name, header, netlist):
    deck, required, tagged = BLOCK_RUNS[name]
    title, body = (root / deck).read_text().split("\n", 1)
    # the run's netlist stands in for the deck's own copies of the cells, as in signoff's decks
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include cells/"))
    (folder / f"{name}.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on {deck}, see {log}")
    return read_block_log(run.stdout, required, tagged, str(log))


# PARAMETERS
def array_values(cdac):
    """Capacitances in farads from each plate's share of everything on TOP."""
    total = TOP_UNITS * cdac["unit_f"] / cdac["share_sampled"]
    bits = [cdac[f"share_b{bit}"] * total for bit in range(10)]
    high = cdac["share_range_high"] * total
    low_and_dummy = cdac["share_sampled"] * total - sum(bits) - high
    if min(bits) <= 0 or low_and_dummy <= 0:
        raise MeasureError("the array's shares do not add up")
    values = {f"cap_b{bit}": bits[bit] for bit in range(10)}
    values.update({
        "cap_range_high": high,
        # the low range plate and the dummy always share one bottom plate, so only their sum counts
        "cap_range_low": low_and_dummy * RANGE_UNITS / (RANGE_UNITS + 1),
        "cap_dummy": low_and_dummy / (RANGE_UNITS + 1),
        "cap_top": (1 - cdac["share_sampled"]) * total,
    })
    return values


def parameters(blocks, vref, kelvin, seed):
    array = array_values(blocks["cdac"])
    sampled_f = TOP_UNITS * blocks["cdac"]["unit_f"]
    converter = {"vref": vref, "vcm": vref / 2, **array,
                 # the comparator keeps a bit when TOP_REF - TOP exceeds its trip point
                 "comparator_offset_v": -blocks["comparator"]["trip_v"],
                 "comparator_noise_v": blocks["comparator_noise"]["noise_mv"] * 1e-3,
                 "noise_seed": 10 * seed + 1}
    chain = {"lna_gain": 10 ** (blocks["lna"]["gain_db"] / 20),
             "lna_f_low_hz": blocks["lna"]["fl_hz"],
             "lna_f_high_hz": blocks["lna"]["fh_hz"],
             "lna_rest_v": blocks["lna"]["out_dc_v"],
             "lna_noise_density_v": blocks["lna"]["noise_density_v"],
             "ktc_rms_v": math.sqrt(BOLTZMANN * kelvin / sampled_f),
             "lna_seed": 10 * seed + 2,
             "driver_seed": 10 * seed + 3}
    return converter, chain


def write_values(path, values):
    path.write_text("".join(f"{name} {value:.10g}\n" for name, value in values.items()))
    return path


# MODEL RUNS
def simulate(command, folder, log_name):
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / log_name
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*(FATAL|ERROR)\b", run.stdout, re.MULTILINE):
        raise MeasureError(f"{command[0]} failed, see {log}")
    return run.stdout


def run_model(folder, top, name, stimulus, converter, chain):
    arguments = [
        f"+stimulus={write_values(folder / f'{name}.stimulus', stimulus).name}",
        f"+blocks={write_values(folder / f'{name}.blocks', chain).name}",
        f"+adc_params={write_values(folder / f'{name}.adc', converter).name}",
        "+driver_table=driver_transfer.txt",
        f"+codes={name}.codes",
    ]
    simulate(["vvp", "-n", f"{top}.vvp", *arguments], folder, f"{name}.log")
    rows = read_table(folder / f"{name}.codes", 2, min_rows=stimulus["conversions"])
    if len(rows) != stimulus["conversions"]:
        raise MeasureError(f"{name}: {len(rows)} codes, {stimulus['conversions']:g} expected")
    return [code for _, code in rows[SKIP:]]


def ideal_codes(vref):
    """The ideal quantiser of the model on the same tone, sampled at the conversion rate."""
    phase = 2 * math.pi * TONE_BIN * np.arange(POINTS) / POINTS
    level = SNDR_TONE["center_v"] + SNDR_TONE["tone_v"] * np.sin(phase)
    return np.clip(np.ceil(TOP_UNITS * level / vref - RANGE_UNITS) - 1, 0, 1023)


def budget(converter, chain, static_codes, full_codes, vref):
    """SNDR budget lines in LSB rms: runs for quantisation, static error and total, figures for the rest."""
    tone_hz, lsb_in = SNDR_TONE["tone_hz"], vref / TOP_UNITS
    lsb_top = vref * converter["cap_b0"] / (sum(converter[f"cap_b{bit}"] for bit in range(10))
                                            + converter["cap_range_high"] + converter["cap_range_low"]
                                            + converter["cap_dummy"] + converter["cap_top"])
    quantisation = spectrum.error_rms(ideal_codes(vref), tone_hz, SAMPLE_HZ)
    static_total = spectrum.error_rms(static_codes, tone_hz, SAMPLE_HZ)
    return {
        "quantisation_lsb_rms": quantisation,
        "static_lsb_rms": math.sqrt(max(static_total**2 - quantisation**2, 0.0)),
        "comparator_noise_lsb_rms": converter["comparator_noise_v"] / lsb_top,
        "rest_lsb_rms": chain["ktc_rms_v"] / lsb_in,
        "total_lsb_rms": spectrum.error_rms(full_codes, tone_hz, SAMPLE_HZ),
    }


def main(folder, root, header, netlist, vref, temp, seed):
    folder, root = Path(folder), Path(root)
    blocks = {name: run_block(folder, root, name, header, netlist) for name in BLOCK_RUNS}
    if blocks["driver"]["points"] < 200 or not (folder / "driver_transfer.txt").is_file():
        raise MeasureError("the driver sweep left no transfer table")
    converter, chain = parameters(blocks, vref, temp + 273.15, seed)

    # COMPILE
    # From the sources in the root, never from build/, so that a patched copy is what runs.
    sources = [str(root / source) for source in MODEL_SOURCES]
    for top in ("model_sndr_tb", "model_channel_tb"):
        simulate(["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp", *sources], folder, f"{top}.compile.log")

    # SNDR RUNS
    # The static run leaves out both noise sources, so the error it shows beside
    # quantisation is that of the capacitor values and the driver's transfer.
    quiet = dict(converter, comparator_noise_v=0.0), dict(chain, ktc_rms_v=0.0)
    static_codes = run_model(folder, "model_sndr_tb", "sndr_static", SNDR_TONE, *quiet)
    full_codes = run_model(folder, "model_sndr_tb", "sndr", SNDR_TONE, converter, chain)
    figures = {"sndr_db": spectrum.sndr_db(full_codes, spectrum.coherent_bin(SNDR_TONE["tone_hz"], SAMPLE_HZ, POINTS))}
    figures.update(budget(converter, chain, static_codes, full_codes, vref))

    # CHANNEL TONE
    channel_codes = run_model(folder, "model_channel_tb", "channel", CHANNEL_TONE, converter, chain)
    stimulus = {"tone_v": CHANNEL_TONE["tone_v"], "tone_hz": CHANNEL_TONE["tone_hz"], "sample_hz": SAMPLE_HZ,
                "vref": vref, "skip": 0, "count": len(channel_codes)}
    tone = channel_post.tone_figures(stimulus, list(enumerate(channel_codes)))
    figures["gain_db"] = tone["gain_db"]
    figures["channel_sndr_db"] = tone["sndr_db"]

    # PARAMETERS FOR THE RECORD
    figures.update({
        "lna_gain_db": blocks["lna"]["gain_db"],
        "lna_fl_hz": blocks["lna"]["fl_hz"],
        "lna_fh_hz": blocks["lna"]["fh_hz"],
        "lna_noise_nv_rthz": blocks["lna"]["noise_density_v"] * 1e9,
        "comparator_offset_mv": converter["comparator_offset_v"] * 1e3,
        "comparator_noise_mv": converter["comparator_noise_v"] * 1e3,
        "top_units": 1 / blocks["cdac"]["share_b0"],
    })
    for name, value in figures.items():
        print_figure(name, value)


def seed_of(text):
    """The sample's seed; a nominal run has none and draws its noise from seed 0."""
    return int(text) if text.strip() else 0


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.getcwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
             float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_TEMP"]), seed_of(os.environ["SIGNOFF_SEED"]))
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

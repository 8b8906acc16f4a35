import math

import numpy as np
import pytest

from measure import model_bench
from measure.figures import MeasureError

UNIT_F = 4.8e-15
TOP_UNITS_WITH_PARASITIC = 1260     # 1228 sampled units and 32 of top-plate parasitic


def nominal_shares():
    shares = {f"share_b{bit}": 2**bit / TOP_UNITS_WITH_PARASITIC for bit in range(10)}
    shares.update({
        "share_sampled": 1228 / TOP_UNITS_WITH_PARASITIC,
        "share_range_high": 102 / TOP_UNITS_WITH_PARASITIC,
        "unit_f": UNIT_F,
    })
    return shares


def blocks(trip_v=1e-3, noise_mv=0.3):
    return {
        "cdac": nominal_shares(),
        "comparator": {"trip_v": trip_v},
        "comparator_noise": {"noise_mv": noise_mv},
        "lna": {"gain_db": 40.0, "fl_hz": 0.01, "fh_hz": 3000.0, "out_dc_v": 0.79, "noise_density_v": 6e-8},
    }


# BLOCK LOGS
def test_tagged_figures_are_read():
    text = "gain_db = 12\nparameter gain_db = 39.9\nparameter fl_hz = 0.002\n"
    assert model_bench.read_block_log(text, ("gain_db", "fl_hz"), True, "lna.log") == {"gain_db": 39.9, "fl_hz": 0.002}


def test_untagged_figure_takes_the_last_line():
    text = "noise_mv             =  9.0e-01\nnoise_mv = 0.21\n"
    assert model_bench.read_block_log(text, ("noise_mv",), False, "noise.log") == {"noise_mv": 0.21}


@pytest.mark.parametrize("text", [
    "parameter gain_db = 39.9\n",                                    # fl_hz missing
    "gain_db = 39.9\nfl_hz = 0.002\n",                               # untagged where tags are needed
    "parameter gain_db = 39.9\nparameter fl_hz = nan\n",             # garbled value
    "parameter gain_db = 39.9\nparameter gain_db = 39.8\nparameter fl_hz = 1\n",
    "parameter gain_db = 39.9\nparameter fl_hz = 1\nError: no such vector out\n",
    "parameter gain_db = 39.9\nparameter fl_hz = 1\nparameter fl_hz undecided\n",   # unparsed tag
])
def test_bad_block_log_fails(text):
    with pytest.raises(MeasureError):
        model_bench.read_block_log(text, ("gain_db", "fl_hz"), True, "lna.log")


# PARAMETERS
def test_array_values_from_shares():
    values = model_bench.array_values(nominal_shares())
    assert values["cap_b9"] == pytest.approx(512 * UNIT_F, rel=1e-9)
    assert values["cap_b0"] == pytest.approx(UNIT_F, rel=1e-9)
    assert values["cap_range_high"] == pytest.approx(102 * UNIT_F, rel=1e-9)
    assert values["cap_range_low"] == pytest.approx(102 * UNIT_F, rel=1e-9)
    assert values["cap_dummy"] == pytest.approx(UNIT_F, rel=1e-9)
    assert values["cap_top"] == pytest.approx(32 * UNIT_F, rel=1e-9)


def test_shares_that_do_not_add_up_fail():
    shares = nominal_shares()
    shares["share_b9"] = 0.9
    with pytest.raises(MeasureError):
        model_bench.array_values(shares)


def test_offset_is_the_trip_point_with_its_sign_turned():
    high, _ = model_bench.parameters(blocks(trip_v=1e-3), 1.2, 300.0, 0)
    low, _ = model_bench.parameters(blocks(trip_v=-2e-3), 1.2, 300.0, 0)
    assert high["comparator_offset_v"] == pytest.approx(-1e-3)
    assert low["comparator_offset_v"] == pytest.approx(2e-3)
    assert high["comparator_noise_v"] == pytest.approx(0.3e-3)


def test_ktc_of_the_sampled_array():
    _, chain = model_bench.parameters(blocks(), 1.2, 300.0, 0)
    expected = math.sqrt(1.380649e-23 * 300.0 / (1228 * UNIT_F))
    assert chain["ktc_rms_v"] == pytest.approx(expected, rel=1e-9)
    assert chain["lna_gain"] == pytest.approx(100.0, rel=1e-9)


def test_seeds_differ_between_samples_and_sources():
    first, first_chain = model_bench.parameters(blocks(), 1.2, 300.0, 1)
    second, second_chain = model_bench.parameters(blocks(), 1.2, 300.0, 2)
    seeds = {first["noise_seed"], first_chain["lna_seed"], first_chain["driver_seed"],
             second["noise_seed"], second_chain["lna_seed"], second_chain["driver_seed"]}
    assert len(seeds) == 6


def test_seed_of_a_nominal_run():
    assert model_bench.seed_of("") == 0
    assert model_bench.seed_of("3") == 3
    with pytest.raises(ValueError):
        model_bench.seed_of("three")


# BUDGET
def test_ideal_codes_start_on_a_threshold():
    codes = model_bench.ideal_codes(1.2)
    assert codes[0] == 511                  # 0.6 V lies exactly on the threshold of code 512
    assert codes.min() >= 0 and codes.max() <= 1023


def test_budget_lines():
    converter, chain = model_bench.parameters(blocks(noise_mv=0.5), 1.2, 300.0, 0)
    ideal = model_bench.ideal_codes(1.2)
    rng = np.random.default_rng(5)
    noisy = ideal + rng.standard_normal(len(ideal))
    lines = model_bench.budget(converter, chain, ideal, noisy, 1.2)
    assert lines["quantisation_lsb_rms"] == pytest.approx(1 / math.sqrt(12), abs=0.02)
    assert lines["static_lsb_rms"] == pytest.approx(0.0, abs=1e-9)
    assert lines["total_lsb_rms"] == pytest.approx(math.hypot(1.0, 1 / math.sqrt(12)), rel=0.05)
    # 1 LSB at TOP is VREF / 1260 here
    assert lines["comparator_noise_lsb_rms"] == pytest.approx(0.5e-3 / (1.2 / 1260), rel=1e-6)
    assert lines["rest_lsb_rms"] == pytest.approx(chain["ktc_rms_v"] / (1.2 / 1228), rel=1e-6)


def test_static_error_shows_beside_quantisation():
    converter, chain = model_bench.parameters(blocks(), 1.2, 300.0, 0)
    ideal = model_bench.ideal_codes(1.2)
    phase = 2 * math.pi * model_bench.TONE_BIN * np.arange(len(ideal)) / len(ideal)
    bowed = ideal + np.round(2.0 * np.sin(3 * phase))
    lines = model_bench.budget(converter, chain, bowed, bowed, 1.2)
    assert lines["static_lsb_rms"] == pytest.approx(math.sqrt(2), rel=0.1)

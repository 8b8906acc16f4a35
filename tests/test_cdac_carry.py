import pytest

from measure import cdac_carry
from measure.coupling_post import subcircuit
from measure.figures import MeasureError


def log_of(shares):
    return "\n".join(f"parameter {name} = {value}" for name, value in shares.items()) + "\n"


def ideal_shares(unit=1e-3):
    shares = {f"share_b{bit}": (2 ** bit) * unit for bit in range(10)}
    shares["share_sampled"] = 1228 * unit
    shares["share_range_high"] = 102 * unit
    shares["unit_f"] = 4.8e-15
    return shares


def test_ideal_array_has_no_carry_error():
    errors = cdac_carry.carry_errors(cdac_carry.read_shares(log_of(ideal_shares()), "log"))
    assert all(error == pytest.approx(0.0, abs=1e-9) for error in errors.values())


def test_excess_on_a_low_bit_shows_on_every_carry_above_it():
    shares = ideal_shares()
    shares["share_b3"] += 0.2e-3
    errors = cdac_carry.carry_errors(shares)
    assert errors[9] == pytest.approx(-0.2)
    assert errors[5] == pytest.approx(-0.2)
    shares["share_b9"] += 0.5e-3
    assert cdac_carry.carry_errors(shares)[9] == pytest.approx(0.3)


def test_missing_share_fails():
    shares = ideal_shares()
    del shares["share_b4"]
    with pytest.raises(MeasureError, match="share_b4"):
        cdac_carry.read_shares(log_of(shares), "log")


def test_twice_printed_share_fails():
    with pytest.raises(MeasureError, match="twice"):
        cdac_carry.read_shares(log_of(ideal_shares()) + "parameter share_b1 = 2e-3\n", "log")


NETLIST = "\n".join(
    ["* cdac, extracted by Magic", ".subckt cdac VDD VSS TOP TOP_REF"]
    + [f"X{index} TOP {plate} sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4"
       for index, plate in enumerate(cdac_carry.PLATES)]
    + ["X99 TOP BOT9 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4",
       "C1 bot9 TOP 2f", "C2 TOP bot9 1f", "C3 bot0 TOP_REF 50a", "C4 BOT0 VSS 3f", ".ends"]) + "\n"


def test_line_coupling_sums_both_orders_and_counts_units():
    coupling, units = cdac_carry.line_coupling(subcircuit(NETLIST, "cdac"))
    assert coupling["BOT9"]["TOP"] == pytest.approx(3e-15)
    assert units["BOT9"] == 2
    assert coupling["BOT0"]["TOP_REF"] == pytest.approx(50e-18)
    assert coupling["BOT0"]["TOP"] == 0.0


def test_plate_without_units_fails():
    text = NETLIST.replace("X1 TOP BOT8", "X1 TOP_REF VSS")
    with pytest.raises(MeasureError, match="BOT8"):
        cdac_carry.line_coupling(subcircuit(text, "cdac"))

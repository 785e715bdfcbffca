import dataclasses
import json
import math

import pytest

from tensiondoubler import model, model_blocks
from tensiondoubler.decks import RunError

TINY = 1e-15
# charges and parasitics small enough to leave every figure exact to 1e-9
NONE = 1e-24


def ideal(**changes):
    """A doubler of 200 pF flying and 600 pF hold capacitors at 20 MHz with no parasitic and no overhead."""
    values = dict(vdd_v=1.2, f_clk_hz=20e6, low_divide=10.0, c_fly_f=200e-12, c_hold_f=600e-12, c_top_f=NONE,
                  c_bottom_f=NONE, r_nmos_ohm=1e-3, r_pmos_hi_ohm=1e-3, r_pmos_lo_ohm=1e-3, r_up_hi_ohm=1e-3,
                  r_down_hi_ohm=1e-3, r_up_lo_ohm=1e-3, r_down_lo_ohm=1e-3, dead_plate_s=TINY, dead_gate_s=TINY,
                  q_gate_hi_c=NONE, q_gate_lo_c=NONE, q_shift_vin_hi_c=NONE, q_shift_vin_lo_c=NONE,
                  q_driver_hi_c=NONE, q_driver_lo_c=NONE, q_phase_c=NONE, q_well_c=NONE, i_phase_a=0.0,
                  i_vin_static_a=0.0, i_vout_static_a=0.0, i_nw_static_a=0.0)
    values.update(changes)
    return model.Parameters(**values)


# output impedance

def test_slow_switching_limit_of_an_ideal_doubler():
    # 1 / (2 x 20 MHz x 200 pF)
    figures = model.evaluate(ideal(), 1.2, 1e-3)
    assert figures["rssl_ohm"] == pytest.approx(125.0, rel=1e-9)
    assert figures["rout_ohm"] == pytest.approx(125.0, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(2.4 - 0.125, abs=1e-4)


def test_fast_switching_limit_from_the_switch_resistance():
    # each path conducts half the period, so R_FSL is the sum of the four resistances
    params = ideal(c_fly_f=1e-6, c_hold_f=3e-6, r_nmos_ohm=4.0, r_down_hi_ohm=6.0, r_up_hi_ohm=3.0,
                   r_pmos_hi_ohm=7.0)
    figures = model.evaluate(params, 1.2, 1e-3)
    assert figures["rfsl_ohm"] == pytest.approx(20.0, rel=1e-6)
    assert figures["rout_ohm"] == pytest.approx(20.0, rel=1e-3)


def test_fast_switching_limit_counts_the_conduction_time():
    # delivery through the PMOS in 12.5 of the 25 ns doubles its share
    assert model.r_fsl(10.0, 10.0, 25e-9, 12.5e-9, 20e6) == pytest.approx(30.0, rel=1e-9)
    assert model.r_fsl(10.0, 10.0, 12.5e-9, 25e-9, 20e6) == pytest.approx(30.0, rel=1e-9)


def test_output_at_a_load_from_both_limits():
    # R_SSL 125 ohm and R_FSL 93.75 ohm add as 3, 4, 5 to 156.25 ohm
    params = ideal(r_nmos_ohm=20.0, r_down_hi_ohm=26.875, r_up_hi_ohm=20.0, r_pmos_hi_ohm=26.875)
    figures = model.evaluate(params, 1.08, 1e-3)
    assert figures["rfsl_ohm"] == pytest.approx(93.75, rel=1e-6)
    assert figures["rout_ohm"] == pytest.approx(156.25, rel=1e-6)
    assert figures["vout_v"] == pytest.approx(2.16 - 0.15625, abs=1e-5)
    assert model.evaluate(params, 1.08, 2e-3)["vout_v"] == pytest.approx(2.16 - 0.3125, abs=1e-5)


def test_half_the_flying_capacitance_doubles_the_slow_limit():
    full = model.evaluate(ideal(), 1.2, 1e-3)
    half = model.evaluate(ideal(c_fly_f=100e-12), 1.2, 1e-3)
    assert half["rssl_ohm"] == pytest.approx(2 * full["rssl_ohm"], rel=1e-9)
    assert half["vout_v"] < full["vout_v"] - 0.1


def test_low_range_runs_at_a_tenth_of_the_clock_on_its_own_resistances():
    params = ideal(r_pmos_hi_ohm=5.0, r_pmos_lo_ohm=50.0)
    high = model.evaluate(params, 1.2, 100e-6, range_high=True)
    low = model.evaluate(params, 1.2, 100e-6, range_high=False)
    assert high["rssl_ohm"] == pytest.approx(125.0, rel=1e-9)
    assert low["rssl_ohm"] == pytest.approx(1250.0, rel=1e-9)
    assert high["rfsl_ohm"] == pytest.approx(5.0, rel=1e-3)
    assert low["rfsl_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert low["f_pump_hz"] == pytest.approx(2e6)


def test_a_given_clock_replaces_the_range_rate():
    assert model.evaluate(ideal(), 1.2, 1e-3, f_clk=10e6)["rssl_ohm"] == pytest.approx(250.0, rel=1e-9)
    assert model.evaluate(ideal(), 1.2, 1e-3, range_high=False, f_clk=10e6)["rssl_ohm"] == pytest.approx(2500.0)


def test_top_plate_parasitic_lowers_the_no_load_output():
    # 2 pF against 200 pF takes VIN / 101 off the lift
    figures = model.evaluate(ideal(c_top_f=2e-12), 1.2, 0.0)
    assert figures["vnoload_v"] == pytest.approx(1.2 + 1.2 * 200 / 202, rel=1e-9)


def test_level_shifter_charge_loads_the_output():
    # 5 pC a period at 20 MHz is 100 uA more out of VOUT
    loaded = model.evaluate(ideal(q_gate_hi_c=5e-12), 1.2, 1e-3)
    assert loaded["iout_a"] == pytest.approx(1.1e-3, rel=1e-9)
    assert loaded["vout_v"] == pytest.approx(2.4 - 1.1e-3 * loaded["rout_ohm"], abs=1e-6)


# efficiency

def test_efficiency_of_a_doubler_without_overhead_is_its_voltage_efficiency():
    figures = model.evaluate(ideal(), 1.2, 1e-3)
    assert figures["iin_a"] == pytest.approx(2e-3, rel=1e-6)
    assert figures["eff_pct"] == pytest.approx(100 * figures["vout_v"] / 2.4, rel=1e-6)


def test_plate_parasitics_and_static_currents_add_to_the_input():
    # bottom plates 2 x 20 MHz x 10 pF x 1.2 V = 480 uA; 5 uA from VIN; 1 uA on the well rail counts twice
    figures = model.evaluate(ideal(c_bottom_f=10e-12, i_vin_static_a=5e-6, i_nw_static_a=1e-6), 1.2, 1e-3)
    assert figures["iin_a"] == pytest.approx(2e-3 + 480e-6 + 5e-6 + 2e-6, rel=1e-6)


def test_top_plate_charge_is_lifted_from_vin_to_vout():
    # 2 x 20 MHz x 5 pF x (VOUT - VIN)
    figures = model.evaluate(ideal(c_top_f=5e-12), 1.2, 1e-3)
    expected = 2e-3 + 2 * 20e6 * 5e-12 * (figures["vout_v"] - 1.2)
    assert figures["iin_a"] == pytest.approx(expected, rel=1e-6)


# ripple and its spectrum

def test_ripple_of_an_instant_transfer():
    # I t_dead / CH + I t_on / (C + CH) = 1 mA x 5 ns / 600 pF + 1 mA x 20 ns / 800 pF
    figures = model.evaluate(ideal(dead_gate_s=5e-9), 1.2, 1e-3)
    assert figures["ripple_mv"] == pytest.approx(8.333 + 25.0, rel=2e-3)


def test_switch_resistance_spreads_the_transfer_and_lowers_the_ripple():
    sharp = model.evaluate(ideal(dead_gate_s=5e-9), 1.2, 1e-3)["ripple_mv"]
    spread = model.evaluate(ideal(dead_gate_s=5e-9, r_pmos_hi_ohm=30.0), 1.2, 1e-3)["ripple_mv"]
    assert spread < 0.8 * sharp


def test_spectrum_of_a_sawtooth():
    # no dead time: a sawtooth of 1 mA x 25 ns / 800 pF repeating every half period, so its m-th line sits at
    # 2 m f with Vpp / (pi m), and the odd multiples of the clock are empty
    vpp = 1e-3 * 25e-9 / 800e-12 * 1e3
    lines = model.spectrum(ideal(), 1.2, 1e-3, harmonics=6)
    assert [frequency for frequency, _ in lines] == pytest.approx([20e6 * k for k in range(1, 7)])
    for k, (_, amplitude) in enumerate(lines, 1):
        expected = vpp / (math.pi * k / 2) if k % 2 == 0 else 0.0
        assert amplitude == pytest.approx(expected, rel=5e-3, abs=1e-9)


def test_spectrum_of_the_low_range_sits_at_its_own_rate():
    lines = model.spectrum(ideal(), 1.2, 100e-6, range_high=False, harmonics=2)
    assert lines[1][0] == pytest.approx(4e6)
    assert lines[1][1] == pytest.approx(100e-6 * 250e-9 / 800e-12 * 1e3 / math.pi, rel=5e-3)


# garbled parameters

@pytest.mark.parametrize("name, value", [("c_fly_f", -200e-12), ("c_fly_f", 0.0), ("r_nmos_ohm", math.nan),
                                         ("f_clk_hz", math.inf), ("i_vin_static_a", -1e-6), ("dead_gate_s", 30e-9),
                                         ("q_gate_hi_c", "5p"), ("c_hold_f", None)])
def test_garbled_parameters_fail(name, value):
    with pytest.raises(model.ModelError):
        ideal(**{name: value})


def test_parameters_round_trip_and_a_missing_key_fails(tmp_path):
    path = tmp_path / "model_params.json"
    ideal().to_json(path)
    assert model.Parameters.from_json(path) == ideal()
    values = json.loads(path.read_text())
    del values["c_top_f"]
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError, match="c_top_f"):
        model.Parameters.from_json(path)


def test_unreadable_parameter_files_fail(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text("{\"c_fly_f\": 2e-10,")
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(path)
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(tmp_path / "absent.json")
    path.write_text("[1, 2]")
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(path)


def test_bad_operating_points_fail():
    for vin, load in ((0.0, 1e-3), (1.2, -1e-3), (math.nan, 1e-3)):
        with pytest.raises(model.ModelError):
            model.evaluate(ideal(), vin, load)
    with pytest.raises(model.ModelError):
        model.evaluate(ideal(), 1.2, 1e-3, f_clk=0.0)
    # 15 ns of dead time leaves nothing of a 20 ns half period at 25 MHz
    with pytest.raises(model.ModelError):
        model.evaluate(ideal(dead_gate_s=20e-9), 1.2, 1e-3, f_clk=25e6)


# block-run figures

LOG = """Circuit: tensiondoubler model
r_pmos_hi_ohm       =  1.0e+01
figure r_pmos_hi_ohm 14.5573
figure r_nmos_ohm 9.41012
figure c_top_switches_f 5.55428E-13
"""


def test_figures_are_read_from_a_log():
    figures = model_blocks.read_figures(LOG, ("r_pmos_hi_ohm", "c_top_switches_f"), "log")
    assert figures == {"r_pmos_hi_ohm": 14.5573, "c_top_switches_f": 5.55428e-13}


@pytest.mark.parametrize("text, complaint", [
    (LOG, "r_pmos_lo_ohm"),
    (LOG + "figure r_pmos_lo_ohm \n", "not a number"),
    (LOG + "figure r_pmos_lo_ohm nan\n", "nan"),
    (LOG + "figure r_pmos_lo_ohm 1.0\nfigure r_pmos_lo_ohm 2.0\n", "twice"),
    ("", "r_pmos_lo_ohm"),
])
def test_missing_or_garbled_figures_fail(text, complaint):
    with pytest.raises(RunError, match=complaint):
        model_blocks.read_figures(text, ("r_pmos_hi_ohm", "r_pmos_lo_ohm"), "log")


def block_figures(**changes):
    """Figures as the decks print them at tt, 1.08 V."""
    figures = {
        "switches": {"r_pmos_hi_ohm": 14.56, "r_pmos_lo_ohm": 145.6, "r_nmos_ohm": 9.41, "c_top_switches_f": 5.55e-13},
        "caps": {"c_fly_f": 2.028e-10, "c_bottom_f": 1.2e-12, "c_top_caps_f": 2.2e-13, "c_hold_caps_f": 6.09e-10},
        "driver": {"r_up_hi_ohm": 16.96, "r_down_hi_ohm": 13.27, "r_up_lo_ohm": 169.6, "r_down_lo_ohm": 132.7,
                   "q_driver_one_hi_c": 6.92e-13, "q_driver_one_lo_c": 2.53e-13},
        "lshift": {"q_gate_one_hi_c": 3.79e-12, "q_gate_one_lo_c": 6.54e-13, "q_shift_vin_one_hi_c": 4.3e-13,
                   "q_shift_vin_one_lo_c": 2.15e-13},
        "phases": {"period_s": 5e-8, "dead_plate_s": 3.39e-9, "dead_gate_s": 9.81e-9, "i_phase_a": 6.7e-6,
                   "q_phase_c": 7.9e-13, "q_well_c": 5.5e-13},
        "static": {"rst_n_v": 1.08, "i_vin_static_a": 2.57e-6, "i_vout_static_a": 9.0e-7, "i_nw_static_a": 2.7e-7},
    }
    for name, value in changes.items():
        for deck in figures.values():
            if name in deck:
                deck[name] = value
    return figures


WIRES = {"cwire_v1": 100e-15, "cwire_vout": 200e-15}


def test_parameters_count_both_phases_and_the_wire_loads():
    params = model_blocks.assemble(block_figures(), WIRES, 1.08)
    assert params.f_clk_hz == pytest.approx(20e6)
    assert params.q_gate_hi_c == pytest.approx(7.58e-12)
    assert params.q_driver_lo_c == pytest.approx(5.06e-13)
    assert params.c_top_f == pytest.approx(2.2e-13 + 5.55e-13 + 1e-13)
    assert params.c_hold_f == pytest.approx(6.09e-10 + 2e-13)


def test_a_reset_still_asserted_fails():
    with pytest.raises(RunError, match="RST_N"):
        model_blocks.assemble(block_figures(rst_n_v=0.02), WIRES, 1.08)


def test_a_negative_block_figure_fails():
    with pytest.raises(RunError, match="c_fly_f"):
        model_blocks.assemble(block_figures(c_fly_f=-2e-10), WIRES, 1.08)


def test_wire_loads_are_read_from_the_top_level(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("* top\ncwire_v1 v1 VSS 100f\ncwire_vout VOUT VSS 0.2p\n")
    assert model_blocks.wire_loads(str(path), ("cwire_v1", "cwire_vout")) == pytest.approx(
        {"cwire_v1": 1e-13, "cwire_vout": 2e-13})
    path.write_text("* top\ncwire_v1 v1 VSS 100f\n")
    with pytest.raises(RunError, match="cwire_vout"):
        model_blocks.wire_loads(str(path), ("cwire_v1", "cwire_vout"))
    path.write_text("cwire_v1 v1 VSS big\ncwire_vout VOUT VSS 0.2p\n")
    with pytest.raises(RunError, match="big"):
        model_blocks.wire_loads(str(path), ("cwire_v1", "cwire_vout"))


def test_typical_figures_give_a_model_near_its_budget():
    figures = model.evaluate(model_blocks.assemble(block_figures(), WIRES, 1.08), 1.08, 1e-3)
    assert 120 < figures["rout_ohm"] < 175
    assert dataclasses.asdict(model_blocks.assemble(block_figures(), WIRES, 1.08))["low_divide"] == 10

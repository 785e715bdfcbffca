import math
import os
import types

import numpy as np
import pytest

from tensiondoubler import sweeps

DECK = """tensiondoubler hi_load: a copy for the test
.param vdd=1.2 iload=1m tclk=50n
.tran 0.1n {stop} 0 0.1n
.param vdd={{vdd}}
.param vdd=1.08
.param iload={load}
"""


def write_run(runs, name, bench="hi_load", waves_name="hi_load.txt", load="1m", stop="2u", vout=None, garble=False,
              drawn=None, tclk=None, end=None):
    folder = os.path.join(runs, name, "spec", bench, "tt_run")
    os.makedirs(folder)
    deck = DECK.format(stop=stop, load=load) + (f".param tclk={tclk}\n" if tclk else "")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(runs, f"{name}.log"), "w") as handle:
        handle.write("signoff sim\n")
    time = np.arange(0, (end or sweeps.number(stop)) + 1e-13, 0.1e-9)
    if vout is None:
        vout = 1.99 + 0.005 * np.sin(2 * np.pi * 20e6 * time) + 0.010 * np.sin(2 * np.pi * 40e6 * time)
    load_a = sweeps.number(drawn or load)
    columns = {"time": time, "vout": vout, "vin": np.full_like(time, 1.08), "iin": np.full_like(time, 2.1 * load_a),
               "iload": np.full_like(time, load_a), "v1": np.full_like(time, 2.05), "v2": np.full_like(time, 1.4),
               "nw": np.full_like(time, 2.1), "x1": np.full_like(time, 1.2), "x2": np.full_like(time, 1.1),
               "cw": np.full_like(time, 2.1)}
    with open(os.path.join(folder, waves_name), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for index in range(len(time)):
            handle.write(" ".join(f"{values[index]:.9g}" for values in columns.values()) + "\n")
        if garble:
            handle.write(" ".join(["2.1e-6"] * 10 + ["not-a-number"]) + "\n")
    return folder


def test_deck_parameters_take_the_last_plain_value():
    lines = [".param vdd=1.2 iload=1m tclk=50n", ".param vdd={vdd}", ".param iload=200u", "* .param iload=5m"]
    assert sweeps.deck_parameters(lines) == pytest.approx({"vdd": 1.2, "iload": 200e-6, "tclk": 50e-9})


def test_pump_window_holds_whole_periods():
    high = sweeps.Point("p", "hi_clock", "", "", True, clock_s=25e-9)
    assert sweeps.pump_window(high) == (25e-9, 20)
    high.clock_s = 100e-9
    assert sweeps.pump_window(high) == (100e-9, 5)
    low = sweeps.Point("p", "lo_load", "", "", False, clock_s=50e-9)
    assert sweeps.pump_window(low) == pytest.approx((500e-9, 2))
    high.clock_s = 30e-9
    with pytest.raises(sweeps.SweepError):
        sweeps.pump_window(high)


def test_spectrum_reads_each_harmonic_at_its_own_amplitude():
    time = np.arange(0, 2e-6, 0.05e-9)
    for first, second in ((5e-3, 10e-3), (10e-3, 5e-3)):
        vout = 2.0 + first * np.sin(2 * np.pi * 20e6 * time) + second * np.cos(2 * np.pi * 40e6 * time + 0.3)
        lines = sweeps.ripple_spectrum({"time": time, "vout": vout}, 50e-9, 10, 4)
        assert [f for f, _ in lines] == pytest.approx([20e6, 40e6, 60e6, 80e6])
        assert lines[0][1] == pytest.approx(first * 1e3, rel=1e-3)
        assert lines[1][1] == pytest.approx(second * 1e3, rel=1e-3)
        assert lines[2][1] < 1e-3


def test_spectrum_refuses_a_drifting_window():
    time = np.arange(0, 2e-6, 0.05e-9)
    vout = 1.9 + 0.02 * time / 1e-6
    with pytest.raises(sweeps.measure.MeasureError):
        sweeps.ripple_spectrum({"time": time, "vout": vout}, 50e-9, 10, 4)


def test_point_at_one_milliamp(tmp_path):
    runs = str(tmp_path)
    write_run(runs, "hi_load_1m")
    point = sweeps.read_point(runs, "hi_load_1m.log")
    assert point.failure == ""
    assert point.range_high and point.vin == 1.08 and point.load_a == pytest.approx(1e-3)
    assert point.figures["vout_v"] == pytest.approx(1.99, abs=1e-4)
    assert point.figures["eff_pct"] == pytest.approx(100 * 1.99 / (1.08 * 2.1), rel=1e-3)
    assert point.figures["drop_ohm"] == pytest.approx(170.0, rel=1e-3)
    assert point.figures["well_margin_v"] == pytest.approx(0.05)
    assert point.spectrum[0][1] == pytest.approx(5.0, rel=1e-3)
    assert point.spectrum[1][1] == pytest.approx(10.0, rel=1e-3)


def test_low_range_point_uses_the_divided_clock(tmp_path):
    runs = str(tmp_path)
    write_run(runs, "lo_load_100u", bench="lo", waves_name="lo.txt", load="100u", stop="3u")
    point = sweeps.read_point(runs, "lo_load_100u.log")
    assert point.failure == ""
    assert not point.range_high and point.f_clk == pytest.approx(20e6)
    assert point.figures["drop_ohm"] == pytest.approx(1700.0, rel=1e-3)
    assert point.spectrum == []


def test_a_load_other_than_the_one_set_fails(tmp_path):
    runs = str(tmp_path)
    write_run(runs, "hi_load_1m", drawn="0.5m")
    assert "not the 1000 uA set" in sweeps.read_point(runs, "hi_load_1m.log").failure


def test_a_run_that_stops_short_fails(tmp_path):
    runs = str(tmp_path)
    write_run(runs, "hi_load_2m", load="2m", stop="2u", end=1.5e-6)
    assert "short of 2 us" in sweeps.read_point(runs, "hi_load_2m.log").failure


def test_garbled_and_missing_runs_fail(tmp_path):
    runs = str(tmp_path)
    write_run(runs, "hi_load_1m", garble=True)
    assert "not a number" in sweeps.read_point(runs, "hi_load_1m.log").failure
    with open(os.path.join(runs, "hi_slow_100n.log"), "w") as handle:
        handle.write("error: ngspice stopped: timestep too small\n")
    failure = sweeps.read_point(runs, "hi_slow_100n.log").failure
    assert "0 run decks" in failure and "timestep too small" in failure


def fake_model():
    def evaluate(parameters, vin, load_a, range_high=True, f_clk=None):
        rout = 170.0 if range_high else 1700.0
        return {"vout_v": 2 * vin - load_a * rout, "ripple_mv": 20.0, "eff_pct": 80.0, "iin_a": 2 * load_a,
                "rout_ohm": rout, "rssl_ohm": 120.0, "rfsl_ohm": 120.0}

    def spectrum(parameters, vin, load_a, range_high=True, harmonics=10):
        return [(k * 20e6, 1.0 / k) for k in range(1, harmonics + 1)]

    parameters = types.SimpleNamespace(from_json=lambda path: {"path": path})
    return types.SimpleNamespace(Parameters=parameters, evaluate=evaluate, spectrum=spectrum)


def test_record_lists_points_beside_the_model_and_every_failure(tmp_path, monkeypatch):
    runs = str(tmp_path / "runs")
    write_run(runs, "hi_load_1m")
    write_run(runs, "hi_load_2m", load="2m", garble=True)
    os.makedirs(os.path.join(runs, "model_tt", "spec", "model", "tt"))
    open(os.path.join(runs, "model_tt", "spec", "model", "tt", "model_params.json"), "w").close()
    monkeypatch.setattr(sweeps, "load_model", fake_model)
    record = tmp_path / "sweeps.rst"
    status = sweeps.main(["--runs", runs, "--record", str(record), "--plots", str(tmp_path / "plots")])
    text = record.read_text()
    assert status == 1
    assert "hi_load_1m" in text and "1.9900" in text and "1.9900" in text.split("hi_load_1m")[1].split("\n")[0]
    assert "- hi_load_2m:" in text and "not a number" in text
    assert "- model parameters at ss_hot" in text
    assert sorted(os.listdir(tmp_path / "plots")) == ["sweep_impedance.png", "sweep_load.png", "sweep_spectrum.png"]


def test_missing_runs_folder_fails(tmp_path):
    assert sweeps.main(["--runs", str(tmp_path / "none"), "--record", str(tmp_path / "r.rst"),
                        "--plots", str(tmp_path)]) == 1
    assert not (tmp_path / "r.rst").exists()
    assert math.isnan(sweeps.Point("p", "hi_load", "", "", True).vin)


def test_parameters_are_taken_at_the_sweep_supply(tmp_path):
    runs = str(tmp_path)
    for supply in ("1.08", "1.2"):
        folder = os.path.join(runs, "model_tt", "spec", "model", f"tt_vdd_{supply}")
        os.makedirs(folder)
        with open(os.path.join(folder, "model_params.json"), "w") as handle:
            handle.write(supply)
    model = types.SimpleNamespace(Parameters=types.SimpleNamespace(
        from_json=lambda path: types.SimpleNamespace(vdd_v=float(open(path).read()))))
    found, missing = sweeps.read_parameters(model, runs, 1.08)
    assert found["tt"].vdd_v == 1.08 and set(missing) == {"ss_hot", "ss_cold", "ff_cold"}
    found, missing = sweeps.read_parameters(model, runs, 1.32)
    assert "tt" not in found and "holds VIN 1.2 V" in missing["tt"] and "holds VIN 1.08 V" in missing["tt"]


def test_load_slope_takes_the_lightest_and_heaviest_runs_in_either_order():
    def point(name, load, vout, kind="hi_load", clock=50e-9):
        return sweeps.Point(name, kind, "", "", True, vin=1.08, load_a=load, clock_s=clock, figures={"vout_v": vout})

    light, middle, heavy = point("a", 200e-6, 2.10), point("b", 1e-3, 1.99), point("c", 2e-3, 1.83)
    other = point("d", 2e-3, 1.5, kind="hi_clock", clock=25e-9)
    for points in ([light, middle, heavy, other], [other, heavy, middle, light]):
        frequency, ohm, first, last = sweeps.load_slope(points)
        assert frequency == pytest.approx(20e6) and ohm == pytest.approx(0.27 / 1.8e-3)
        assert (first.name, last.name) == ("a", "c")
    failed = point("e", 3e-3, 1.0)
    failed.failure = "stopped"
    assert sweeps.load_slope([light, failed]) is None

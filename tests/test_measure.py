import math
from pathlib import Path

import numpy as np
import pytest

from tensiondoubler import idle, measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def waves(name):
    return measure.read_waves(str(CASES / name))


def test_output_ripple_and_efficiency():
    steady = waves("steady.txt")
    assert measure.vout_v(steady, 50e-9, 20) == pytest.approx(2.0, abs=1e-4)
    assert measure.ripple_mv(steady, 50e-9, 20) == pytest.approx(40.0, abs=0.1)
    assert measure.eff_pct(steady, 50e-9, 20) == pytest.approx(100 * 2.0 * 1e-3 / (1.2 * 2e-3), abs=0.05)
    assert measure.iin_ua(steady, 50e-9, 20) == pytest.approx(2000.0, abs=1)


def test_window_longer_than_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.vout_v(waves("steady.txt"), 50e-9, 40)


def test_thin_oxide_stress_takes_the_larger_of_both_devices():
    # v1 - v2 reaches 1.5 V; v2 - VIN only 1.3 V
    assert measure.vgs_max_v(waves("steady.txt")) == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("case", ["wells_v1_high.txt", "wells_v2_high.txt"])
def test_well_margins_in_both_orders(case):
    data = waves(case)
    assert measure.well_margin_v(data) == pytest.approx(-0.3, abs=1e-3)
    assert measure.aux_margin_v(data) == pytest.approx(-0.2, abs=1e-3)


def test_t90_counts_from_the_end_of_the_ramp():
    data = waves("startup.txt")
    assert measure.vout_end_v(data, 50e-9, 20) == pytest.approx(2.0, abs=1e-3)
    assert measure.t90_us(data, 50e-9, 20, 5e-6) == pytest.approx(math.log(10), abs=0.01)


@pytest.mark.parametrize("case, gap", [
    ("phases_even.txt", 2.2),
    ("phases_short_dead.txt", 1.7),
    ("phases_late_segment_b.txt", 0.7),
    ("phases_late_segment_a.txt", 0.7),
    ("phases_early_gate.txt", -1.8),
])
def test_gap(case, gap):
    assert measure.gap_ns(waves(case), 50e-9, 100e-9) == pytest.approx(gap, abs=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(tmp_path / "absent.txt"))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time vout\n0 1.0\n1e-9 1.o\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time vout vin\n0 1.0 1.2\n1e-9 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.well_margin_v(waves("steady.txt"))


def test_command_exits_non_zero_on_missing_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hi", "absent.txt"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_command_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert measure.main(["gap", "phases_short_dead.txt", "--period", "50n", "--skip", "100n"]) == 0
    assert capsys.readouterr().out.strip() == "gap_ns = 1.7"


@pytest.mark.parametrize("case", ["drift_over.txt", "drift_falling.txt"])
@pytest.mark.parametrize("figure", [measure.vout_v, measure.ripple_mv, measure.eff_pct, measure.iin_ua])
def test_drifting_window_is_refused(case, figure):
    # the window's halves differ by 2.4 mV
    with pytest.raises(measure.MeasureError, match="not settled"):
        figure(waves(case), 500e-9, 4)


def test_window_drifting_under_the_limit_is_measured():
    data = waves("drift_under.txt")
    assert measure.vout_v(data, 500e-9, 4) == pytest.approx(2.0, abs=1e-5)
    assert measure.iin_ua(data, 500e-9, 4) == pytest.approx(200.0, abs=0.01)
    assert measure.eff_pct(data, 500e-9, 4) == pytest.approx(100 * 2.0 * 100e-6 / (1.2 * 200e-6), abs=0.01)


def test_logic_current_needs_no_output():
    data = {name: values for name, values in waves("drift_over.txt").items() if name != "vout"}
    assert measure.iin_ua(data, 500e-9, 4, settle=False) == pytest.approx(200.0, abs=0.01)
    with pytest.raises(measure.MeasureError, match="vout"):
        measure.iin_ua(data, 500e-9, 4)


def test_refused_window_prints_no_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert measure.main(["lo", "drift_over.txt", "--period", "500n", "--periods", "4"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "not settled" in printed.err


def test_lo_bench_prints_its_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert measure.main(["lo", "drift_under.txt", "--period", "500n", "--periods", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["vout_v", "ripple_mv", "well_margin_v", "clamp_margin_v"]
    assert float(printed["vout_v"]) == pytest.approx(2.0, abs=1e-5)
    assert float(printed["well_margin_v"]) == pytest.approx(0.1, abs=1e-4)
    # the clamp well sits 0.04 V above VOUT and 0.06 V below NW
    assert float(printed["clamp_margin_v"]) == pytest.approx(0.04, abs=1e-4)


@pytest.mark.parametrize("case", ["pump_x1_high.txt", "pump_x2_high.txt"])
def test_well_pump_pair_stress_in_both_orders(case):
    data = waves(case)
    # 700 ns: a plate 1.8 V above VIN; M1/M2 never pass 1.3 V
    assert measure.vgs_max_v(data) == pytest.approx(1.8, abs=1e-3)
    # before 500 ns only the plates 1.7 V apart
    early = {name: values[data["time"] < 500e-9] for name, values in data.items()}
    assert measure.vgs_max_v(early) == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("case, margin", [("clamp_vin_high.txt", -0.15), ("clamp_vout_high.txt", -0.2),
                                          ("clamp_well_low.txt", -0.18)])
def test_clamp_margin_in_both_orders(case, margin):
    assert measure.clamp_margin_v(waves(case)) == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("vector", ["x1", "x2", "vin"])
def test_stress_without_a_pump_plate_fails(vector):
    data = waves("pump_x1_high.txt")
    del data[vector]
    with pytest.raises(measure.MeasureError, match=vector):
        measure.vgs_max_v(data)


@pytest.mark.parametrize("bench, case, vector", [
    ("hi", "steady.txt", "nw"),
    ("lo", "clamp_vin_high.txt", "v1"),
    ("idle", "steady.txt", "nw"),
    ("ramp", "clamp_vin_high.txt", "v1"),
])
def test_bench_missing_a_vector_exits_non_zero(monkeypatch, capsys, bench, case, vector):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert measure.main([bench, case, "--period", "50n", "--periods", "4"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert f"'{vector}'" in printed.err


def test_ramp_plot_is_small(tmp_path):
    from tensiondoubler import plot_ramp
    (tmp_path / "ramp.txt").write_text((CASES / "ramp_waves.txt").read_text())
    output = tmp_path / "ramp.png"
    assert plot_ramp.main([str(tmp_path), str(output), "--corner", "tt"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


def test_ramp_plot_without_the_well_fails(tmp_path, capsys):
    from tensiondoubler import plot_ramp
    data = waves("ramp_waves.txt")
    del data["nw"]
    names = list(data)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*data.values())]
    (tmp_path / "ramp.txt").write_text("\n".join(lines) + "\n")
    assert plot_ramp.main([str(tmp_path), str(tmp_path / "ramp.png"), "--corner", "tt"]) == 1
    assert "'nw'" in capsys.readouterr().err
    assert not (tmp_path / "ramp.png").exists()


# idle command

DECK = """tensiondoubler trial
.include $ROOT/blocks/td_por.spice
.include $ROOT/blocks/tensiondoubler.spice
.lib /somewhere/cornerMOSlv.lib mos_tt
.param vdd=1.2
vsupply vin 0 {vdd}
rload vin 0 1k
.tran 1n 100n
.control
run
set wr_singlescale
set wr_vecnames
let vin = v(vin)
wrdata out.txt vin
.endc
.end
"""


@pytest.fixture
def files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt td_por VIN RST_N VSS\n.ends td_por\n")
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "tensiondoubler.spice").write_text("* top level\n")
    (tmp_path / "blocks" / "logic_view.spice").write_text(
        "xbuf ck ck_a vin 0 sg13g2_buf_1\n"
        '.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"])\n')
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "logic.vvp").write_text("#! vvp\n")
    deck = tmp_path / "trial.sp"
    deck.write_text(DECK)
    return tmp_path, deck, netlist


def test_deck_takes_corner_and_cells_from_signoff(files):
    folder, deck, netlist = files
    lines = idle.compose(str(deck), "/corner/header.spice", str(netlist), 1.08, str(folder), stop=2e-6).splitlines()
    assert lines[:3] == ["tensiondoubler trial", ".include /corner/header.spice", f".include {netlist}"]
    assert "* top level" in lines
    assert not any("td_por.spice" in line or line.startswith(".lib") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert ".tran 1n 2e-06" in lines
    # the corner's supply comes after the deck's own
    assert lines[-2:] == [".param vdd=1.08", ".end"]


def test_mixed_signal_view_gets_kit_cells_and_a_cosim_link(files, monkeypatch):
    folder, deck, netlist = files
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck.write_text(DECK.replace("tensiondoubler.spice", "logic_view.spice"))
    lines = idle.compose(str(deck), "/corner/header.spice", str(netlist), 1.08, str(folder),
                         directory=str(folder)).splitlines()
    assert lines[3] == ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert '.model logic d_cosim(simulation="ivlng" sim_args=["./cosim1"])' in lines
    assert (folder / "cosim1").resolve() == (folder / "build" / "logic.vvp").resolve()


def test_run_reaching_its_stop_time_is_read(files):
    folder, deck, netlist = files
    text = idle.compose(str(deck), str(netlist), str(netlist), 1.08, str(folder))
    data = idle.simulate(text, "trial", "out.txt", str(folder), 100e-9)
    assert data["vin"][-1] == pytest.approx(1.08)


def test_run_short_of_its_stop_time_fails(files):
    folder, deck, netlist = files
    text = idle.compose(str(deck), str(netlist), str(netlist), 1.08, str(folder))
    with pytest.raises(idle.RunError, match="short of"):
        idle.simulate(text, "trial", "out.txt", str(folder), 200e-9)


def test_simulator_error_fails(files):
    folder, deck, netlist = files
    text = idle.compose(str(deck), str(netlist), str(netlist), 1.08, str(folder)).replace("rload vin 0 1k", "xbad vin 0 absent")
    with pytest.raises(idle.RunError, match="ngspice failed"):
        idle.simulate(text, "trial", "out.txt", str(folder), 100e-9)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert idle.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "SIGNOFF_HEADER" in printed.err


@pytest.mark.parametrize("message", [
    "Error: unknown subckt: xtd.xlogic.xbuf_clk clk_buf clk vin 0 sg13g2_buf_1",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-21: trouble with node \"x\"",
    "Instance: a.xtd.xlogic.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.",
])
def test_simulator_messages_that_void_a_run(message):
    assert idle.FAILURE.search(f"Circuit: trial\n{message}\n")


def test_ordinary_log_passes():
    assert not idle.FAILURE.search("Circuit: trial\nNote: No compatibility mode selected!\nDoing analysis at TEMP = 25\n")



def logic_waves(reset_until=0.5e-6, current=8e-6, pre_until=0.9e-6):
    time = np.linspace(0, 3e-6, 3001)
    vin = np.full_like(time, 1.2)
    rst_n = np.where(time > reset_until, 1.2, 0.0)
    ck = np.where((time % 500e-9) < 250e-9, 1.2, 0.0)
    pre = np.where(time > pre_until, 0.0, 1.2)
    return {"time": time, "vin": vin, "iin": np.full_like(time, current), "rst_n": rst_n, "ck": ck, "pre": pre}


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(idle, "compose", lambda path, *args, **keywords: path)

    def use(circuit, logic):
        runs = {"benches/idle.sp": circuit, "benches/idle_logic.sp": logic}
        monkeypatch.setattr(idle, "simulate", lambda deck, *args: runs[deck])
    return use


def test_idle_adds_the_logic_to_the_circuit(signoff_run, capsys):
    signoff_run(measure.read_waves(str(CASES / "drift_under.txt")), logic_waves())
    assert idle.main([]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["iin_circuit_ua"] == pytest.approx(200.0, abs=0.01)
    assert printed["iin_logic_ua"] == pytest.approx(8.0, abs=0.01)
    assert printed["iin_ua"] == pytest.approx(208.0, abs=0.01)
    assert printed["well_margin_v"] == pytest.approx(0.1, abs=1e-4)


def test_idle_refuses_a_drifting_circuit(signoff_run, capsys):
    signoff_run(measure.read_waves(str(CASES / "drift_over.txt")), logic_waves())
    assert idle.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "not settled" in printed.err


def test_idle_refuses_logic_held_in_reset(signoff_run, capsys):
    signoff_run(measure.read_waves(str(CASES / "drift_under.txt")), logic_waves(reset_until=2e-6))
    assert idle.main([]) == 1
    assert "reset" in capsys.readouterr().err


def test_idle_refuses_a_logic_window_inside_the_start_up(signoff_run, capsys):
    signoff_run(measure.read_waves(str(CASES / "drift_under.txt")), logic_waves(pre_until=1.5e-6))
    assert idle.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "pre is high" in printed.err


def range_waves(fall=True):
    """RANGE rises at 5 us and falls at 7 us; v1 lifts every 500 ns, every 50 ns from 5.3 us to 7.4 us."""
    time = np.arange(0, 9e-6, 1e-9)
    vin = np.full_like(time, 1.2)
    level = (time >= 5e-6) & ((time < 7e-6) | (not fall))
    fast = (time >= 5.3e-6) & (time < 7.4e-6)
    period = np.where(fast, 50e-9, 500e-9)
    phase = np.where(fast, np.mod(time - 5.3e-6, 50e-9), np.mod(time, 500e-9))
    v1 = np.where(phase < 0.5 * period, 2.3, 1.2)
    # a dip before the rise must not count; the least VOUT after it is 1.95 V at 6.2 us
    vout = np.full_like(time, 2.1)
    vout[(time > 2e-6) & (time < 2.1e-6)] = 1.5
    vout[(time > 6.2e-6) & (time < 6.25e-6)] = 1.95
    return {"time": time, "vin": vin, "range": np.where(level, 1.2, 0.0), "vout": vout, "v1": v1,
            "v2": np.full_like(time, 1.2), "nw": vout + 0.05, "x1": vin, "x2": vin}


def test_range_changes():
    result = measure.range_figures(range_waves(), 500e-9, 4)
    assert result["vout_min_v"] == pytest.approx(1.95, abs=1e-6)
    assert result["vout_before_v"] == pytest.approx(2.1, abs=1e-6)
    assert result["rise_us"] == pytest.approx(5.0, abs=0.002)
    assert result["fall_us"] == pytest.approx(7.0, abs=0.002)
    assert result["fast_after_us"] == pytest.approx(0.35, abs=0.002)
    assert result["slow_after_us"] == pytest.approx(0.5, abs=0.002)
    assert result["well_margin_v"] == pytest.approx(-0.75, abs=1e-6)


def test_range_without_a_fall_fails():
    with pytest.raises(measure.MeasureError):
        measure.range_figures(range_waves(fall=False), 500e-9, 4)


def test_range_rising_before_the_low_range_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.range_figures(range_waves(), 500e-9, 12)


def test_transients_known_answer():
    result = measure.transients_figures(waves("transients_steps.txt"))
    assert result["vout_min_v"] == pytest.approx(1.96, abs=1e-6)
    assert result["vout_min_up_edge_high_v"] == pytest.approx(1.97, abs=1e-6)
    assert result["vout_min_down_edge_high_v"] == pytest.approx(1.99, abs=1e-6)
    assert result["vout_min_dip_v"] == pytest.approx(1.5, abs=1e-6)
    assert result["well_margin_v"] == pytest.approx(-0.15, abs=1e-6)
    assert result["clamp_margin_v"] == pytest.approx(-0.2, abs=1e-6)
    assert result["vgs_max_v"] == pytest.approx(1.3, abs=1e-6)


def test_brownout_known_answer():
    result = measure.brownout_figures(waves("transients_brownout.txt"))
    assert result["vout_restart_v"] == pytest.approx(1.95, abs=1e-6)
    assert result["vout_min_up_edge_low_v"] == pytest.approx(1.94, abs=1e-6)
    assert result["vout_min_down_edge_low_v"] == pytest.approx(1.91, abs=1e-6)
    assert result["well_margin_v"] == pytest.approx(-0.2, abs=1e-6)
    assert result["clamp_margin_v"] == pytest.approx(-0.25, abs=1e-6)
    assert result["vgs_max_v"] == pytest.approx(1.4, abs=1e-6)


def test_brownout_without_reset_is_refused():
    with pytest.raises(measure.MeasureError, match="RST_N"):
        measure.brownout_figures(waves("transients_no_reset.txt"))


def test_transients_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        waves("transients_garbled.txt")


def test_transients_missing_event_fails():
    data = waves("transients_steps.txt")
    data["event"] = np.minimum(data["event"], 4)
    with pytest.raises(measure.MeasureError, match="event 5"):
        measure.transients_figures(data)


def test_decks_swapped_are_refused():
    with pytest.raises(measure.MeasureError):
        measure.transients_figures(waves("transients_brownout.txt"))
    data = waves("transients_steps.txt")
    data["event"] = np.where(data["event"] >= 1, data["event"] + 1, 0)
    with pytest.raises(measure.MeasureError):
        measure.brownout_figures(data)


def test_brownout_command_prints_no_figure_without_reset(capsys):
    assert measure.main(["brownout", str(CASES / "transients_no_reset.txt")]) == 1
    assert "vout_restart_v" not in capsys.readouterr().out


def test_transients_least_vout_found_in_the_first_event_too():
    data = waves("transients_steps.txt")
    first = (data["time"] > 1.4e-6) & (data["time"] < 1.6e-6)
    data["vout"] = np.where(first, data["vout"] - 0.1, data["vout"])
    assert measure.transients_figures(data)["vout_min_v"] == pytest.approx(1.87, abs=1e-6)

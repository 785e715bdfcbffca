from pathlib import Path

import numpy as np
import pytest

from tensiondoubler import hi, model_blocks

from test_model import block_figures

ROOT = Path(__file__).parent.parent


def circuit_waves(iin=1.8e-3, drift=0.0):
    time = np.linspace(0, 2e-6, 4001)
    ripple = 0.01 * np.sin(2 * np.pi * time / 50e-9)
    vout = 2.0 + ripple + drift * time / time[-1]
    flat = np.ones_like(time)
    return {"time": time, "vout": vout, "vin": 1.2 * flat, "iin": iin * flat, "iload": 1e-3 * flat,
            "v1": 1.9 * flat, "v2": 2.1 * flat, "nw": 2.3 * flat, "x1": 1.2 * flat, "x2": 2.4 * flat}


def logic_waves(current=10e-6, reset_until=0.3e-6, pre_until=1.5e-6):
    time = np.linspace(0, 2.4e-6, 4801)
    return {"time": time, "vin": np.full_like(time, 1.2), "iin": np.full_like(time, current),
            "rst_n": np.where(time > reset_until, 1.2, 0.0),
            "ck": np.where((time % 50e-9) < 25e-9, 1.2, 0.0),
            "pre": np.where(time > pre_until, 0.0, 1.2)}


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(hi, "compose", lambda path, *args, **keywords: path)

    def use(vdd, circuit, logic=None):
        for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": vdd}.items():
            monkeypatch.setenv(name, value)
        runs = {"benches/hi.sp": circuit, "benches/hi_logic.sp": logic}
        ran = []

        def simulate(deck, *args):
            ran.append(deck)
            return runs[deck]
        monkeypatch.setattr(hi, "simulate", simulate)
        return ran
    return use


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_efficiency_counts_the_logic(signoff_run, capsys):
    ran = signoff_run("1.2", circuit_waves(), logic_waves())
    assert hi.main([]) == 0
    figures = printed_figures(capsys)
    assert sorted(ran) == ["benches/hi.sp", "benches/hi_logic.sp"]
    # 2.0 V x 1 mA over 1.2 V x (1.8 mA + 10 uA)
    assert figures["eff_pct"] == pytest.approx(100 * 2.0e-3 / (1.2 * 1.81e-3), rel=1e-3)
    assert figures["iin_logic_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["vout_v"] == pytest.approx(2.0, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["well_margin_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["vgs_max_v"] == pytest.approx(1.2, abs=1e-6)


def test_logic_current_moves_efficiency_the_right_way(signoff_run, capsys):
    signoff_run("1.2", circuit_waves(), logic_waves(current=100e-6))
    assert hi.main([]) == 0
    assert printed_figures(capsys)["eff_pct"] == pytest.approx(100 * 2.0e-3 / (1.2 * 1.9e-3), rel=1e-3)


def test_other_supplies_run_the_circuit_alone(signoff_run, capsys):
    ran = signoff_run("1.32", circuit_waves())
    assert hi.main([]) == 0
    figures = printed_figures(capsys)
    assert ran == ["benches/hi.sp"]
    assert "eff_pct" not in figures and "err_mv" not in figures and "vout_v" in figures


@pytest.fixture
def block_runs(monkeypatch):
    def use(**changes):
        figures = block_figures(**changes)
        ran = []

        def run_block(name, *args):
            ran.append(name)
            return figures[name], 1e-7
        monkeypatch.setattr(model_blocks, "run_block", run_block)
        return ran
    return use


def test_lowest_supply_compares_the_model(signoff_run, block_runs, capsys):
    ran = signoff_run("1.08", circuit_waves())
    blocks = block_runs()
    assert hi.main([]) == 0
    figures = printed_figures(capsys)
    assert ran == ["benches/hi.sp"]
    assert sorted(blocks) == sorted(model_blocks.DECKS)
    assert figures["err_mv"] == pytest.approx(abs(figures["model_vout_v"] - 2.0) * 1e3, abs=0.02)
    assert 1.9 < figures["model_vout_v"] < 2.1


def test_model_follows_the_block_runs_not_the_circuit(signoff_run, block_runs, capsys):
    signoff_run("1.08", circuit_waves())
    block_runs()
    assert hi.main([]) == 0
    full = printed_figures(capsys)["model_vout_v"]
    signoff_run("1.08", circuit_waves())
    block_runs(c_fly_f=1.014e-10)
    assert hi.main([]) == 0
    half = printed_figures(capsys)
    assert half["model_vout_v"] < full - 0.1
    assert half["err_mv"] > 100


def test_a_failed_block_run_fails_the_bench(signoff_run, block_runs, capsys):
    signoff_run("1.08", circuit_waves())
    block_runs(rst_n_v=0.0)
    assert hi.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "RST_N" in printed.err


def test_logic_in_reset_is_refused(signoff_run, capsys):
    signoff_run("1.2", circuit_waves(), logic_waves(reset_until=2.3e-6))
    assert hi.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "reset" in printed.err


def test_drifting_output_is_refused(signoff_run, capsys):
    signoff_run("1.2", circuit_waves(drift=0.02), logic_waves())
    assert hi.main([]) == 1
    assert "not settled" in capsys.readouterr().err


def test_negative_logic_current_is_refused(signoff_run, capsys):
    signoff_run("1.2", circuit_waves(), logic_waves(current=-10e-6))
    assert hi.main([]) == 1
    assert "positive" in capsys.readouterr().err


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert hi.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err

import math
from pathlib import Path

import pytest

from tensiondoubler import measure

CASES = Path(__file__).parent / "cases"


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

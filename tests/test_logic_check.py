from pathlib import Path

import pytest

from tensiondoubler import logic_check
from tensiondoubler.measure import MeasureError, read_waves

CASES = Path(__file__).parent / "cases"
WINDOW = ["--current-window", "2.7u", "2.95u"]


def failures(name):
    count, _, _ = logic_check.check(read_waves(str(CASES / name)))
    return count


def test_right_sequence_passes(capsys):
    assert failures("logic_right.txt") == 0
    assert logic_check.main([str(CASES / "logic_right.txt"), *WINDOW]) == 0
    printed = capsys.readouterr().out
    assert "failures = 0" in printed
    assert "iin_ua = 8.0000" in printed


def test_right_sequence_reaches_every_step():
    _, _, trace = logic_check.check(read_waves(str(CASES / "logic_right.txt")))
    assert all(logic_check.coverage(trace).values())


@pytest.mark.parametrize("case", ["logic_main_early.txt", "logic_pre_stuck.txt", "logic_no_fast_start.txt",
                                  "logic_ck_undivided.txt"])
def test_one_wrong_output_fails(case, capsys):
    assert failures(case) > 0
    assert logic_check.main([str(CASES / case), *WINDOW]) == 0
    assert "failures = 0" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["logic_garbled.txt", "logic_missing.txt"])
def test_unreadable_waveforms_fail_loudly(case, capsys):
    with pytest.raises(MeasureError):
        read_waves(str(CASES / case))
    assert logic_check.main([str(CASES / case), *WINDOW]) == 1
    assert "failures" not in capsys.readouterr().out


def test_current_window_outside_full_rate_is_refused(capsys):
    assert logic_check.main([str(CASES / "logic_right.txt"), "--current-window", "2.2u", "2.5u"]) == 1
    assert "failures" not in capsys.readouterr().out

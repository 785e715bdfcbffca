import os
from pathlib import Path

import pytest

from tensiondoubler import logic

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

FINISHED = "benches/logic/range_ctrl_tb.sv:176: $finish called at 740545735 (1ps)"
PASSED = f"note 375 rate changes\nchecks = 118484\nfailures = 0\n{FINISHED}\n"


def test_figures_are_read():
    text = f"miss    7712.500 ns: ck is 0, expected 1\n\nchecks = 12\nfailures = 3\n{FINISHED}\n"
    figures, misses = logic.parse(text, ("checks", "failures"))
    assert figures == {"checks": 12, "failures": 3}
    assert misses == ["miss    7712.500 ns: ck is 0, expected 1"]


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n" + FINISHED,
    PASSED.replace("failures = 0", "failures = none"),
    PASSED.replace("failures = 0", "failures = 0\nfailures = 0"),
    PASSED.replace(FINISHED, ""),
    PASSED + "VCD warning: something unexpected\n",
    PASSED.replace("note ", "error: the bench did not end "),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text, ("checks", "failures"))


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def compile_and_run(tmp_path, name, top, sources):
    return logic.run(name, top, [str(path) for path in sources], [], str(tmp_path))


def test_bench_passes_the_rtl(tmp_path, at_root):
    text = compile_and_run(tmp_path, "bench", "range_ctrl_tb", [*logic.BENCH, logic.RTL])
    figures, _ = logic.parse(text, ("checks", "failures"))
    assert figures["failures"] == 0
    assert figures["checks"] > 100000


def test_bench_catches_a_divide_by_eight(tmp_path, at_root):
    source = (ROOT / logic.RTL).read_text()
    assert "phase == 3'd4" in source
    wrong = tmp_path / "range_ctrl.sv"
    wrong.write_text(source.replace("phase == 3'd4", "phase == 3'd3"))
    text = compile_and_run(tmp_path, "bench", "range_ctrl_tb", [*logic.BENCH, wrong])
    figures, misses = logic.parse(text, ("checks", "failures"))
    assert figures["failures"] > 0
    assert any("ck is" in line for line in misses)


def test_reset_test_counts_a_register_without_reset(tmp_path, at_root):
    text = compile_and_run(tmp_path, "reset", "range_ctrl_reset_tb", [*logic.RESET, CASES / "range_ctrl_unreset.sv"])
    figures, misses = logic.parse(text, ("unknown_outputs",))
    assert figures["unknown_outputs"] == 1
    assert any("en_full unknown" in line for line in misses)


def test_reset_test_passes_the_rtl(tmp_path, at_root):
    text = compile_and_run(tmp_path, "reset", "range_ctrl_reset_tb", [*logic.RESET, logic.RTL])
    assert logic.parse(text, ("unknown_outputs",))[0]["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path, at_root):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        compile_and_run(tmp_path, "bench", "range_ctrl_tb", [*logic.BENCH, CASES / "range_ctrl_garbled.sv"])


def test_stale_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "range_ctrl.v").write_text("module range_ctrl; endmodule\n")
    (tmp_path / "rtl" / "range_ctrl.sv").write_text("module range_ctrl; endmodule\n")
    os.utime(tmp_path / "build" / "range_ctrl.v", (1000, 1000))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(logic.LogicError, match="older"):
        logic.views(str(tmp_path))

import pytest

from tensiondoubler import merge_fingers

CASES = "tests/cases/fingers.spice"


def merged(lines):
    text, fingers, devices = merge_fingers.merge(lines)
    return text, fingers, devices


def device_lines(text):
    return {line.split()[0]: line.split() for line in text if line.startswith("X") and "mos" in line.split()[5]}


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_become_one_device():
    with open(CASES) as handle:
        text, fingers, devices = merged(handle.readlines())
    assert (fingers, devices) == (5, 3)
    switch = device_lines(text)["X0"]
    assert switch[1:6] == ["A", "G", "B", "NW", "sg13_hv_pmos"]
    values = parameters(switch)
    assert values["w"] == "12u" and values["ng"] == "3" and values["l"] == "0.4u"
    # areas follow the net each finger has them on, so the reversed finger adds its source area to A
    assert values["ad"] == "13p" and values["as"] == "16p"
    assert values["pd"] == "52u" and values["ps"] == "64u"


def test_other_gate_and_other_finger_width_stay_apart():
    with open(CASES) as handle:
        text, _, _ = merged(handle.readlines())
    devices = device_lines(text)
    assert parameters(devices["X3"])["ng"] == "1"
    assert parameters(devices["X4"])["w"] == "2u"


def test_other_lines_are_kept():
    with open(CASES) as handle:
        text, _, _ = merged(handle.readlines())
    assert "Cw0 A VSS 1.5e-15\n" in text
    assert "X5 A VSS cap_cmim l=10u w=10u\n" in text
    assert text[-1] == ".ends sw\n"


def test_finger_without_areas_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merged(["X0 A G B NW sg13_hv_pmos w=4u l=0.4u\n"])


def test_multiplied_device_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merged(["X0 A G B NW sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=8u l=0.4u ng=2\n"])


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merged(["X0 A G B NW sg13_hv_pmos ad=1q pd=4u as=1p ps=4u w=4u l=0.4u\n"])


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "error" in capsys.readouterr().err


def test_pre_layout_restored_on_every_device():
    with open(CASES) as handle:
        text, _, _ = merge_fingers.merge(handle.readlines(), "1")
    devices = device_lines(text)
    assert {parameters(words)["pre_layout"] for words in devices.values()} == {"1"}
    assert parameters(devices["X0"])["ng"] == "3"


def test_pre_layout_kept_by_default():
    with open(CASES) as handle:
        text, _, _ = merged(handle.readlines())
    assert {parameters(words)["pre_layout"] for words in device_lines(text).values()} == {"0"}


def test_pre_layout_other_value_refused(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([CASES, "-o", str(tmp_path / "out.spice"), "--pre-layout", "2"])

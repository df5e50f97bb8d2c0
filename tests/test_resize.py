import pytest

from exlatch import resize

NETLIST = """\
** sch_path: pair.sch
.subckt pair A Y VDD VSS
XMP_A Y A VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
XMP_B Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN_A Y A VSS VSS sg13_lv_nmos w=0.80u l=0.26u ng=1 m=1
.ends
"""


def run(tmp_path, *rules, source=None):
    if source is None:
        source = tmp_path / "pair.spice"
        source.write_text(NETLIST)
    target = tmp_path / "sized.spice"
    status = resize.main([str(source), str(target), *rules])
    return status, target.read_text() if target.exists() else None


# SIZING

def test_resizes_matching_device(tmp_path):
    status, text = run(tmp_path, "XMP_A=2.00/0.13")
    assert status == 0
    assert text == NETLIST.replace("w=1.50u l=0.13u", "w=2.00u l=0.13u")


def test_splits_device(tmp_path):
    status, text = run(tmp_path, "XMN_A=0.50/0.26x3")
    assert status == 0
    lines = text.splitlines()
    assert lines[4:7] == [f"XMN_A_{index} Y A VSS VSS sg13_lv_nmos w=0.50u l=0.26u ng=1 m=1" for index in range(3)]
    assert lines[:4] == NETLIST.splitlines()[:4]
    assert lines[7:] == [".ends"]


def test_first_rule_wins(tmp_path):
    status, text = run(tmp_path, "XMP_A=1.00/0.13", r"XMP_\w+=0.50/0.13")
    assert status == 0
    assert "XMP_A Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u" in text
    assert "XMP_B Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u" in text


# LIMITS

@pytest.mark.parametrize("size", ["2.00/0.13", "0.15/1.00", "1.50/0.13x2"])
def test_size_at_limit_passes(tmp_path, size):
    assert run(tmp_path, f"XMP_A={size}")[0] == 0


@pytest.mark.parametrize("size", ["2.01/0.13", "0.14/0.13", "1.00/0.12", "1.00/1.01", "2.01/0.13x2"])
def test_size_beyond_limit_fails(tmp_path, capsys, size):
    assert run(tmp_path, f"XMP_A={size}") == (1, None)
    assert len(capsys.readouterr().err.splitlines()) == 1


# BAD INPUT

@pytest.mark.parametrize("rule, message", [
    ("XMP_A 2.00/0.13", "is not PATTERN=W/L"),
    ("XMP_A=wide/0.13", "must be numbers"),
    ("XMP_A=2.00/", "must be numbers"),
    ("XMP_A=2.00/0.13x", "must be numbers"),
    ("XMP_A=2.00/0.13x1.5", "must be numbers"),
    ("XMP_A=2.00/0.13x0", "below 1"),
    ("XMP_(A=2.00/0.13", "missing )"),
    ("XMP_C=2.00/0.13", "matches no device"),
    ("XMP=2.00/0.13", "matches no device"),
])
def test_bad_rule_fails(tmp_path, capsys, rule, message):
    assert run(tmp_path, "XMN_A=0.50/0.26", rule) == (1, None)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and rule in lines[0] and message in lines[0]


def test_missing_source_fails(tmp_path, capsys):
    assert run(tmp_path, "XMP_A=2.00/0.13", source=tmp_path / "absent.spice") == (1, None)
    assert len(capsys.readouterr().err.splitlines()) == 1

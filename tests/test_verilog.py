import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from exlatch.characterize import libparse, verilog
from exlatch.characterize.libparse import LibertyError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "verilog_case.lib"
TESTBENCH = CASES / "verilog_case_tb.v"
FF_CASE = CASES / "verilog_ff.lib"
FF_TESTBENCH = CASES / "verilog_ff_tb.v"
KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def specify(text):
    body = text.split("specify\n", 1)[1].split("endspecify", 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip()]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("verilog")
    assert verilog.main([str(CASE), str(outdir)]) == 0
    return outdir


def compile_verilog(files, output):
    return subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(output)] + [str(f) for f in files],
                          capture_output=True, text=True)


def other_messages(stderr):
    # Icarus Verilog warns that it skips every timing check, and only warns of a repeated primitive.
    return [line for line in stderr.splitlines() if "Timing checks are not supported" not in line]


# TABLE ENTRIES
# Entries are base + 0.01 * row + 0.001 * column, so a swapped index or a neighbouring point
# gives another number.

def test_latch_entries(written):
    assert specify((written / "case_latch.v").read_text()) == [
        "(D => Q) = (0.221, 0.321);",                       # slew row 2, load column 1
        "(posedge GATE => (Q : D)) = (0.423, 0.523);",      # load row 2, slew column 3
        "$setuphold (negedge GATE, posedge D, 0.081, -0.038, notifier,,, delayed_GATE, delayed_D);",
        "$setuphold (negedge GATE, negedge D, 0.082, -0.019, notifier,,, delayed_GATE, delayed_D);",
        "$width (posedge GATE, 0.202, 0, notifier);",
    ]


def test_inverter_entries(written):
    # cell_rise is load first, cell_fall slew first with its own load index
    assert specify((written / "case_inv.v").read_text()) == ["(A => Y) = (0.623, 0.723);"]


def test_nearest_is_in_log_scale():
    assert verilog.nearest([Decimal("0.03"), Decimal("0.25")], 0.1, "case") == 1
    assert verilog.nearest([Decimal("0.001"), Decimal("0.002"), Decimal("0.0105")], 0.005, "case") == 2


def test_nearest_just_past_the_midpoint():
    assert verilog.nearest([Decimal("0.05"), Decimal("0.2")], 0.1, "case") == 0     # a tie takes the lower
    assert verilog.nearest([Decimal("0.05"), Decimal("0.1999")], 0.1, "case") == 1
    assert verilog.nearest([Decimal("0.0501"), Decimal("0.2")], 0.1, "case") == 0


def test_nearest_refuses_a_point_without_log():
    with pytest.raises(verilog.ModelError, match="not positive"):
        verilog.nearest([Decimal("0"), Decimal("0.2")], 0.1, "case")


def unit_library(time_unit, load_unit):
    return libparse.parse(f"""
library (units) {{
  time_unit : "{time_unit}";
  capacitive_load_unit (1,{load_unit});
  lu_table_template (delay_2x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 1000");
    index_2 ("5, 50");
  }}
  cell (unit_inv) {{
    pin (A) {{ direction : input; }}
    pin (Y) {{
      direction : output;
      function : "A'";
      timing () {{
        related_pin : "A";
        cell_rise (delay_2x2) {{ values ("11, 12", "21, 22"); }}
        cell_fall (delay_2x2) {{ values ("31, 32", "41, 42"); }}
      }}
    }}
  }}
}}
""")


def test_units_scale_index_and_values():
    library = unit_library("1ps", "ff")
    units = verilog.library_units(library)
    model = verilog.build_model(library.children("cell")[0], verilog.library_templates(library), units)
    assert verilog.specify_lines(model) == ["    (A => Y) = (0.011, 0.031);"]


def test_conditional_arcs():
    library = libparse.parse("""
library (conditions) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (case_xor) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (scalar) { values ("0.11"); }
        cell_fall (scalar) { values ("0.12"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (scalar) { values ("0.13"); }
        cell_fall (scalar) { values ("0.14"); }
      }
    }
  }
}
""")
    model = verilog.build_model(library.children("cell")[0], {}, verilog.library_units(library))
    assert model.functions == {"Y": "A ^ B"}
    assert verilog.specify_lines(model) == ["    if (~B) (A => Y) = (0.11, 0.12);", "    if (B) (A => Y) = (0.13, 0.14);"]


def test_unknown_units_fail():
    with pytest.raises(verilog.ModelError, match="time_unit"):
        verilog.library_units(unit_library("1us", "pf"))
    with pytest.raises(verilog.ModelError, match="capacitive_load_unit"):
        verilog.library_units(unit_library("1ns", "nf"))


def test_table_of_wrong_size_fails():
    text = (CASES / "verilog_case.lib").read_text().replace(
        '"0.600, 0.601, 0.602, 0.603, 0.604"', '"0.600, 0.601, 0.602, 0.603"')
    library = libparse.parse(text, "short row")
    cell = [group for group in library.children("cell") if group.args == ["case_inv"]][0]
    with pytest.raises(verilog.ModelError, match="5 rows of 5"):
        verilog.build_model(cell, verilog.library_templates(library), verilog.library_units(library))


# FUNCTIONS

@pytest.mark.parametrize("liberty, expected", [
    ("!A", "~A"),
    ("A'", "~A"),
    ("A B", "A & B"),
    ("A*B+C", "(A & B) | C"),
    ("A+B*C", "A | (B & C)"),
    ("A^B*C", "(A ^ B) & C"),
    ("A*B^C", "A & (B ^ C)"),
    ("!(A|B) & 1", "~(A | B) & 1'b1"),
])
def test_expression(liberty, expected):
    assert verilog.liberty_expression(liberty, {"A": "A", "B": "B", "C": "C"}, "case") == expected


@pytest.mark.parametrize("liberty", ["A + Z", "A % B", "(A + B", "A +", "2"])
def test_unreadable_expression_fails(liberty):
    with pytest.raises(verilog.ModelError):
        verilog.liberty_expression(liberty, {"A": "A", "B": "B"}, "case")


# MODULES

def test_header_and_ports(written):
    for name in ("case_latch", "case_inv", "case_fill"):
        lines = (written / f"{name}.v").read_text().splitlines()
        assert lines[0] == "// Generated from verilog_case.lib by exlatch/characterize/verilog.py."
        assert "`timescale 1ns/1ps" in lines
    latch = (written / "case_latch.v").read_text()
    assert "module case_latch (Q, D, GATE);" in latch
    assert re.search(r"output Q;\s+input D;\s+input GATE;", latch)
    fill = (written / "case_fill.v").read_text()
    assert "module case_fill ();" in fill
    assert specify(fill) == []


def test_each_module_compiles_alone_and_together(written, tmp_path):
    files = sorted(written.glob("*.v"))
    assert [file.name for file in files] == ["case_fill.v", "case_inv.v", "case_latch.v"]
    for file in files:
        result = compile_verilog([file], tmp_path / file.stem)
        assert result.returncode == 0 and not other_messages(result.stderr), result.stderr
    result = compile_verilog(files, tmp_path / "all")
    assert result.returncode == 0 and not other_messages(result.stderr), result.stderr


def test_latch_simulates(written, tmp_path):
    lines = specify((written / "case_latch.v").read_text())
    setup_rise = re.search(r"posedge D, ([-\d.]+),", lines[2]).group(1)
    setup_fall = re.search(r"negedge D, ([-\d.]+),", lines[3]).group(1)
    result = subprocess.run(
        ["iverilog", "-g2012", "-gspecify", f"-Pverilog_case_tb.SETUP_RISE={setup_rise}",
         f"-Pverilog_case_tb.SETUP_FALL={setup_fall}", "-o", str(tmp_path / "sim"),
         str(TESTBENCH), str(written / "case_latch.v")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    output = run.stdout.splitlines()
    assert "DONE errors=0" in output, run.stdout
    for step in ("before D to Q delay", "transparent rise", "transparent fall", "hold against fall",
                 "hold against pulse", "setup violation", "lost while closed", "recovered"):
        assert f"ok {step}" in output, run.stdout
    assert sum(line.startswith("violation at") for line in output) == 1, run.stdout


def run_testbench(files, output):
    result = compile_verilog(files, output)
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def test_flip_flop(tmp_path):
    assert verilog.main([str(FF_CASE), str(tmp_path)]) == 0
    model = tmp_path / "case_dff.v"
    assert specify(model.read_text()) == [
        "(posedge CLK => (Q : D)) = (0.31, 0.32);",
        "(posedge CLK => (Q_N : D)) = (0.33, 0.34);",
        "$setup (posedge D, posedge CLK, 0.07, notifier);",
        "$width (negedge CLK, 0.15, 0, notifier);",
    ]
    output = run_testbench([FF_TESTBENCH, model], tmp_path / "sim")
    assert "DONE errors=0" in output, output
    for step in ("first edge", "no falling capture", "rising capture", "hold while high", "clear",
                 "clear over clock", "clear released", "capture after clear", "rise from a lost clock",
                 "clean rise"):
        assert f"ok {step}" in output, output


# BROKEN INPUTS

@pytest.mark.parametrize("case, line", [
    ("verilog_no_brace.lib", 1),
    ("verilog_no_semicolon.lib", 7),
    ("verilog_truncated.lib", 5),
])
def test_garbled_liberty_fails(case, line, tmp_path):
    with pytest.raises(LibertyError, match=rf"{case}:{line}:"):
        verilog.library_models(CASES / case)
    assert verilog.main([str(CASES / case), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("case, what", [
    ("verilog_statetable.lib", "group statetable is not modelled"),
    ("verilog_icg.lib", "clock_gating_integrated_cell is not modelled"),
])
def test_unmodelled_cell_fails(case, what, tmp_path):
    with pytest.raises(verilog.ModelError, match=what):
        verilog.library_models(CASES / case)
    assert verilog.main([str(CASES / case), str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("old, new, what", [
    ('clear : "!RESET_B";', 'clear : "!RESET_B";\n      preset : "!RESET_B";', "clear and preset together"),
    ("timing_type : setup_rising;", "timing_type : recovery_rising;", "timing_type recovery_rising"),
    ("direction : output;", "direction : output;\n      three_state : \"!D\";", "three_state"),
    ("pin (RESET_B) {", "bus (R) {\n    }\n    pin (RESET_B) {", "group bus"),
    ("clocked_on : \"CLK\";", "clocked_on : \"CLK\";\n      clocked_on_also : \"D\";", "clocked_on_also"),
])
def test_unmodelled_part_fails(old, new, what, tmp_path):
    text = FF_CASE.read_text()
    assert old in text
    case = tmp_path / "changed.lib"
    case.write_text(text.replace(old, new, 1))
    with pytest.raises(verilog.ModelError, match=what):
        verilog.library_models(case)


def test_missing_cell_or_file_fails(tmp_path):
    assert verilog.main([str(CASE), str(tmp_path / "out"), "nocell"]) == 1
    assert verilog.main([str(tmp_path / "none.lib"), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


# READER

def test_reader_tree():
    library = libparse.parse("""library (demo) { /* block
   comment */
  time_unit : "1ns" ; // line comment
  capacitive_load_unit (1, pf);
  cell (x) {
    pin (A) { direction : input; function : "say \\"hi\\"";
      values ( \\
        "1, 2", \\
        "3, 4" \\
      );
    }
  }
}
""")
    assert (library.name, library.args, library.attributes["time_unit"]) == ("library", ["demo"], "1ns")
    assert library.complex_values("capacitive_load_unit") == [["1", "pf"]]
    pin = library.children("cell")[0].children("pin")[0]
    assert pin.line == 6
    assert pin.attributes == {"direction": "input", "function": 'say "hi"'}
    assert pin.complex_values("values") == [["1, 2", "3, 4"]]


@pytest.mark.parametrize("text, message", [
    ("library (a) {\n  b : 1;\n  c @ 2;\n}\n", r"<text>:3: unknown token '@'"),
    ("library (a) {\n  b : 1;\n}\n}\n", r"<text>:4: '}' follows"),
    ("library (a) {\n  b (1, 2)\n  c : 1;\n}\n", r"<text>:3: expected ';' or '\{'"),
    ("library (a) {\n  b : 1;\n  /* open\n}\n", r"<text>:3: comment is not closed"),
    ("library (a) {\n  b : \"open;\n}\n", r"<text>:2: string is not closed"),
    ("library (a) {\n  b : 1;\n  b : 2;\n}\n", r"<text>:3: b is given twice"),
    ("library (a) {\n  b (1 2);\n}\n", r"<text>:2: expected ',' or '\)'"),
])
def test_reader_errors(text, message):
    with pytest.raises(LibertyError, match=message):
        libparse.parse(text)


# KIT LIBERTY, read in place

@pytest.fixture(scope="module")
def kit():
    path = os.path.expandvars(KIT_LIBERTY)
    assert os.path.isfile(path), f"kit Liberty {path} not found"
    return libparse.read(path)


def test_kit_latch(kit):
    cell = [group for group in kit.children("cell") if group.args == ["sg13g2_dlhq_1"]][0]
    model = verilog.build_model(cell, verilog.library_templates(kit), verilog.library_units(kit))
    # grid points 0.0966 ns, 0.0234 pF and, for constraints, 0.51636 ns
    assert verilog.specify_lines(model) == [
        "    (D => Q) = (0.276844, 0.246215);",
        "    (posedge GATE => (Q : D)) = (0.250949, 0.251575);",
        "    $setuphold (negedge GATE, posedge D, 0.190985, -0.173159, notifier,,, delayed_GATE, delayed_D);",
        "    $setuphold (negedge GATE, negedge D, 0.033104, -0.0254646, notifier,,, delayed_GATE, delayed_D);",
        "    $width (posedge GATE, 0.852051, 0, notifier);",
    ]


def test_kit_library_is_refused_whole():
    with pytest.raises(verilog.ModelError, match="not modelled"):
        verilog.library_models(os.path.expandvars(KIT_LIBERTY))

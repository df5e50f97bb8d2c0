from pathlib import Path

import pytest

REPORTS = []


def pytest_terminal_summary(terminalreporter):
    """Print what the simulation tests measured, so the figures reach the CI log."""
    for title, lines in REPORTS:
        terminalreporter.section(title)
        for line in lines:
            terminalreporter.write_line(line)


def netlist_of_kind(kind, schematic, cell):
    """The schematic netlist, or the one that signoff extract writes, which must exist."""
    if kind == "schematic":
        return kind, schematic
    extracted = Path(__file__).resolve().parent / "build" / "extracted" / f"{cell}.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing: make test extracts it first (make extract), which needs the layout")
    return kind, extracted

REPORTS = []


def pytest_terminal_summary(terminalreporter):
    """Print what the simulation tests measured, so the figures reach the CI log."""
    for title, lines in REPORTS:
        terminalreporter.section(title)
        for line in lines:
            terminalreporter.write_line(line)

# ------------------------------------------------------------------
# conftest.py : count of libngspice runs in the test session
# ------------------------------------------------------------------
import sys


def pytest_terminal_summary(terminalreporter):
    module = sys.modules.get("utcorr.spice.session")
    instance = getattr(module, "_instance", None) if module else None
    runs = instance.runs if instance is not None else 0
    terminalreporter.write_line(f"libngspice runs in this test session: {runs}")

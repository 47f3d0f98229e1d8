# ------------------------------------------------------------------
# inputs.py : report input errors and signoff figures
# ------------------------------------------------------------------


class ReportError(RuntimeError):
    """A report input that is missing or cannot be read."""


def signoff_figure(report, name):
    """A figure of signoff's report.json, wherever signoff puts its figures."""
    figures = report.get("figures")
    if isinstance(figures, dict) and name in figures:
        value = figures[name]
        if isinstance(value, dict):
            value = value.get("value")
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            return float(value)
    raise ReportError(f"signoff report holds no figure {name}")

# ------------------------------------------------------------------
# mapping.py : contour setup and hold to Liberty positions
# ------------------------------------------------------------------

CONTOURS = ("rise", "fall")
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")

# A contour is named by its captured value. Its setup is measured on the
# leading data edge and its hold on the trailing edge, which has the
# opposite direction, so one contour feeds both constraint tables.
DATA_EDGE = {
    ("rise", "setup"): "rise",
    ("rise", "hold"):  "fall",
    ("fall", "setup"): "fall",
    ("fall", "hold"):  "rise",
}

REFERENCE_SUFFIX = {"rise": "rising", "fall": "falling"}


def _check(name, value, allowed):
    if value not in allowed:
        raise ValueError(f"unknown {name} {value!r}, expected one of {', '.join(allowed)}")


def data_edge(contour, kind):
    _check("contour", contour, CONTOURS)
    _check("constraint kind", kind, KINDS)
    return DATA_EDGE[(contour, kind)]


def constraint_positions(contour):
    _check("contour", contour, CONTOURS)
    return {kind: f"{data_edge(contour, kind)}_constraint" for kind in KINDS}


def timing_type(kind, reference_edge):
    _check("constraint kind", kind, KINDS)
    _check("reference edge", reference_edge, EDGES)
    return f"{kind}_{REFERENCE_SUFFIX[reference_edge]}"


# ------------------------------------------------------------------
# SDF and Verilog names
# ------------------------------------------------------------------

SDF_EDGE = {"rise": "posedge", "fall": "negedge"}
CLOCKED_EDGE = {"rising_edge": "rise", "falling_edge": "fall"}
DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}


def delay_specparam(related_pin, pin, edge, state=None):
    """A delay specparam, with the side state of a conditional arc as a suffix (_B0)."""
    _check("output edge", edge, EDGES)
    suffix = "".join(f"_{side}{level}" for side, level in (state or {}).items())
    return f"tpd_{related_pin}_{pin}_{edge}{suffix}"


def check_specparam(kind, pin, data_edge):
    _check("constraint kind", kind, KINDS)
    _check("data edge", data_edge, EDGES)
    return f"t{kind}_{pin}_{data_edge}"


def check_key(kind, pin, related_pin, reference_edge, data_edge):
    """Liberty table of one part of a setup and hold check on one data edge."""
    _check("data edge", data_edge, EDGES)
    return (pin, related_pin, timing_type(kind, reference_edge), f"{data_edge}_constraint", "")

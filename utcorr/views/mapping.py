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

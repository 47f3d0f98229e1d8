# ------------------------------------------------------------------
# contour_plot.py : picture of one traced contour
# ------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from utcorr.measure import contour  # noqa: E402

SAMPLES = 400


def draw(record, path):
    """Swept points and their cubic, the independent values, the chosen point and the unseen
    points with their interpolated and true holds."""
    contour.check_record(record, f"contour {record.get('contour')!r}")
    points = record["points"]
    setups = np.array([p["setup_ps"] for p in points])
    holds = np.array([p["hold_ps"] for p in points])
    shape = contour.curve(points)
    fine = np.linspace(setups[0], setups[-1], SAMPLES)

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    axes.plot(fine, shape(fine), color="tab:blue", linewidth=1.2,
              label="contour (monotone cubic)")
    axes.plot(setups, holds, "o", color="tab:blue", markersize=4, label="swept points")

    # independent values
    axes.axvline(record["s_ind_ps"], color="grey", linestyle="--", linewidth=0.9)
    axes.axhline(record["h_ind_ps"], color="grey", linestyle="--", linewidth=0.9)
    axes.plot([record["s_ind_ps"]], [record["h_ind_ps"]], "x", color="black", markersize=8,
              label=f"independent ({record['s_ind_ps']:.2f}, {record['h_ind_ps']:.2f}) ps")

    # chosen point
    point = record["point"]
    axes.plot([point["setup_ps"]], [point["hold_ps"]], "*", color="tab:red", markersize=12,
              label=f"{point['policy']} point ({point['setup_ps']:.2f}, "
                    f"{point['hold_ps']:.2f}) ps")

    # unseen points
    replays = record["replay"]
    if replays:
        axes.plot([r["setup_ps"] for r in replays], [r["hold_ps"] for r in replays], "s",
                  markerfacecolor="none", color="tab:orange", markersize=7,
                  label="unseen points, h* interpolated")
        axes.plot([r["setup_ps"] for r in replays], [r["true_hold_ps"] for r in replays], "+",
                  color="tab:green", markersize=9, label="unseen points, true hold")
        top = contour.worst(replays)
        worst_text = f", worst replay error {top['error_ps']:+.2f} ps"
    else:
        worst_text = ""

    axes.set_xlabel("setup skew s (ps)")
    axes.set_ylabel("hold skew h (ps)")
    axes.set_title(f"{record['cell']} {record['pin']} {record['corner']}, {record['contour']} "
                   f"data, slews {record['data_slew_ps']:g}/{record['clock_slew_ps']:g} ps\n"
                   f"f = {record['pushout_fraction']:.2f}, t0 {record['t0_ps']:.2f} ps"
                   f"{worst_text}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return path

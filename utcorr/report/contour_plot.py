# ------------------------------------------------------------------
# contour_plot.py : picture of one traced contour
# ------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from utcorr.views.contour_record import (check_record, curve, hold_arm, judge,  # noqa: E402
                                         setup_arm)

SAMPLES   = 400
LINEAR_PS = 0.5       # the axes are linear within this of the independent values


def _cubic(xs, ys):
    """Samples of an arm's cubic, spaced evenly in the logarithm of the distance from its start
    so that the bend near the start and the long tail both show."""
    offsets = np.geomspace(1e-3, xs[-1] - xs[0], SAMPLES)
    fine = np.concatenate([[xs[0]], xs[0] + offsets])
    return fine, curve(xs, ys)(fine)


def draw(record, path):
    """Both arms with their cubics, the anchors, the chosen point, the unseen points with their
    interpolated and true holds, and the greatest rise. The axes give the margins over the
    independent values, logarithmic above 0.5 ps and linear under it, so that both the arms out
    to G and a dip under an anchor show."""
    check_record(record, f"contour {record.get('contour')!r}")
    judged = judge(record)
    s_ind, h_ind = record["s_ind_ps"], record["h_ind_ps"]

    def margin_s(values):
        return np.asarray(values, dtype=float) - s_ind

    def margin_h(values):
        return np.asarray(values, dtype=float) - h_ind

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)

    # setup arm and hold arm
    points = setup_arm(record)
    xs, ys = [s for s, _ in points], [h for _, h in points]
    fine, holds = _cubic(xs, ys)
    axes.plot(margin_s(fine), margin_h(holds), color="tab:blue", linewidth=1.1,
              label="setup arm (cubic in s)")
    axes.plot(margin_s(xs[:-1]), margin_h(ys[:-1]), "o", color="tab:blue", markersize=3.5)
    points = hold_arm(record)
    xs, ys = [h for _, h in points], [s for s, _ in points]
    fine, setups = _cubic(xs, ys)
    axes.plot(margin_s(setups), margin_h(fine), color="tab:purple", linewidth=1.1,
              label="hold arm (cubic in h)")
    axes.plot(margin_s(ys[1:-1]), margin_h(xs[1:-1]), "o", color="tab:purple", markersize=3.5)

    # anchors and chosen point
    generous = record["generous_ps"]
    axes.plot(margin_s([s_ind, generous]), margin_h([generous, h_ind]), "x", color="black",
              markersize=8, label=f"anchors, s_ind {s_ind:.2f} ps, h_ind {h_ind:.2f} ps, "
                                  f"G {generous:g} ps")
    point = record["point"]
    axes.plot(margin_s([point["setup_ps"]]), margin_h([point["hold_ps"]]), "*", color="tab:red",
              markersize=12, label=f"{point['policy']} point ({point['setup_ps']:.2f}, "
                                   f"{point['hold_ps']:.2f}) ps")

    # unseen points
    replays = record["replay"]
    worst_text = ""
    if replays:
        axes.plot(margin_s([r["setup_ps"] for r in replays]),
                  margin_h([r["hold_ps"] for r in replays]), "s", markerfacecolor="none",
                  color="tab:orange", markersize=7, label="unseen points, h* interpolated")
        axes.plot(margin_s([r["setup_ps"] for r in replays]),
                  margin_h([r["true_hold_ps"] for r in replays]), "+", color="tab:green",
                  markersize=9, label="unseen points, true hold")
        worst_text = f", worst replay error {judged['worst']['error_ps']:+.2f} ps"

    # greatest rise
    top = judged["greatest_rise"]
    if top is not None:
        axes.annotate("", xy=(margin_s([top["upper"][0]])[0], margin_h([top["upper"][1]])[0]),
                      xytext=(margin_s([top["lower"][0]])[0], margin_h([top["lower"][1]])[0]),
                      arrowprops={"arrowstyle": "->", "color": "tab:red", "linewidth": 1.0})
        axes.plot([], [], color="tab:red", linewidth=1.0,
                  label=f"greatest rise {top['rise_ps']:.3f} ps")
    shape = "monotone" if top is None else f"not monotone, greatest rise {top['rise_ps']:.2f} ps"

    axes.set_xscale("symlog", linthresh=LINEAR_PS)
    axes.set_yscale("symlog", linthresh=LINEAR_PS)
    axes.set_xlabel("setup over s_ind, s - s_ind (ps)")
    axes.set_ylabel("hold over h_ind, h - h_ind (ps)")
    axes.set_title(f"{record['cell']} {record['pin']} {record['corner']}, {record['contour']} "
                   f"data, slews {record['data_slew_ps']:g}/{record['clock_slew_ps']:g} ps\n"
                   f"f = {record['pushout_fraction']:.2f}, t0 {record['t0_ps']:.2f} ps, "
                   f"{shape}{worst_text}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return path

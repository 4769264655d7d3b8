import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures import read_figures

LABELS = {
    "dfxtp": "nivora__dfxtp_1, extracted",
    "kit": "sky130_fd_sc_hd__dfxtp_1, SPICE netlist",
    "kit_extracted": "sky130_fd_sc_hd__dfxtp_1, extracted",
}


def fail(message):
    sys.stderr.write("tau plot: %s\n" % message)
    sys.exit(1)


def read_points(path):
    points = {}
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["netlist", "offset_s", "ts_s"]:
        fail("%s does not start with netlist,offset_s,ts_s" % path)
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3:
            fail("%s line %d is not netlist,offset_s,ts_s" % (path, number))
        try:
            offset, ts = float(row[1]), float(row[2])
        except ValueError:
            fail("%s line %d is not netlist,offset_s,ts_s" % (path, number))
        if offset <= 0:
            fail("%s line %d has an offset of %g s, which has no logarithm" % (path, number, offset))
        points.setdefault(row[0], []).append((offset, ts))
    return points


def least_squares(xs, ys):
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def main(argv):
    if len(argv) != 3:
        fail("usage: python studies/tau/plot.py RUN_FOLDER OUT.png")
    folder, out = argv[1], argv[2]
    for name in ("tau_figures.txt", "tau_points.csv"):
        if not os.path.exists(os.path.join(folder, name)):
            fail("no %s in %s; run the tau bench first" % (name, folder))
    figures = read_figures(os.path.join(folder, "tau_figures.txt"), fail)
    points = read_points(os.path.join(folder, "tau_points.csv"))

    try:
        import matplotlib
    except ImportError:
        fail("this Python has no matplotlib; make builds build/venv with it")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.0, 4.6), dpi=110)
    for label, words in LABELS.items():
        if label not in points or len(points[label]) < 3:
            fail("the points file lacks the points of %s" % label)
        name = "tau_%s_ps" % label
        if name not in figures:
            fail("the run printed no figure %s" % name)
        offsets = [offset for offset, _ in points[label]]
        times = [ts * 1e12 for _, ts in points[label]]
        slope, intercept = least_squares([math.log(o) for o in offsets], times)
        if abs(-slope - figures[name]) > 1e-3 * figures[name]:
            fail("the points of %s give tau %.3f ps, the bench printed %.3f ps" % (label, -slope, figures[name]))
        line = axes.plot(offsets, times, "o", label="%s: tau %.1f ps" % (words, figures[name]))[0]
        ends = [min(offsets), max(offsets)]
        axes.plot(ends, [intercept + slope * math.log(o) for o in ends], "-", color=line.get_color())
    axes.set_xscale("log")
    axes.set_xlabel("data-to-clock offset past t0 (s)")
    axes.set_ylabel("settling time ts, CLK 50% to Q 50% (ps)")
    axes.set_title("tau bench at tt: ts against ln(offset), with the fits")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print("tau plot: wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv)

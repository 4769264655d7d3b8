import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures import figure, read_figures

LABELS = {
    "dfxtp": "nivora__dfxtp_1\nextracted",
    "kit": "sky130_fd_sc_hd__dfxtp_1\nextracted",
    "kit_spice": "sky130_fd_sc_hd__dfxtp_1\nSPICE netlist",
    "sync2": "nivora__sync2_1\nextracted",
}
ACTIVITIES = (0, 1)
PARTS = (("cell", "cell supply"), ("clk", "CLK drive"), ("d", "D drive"))
# Six printed digits: half a unit in the sixth digit of each of four figures
SUM_TOLERANCE = 1e-5  # of the four figures' sizes added


def fail(message):
    sys.stderr.write("energy plot: %s\n" % message)
    sys.exit(1)


def bars(figures):
    rows = []
    for label, words in LABELS.items():
        for activity in ACTIVITIES:
            session = "%s_a%d" % (label, activity)
            parts = [figure(figures, "%s_%s_fj" % (session, part), fail) for part, _ in PARTS]
            total = figure(figures, "%s_fj" % session, fail)
            if abs(sum(parts) - total) > SUM_TOLERANCE * (sum(abs(part) for part in parts) + abs(total)):
                fail("%s: cell, CLK and D add up to %.6g fJ, but the total printed is %.6g fJ"
                     % (session, sum(parts), total))
            rows.append((label, activity, parts, total))
    return rows


def main(argv):
    if len(argv) != 3:
        fail("usage: python studies/energy/plot.py RUN_FOLDER OUT.png")
    folder, out = argv[1], argv[2]
    path = os.path.join(folder, "energy_figures.txt")
    if not os.path.exists(path):
        fail("no energy_figures.txt in %s; run the energy bench first" % folder)
    rows = bars(read_figures(path, fail))

    try:
        import matplotlib
    except ImportError:
        fail("this Python has no matplotlib; make builds build/venv with it")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    chart, axes = plt.subplots(figsize=(9.6, 5.2), dpi=110)

    # Bars in pairs, one pair a netlist
    positions = [(len(ACTIVITIES) + 1) * list(LABELS).index(label) + activity for label, activity, _, _ in rows]
    bottoms = [0.0] * len(rows)
    for index, (_, words) in enumerate(PARTS):
        heights = [parts[index] for _, _, parts, _ in rows]
        axes.bar(positions, heights, 0.8, bottom=bottoms, label=words)
        bottoms = [bottom + height for bottom, height in zip(bottoms, heights)]
    top = max(total for _, _, _, total in rows)
    for position, (_, _, _, total) in zip(positions, rows):
        axes.text(position, total + 0.01 * top, "%.1f" % total, ha="center", va="bottom", fontsize=8)

    # Activity under each bar, the netlist under each pair
    axes.set_xticks(positions)
    axes.set_xticklabels(["activity %d" % activity for _, activity, _, _ in rows], fontsize=8)
    for label, words in LABELS.items():
        pair = [position for position, row in zip(positions, rows) if row[0] == label]
        axes.text(sum(pair) / len(pair), -0.1, words, transform=axes.get_xaxis_transform(), ha="center", va="top", fontsize=8)
    axes.set_ylim(0, 1.15 * top)
    axes.set_ylabel("energy per clock cycle (fJ)")
    axes.set_title("energy bench at tt: energy per cycle, cell supply and input drive")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    chart.tight_layout()
    chart.savefig(out)
    print("energy plot: wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv)

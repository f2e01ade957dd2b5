"""Histograms for reports/accuracy.md (make check).

usage: histograms.py ERRORS.CSV OUTDIR CORNER KIT_BAR DIRECT_BAR

Reads the CSV that scripts/check.tcl writes (one row per compared point) and writes one PNG
per kind of table, OUTDIR/accuracy-CORNER-KIND.png: two panels, vs kit and vs direct
off-grid runs, signed relative error (%) on x, points on y, the bar as vertical lines.
Near-zero points (absolute errors) are counted in the title, not plotted. Prints the paths.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

KINDS = ["delay", "transition", "constraint", "capacitance", "power", "leakage"]


def main(path, outdir, corner, kit_bar, direct_bar):
    rows = list(csv.DictReader(open(path)))
    bars = {"kit": float(kit_bar) * 100, "direct": float(direct_bar) * 100}
    for kind in KINDS:
        sel = [r for r in rows if r["family"] == kind]
        if not sel:
            continue
        fig, axes = plt.subplots(1, 2, figsize=(7.0, 2.6), dpi=80)
        for ax, source in zip(axes, ["kit", "direct"]):
            pts = [r for r in sel if r["source"] == source]
            rel = [100 * float(r["err"]) for r in pts if r["mode"] == "rel"]
            nabs = sum(1 for r in pts if r["mode"] == "abs")
            title = "vs %s: %d points" % (source, len(rel))
            if nabs:
                title += " (+%d near zero)" % nabs
            ax.set_title(title, fontsize=9)
            if rel:
                ax.hist(rel, bins=40, color="#4a7ab5")
            else:
                ax.text(0.5, 0.5, "no points", ha="center", va="center", transform=ax.transAxes)
            bar = bars[source]
            label = "bar (per-arc median)" if source == "kit" else "bar (every point)"
            if kind in ("delay", "transition"):
                ax.axvline(bar, color="#c0392b", lw=1, label=label)
                ax.axvline(-bar, color="#c0392b", lw=1)
                ax.legend(fontsize=7, loc="upper left")
            ax.set_xlabel("error (%)", fontsize=8)
            ax.set_ylabel("points", fontsize=8)
            ax.tick_params(labelsize=7)
        fig.suptitle("%s %s" % (corner, kind), fontsize=10)
        fig.tight_layout()
        out = "%s/accuracy-%s-%s.png" % (outdir, corner, kind)
        fig.savefig(out, dpi=80, metadata={"Software": None})
        plt.close(fig)
        print(out)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    main(*sys.argv[1:])

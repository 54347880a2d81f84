import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import BadInput  # noqa: E402

# RECORDS
# Sample 2 is seed 2, the worst ff_hot sample of the whole run. signoff sim cannot run one
# sample alone, so --samples 2 runs seeds 1 and 2 and this takes the second.
COLUMN_RECORD = "column_tt/spec/column/tt"
PEDESTAL_RECORD = "pedestal_ff_hot/spec/pedestal/ff_hot_sample_2"
SETTLE_RECORD = "settle_ss_cold/spec/settle/ss_cold"
EXPECTED = ROOT / "tests/cases/column_expected.txt"
SOURCE = "extracted array"

# SETTLING
TRANSFER = 200e-9            # s, each long transfer on rd0 and rd1
WINDOW = 100e-9              # s, plotted after RD closes
LIMIT_TIME = 20e-9           # s
LIMIT_PCT = 0.2

# FIGURES
SIZE = (6.0, 3.5)            # in
DPI = 100


def read_record(path, names):
    # read_table takes nan and inf as numbers
    table = measure.read_table(path, names)
    for name in names:
        if not all(math.isfinite(value) for value in table[name]):
            raise BadInput(f"{path}: {name} holds a value that is not finite")
    return table


# COLUMN
def column_points(folder, expected_path):
    """Every read against its level, and the first read of each distinct level against the
    line fitted to those reads, as measure.column() takes its INL."""
    names = ["time", "vout", "vcm", "vocm", "rdany", "smp", "rst"]
    table = read_record(Path(folder) / "column.dat", names)
    times = table["time"]
    threshold = max(max(table["smp"]), max(table["rst"])) / 2
    if threshold <= 0:
        raise BadInput("column: the strobe and the reset never rose")
    measure.check_reads(table, measure.crossings(times, table["smp"], threshold), threshold, "column")
    reads = [1000 * v for v in measure.strobe_values(times, table["vout"], table["smp"], threshold)]

    if not Path(expected_path).is_file():
        raise BadInput(f"{expected_path} is missing")
    try:
        expected = measure.read_expected(expected_path)
    except ValueError as error:
        raise BadInput(f"{expected_path}: {error}") from None
    levels = [level for _, _, level, _ in expected]
    if len(reads) != len(levels):
        raise BadInput(f"column: {len(reads)} reads, not the {len(levels)} that {expected_path} lists")

    first = {}
    for level, read in zip(levels, reads):
        first.setdefault(level, read)
    distinct = sorted(first)
    gain, offset = measure.best_fit(distinct, [first[level] for level in distinct])
    residuals = [first[level] - (gain * level + offset) for level in distinct]
    return {"levels": levels, "reads": reads, "distinct": distinct, "residuals": residuals,
            "gain": gain, "offset": offset, "inl": max(map(abs, residuals))}


# PEDESTAL
def pedestal_points(folder, cells=32):
    """One read a cell in cell order, about their mean."""
    read_record(Path(folder) / "pedestal.dat", ["time", "vout", "vcm", "vocm", "smp", "rdany"])
    reads, _, _ = measure.strobe_reads(folder, "pedestal.dat", cells, logic=False)
    mean = sum(reads) / len(reads)
    return {"deviations": [read - mean for read in reads], "mean": mean, "rms": measure.rms_spread(reads)}


# SETTLE
def settling_error(table, line, threshold):
    """Error against the final value, in % of the step, from RD closing to WINDOW after it.
    Before and final are taken where measure.settle() takes them."""
    times, vout = table["time"], table["vout"]
    starts = measure.crossings(times, table[line], threshold, falling=False)
    if len(starts) != 1:
        raise BadInput(f"settle: {line} closed {len(starts)} times, not once")
    start = starts[0]
    before = measure.value_at(times, vout, start - 1e-9)
    final = measure.value_at(times, vout, start + TRANSFER - 5e-9)
    step = final - before
    if abs(step) < 0.1:
        raise BadInput(f"settle: the read on {line} moved the output by under 100 mV")
    offsets = [0.0] + [t - start for t in times if start < t <= start + WINDOW]
    errors = [100 * abs(measure.value_at(times, vout, start + offset) - final) / abs(step) for offset in offsets]
    return {"offsets": offsets, "errors": errors, "step": step}


def settle_points(folder):
    names = ["time", "vout", "vcm", "vocm", "smp", "rd0", "rd1", "rd2", "vra"]
    table = read_record(Path(folder) / "settle.dat", names)
    figures = measure.settle(folder)
    threshold = max(table["smp"]) / 2
    transfers = {line: settling_error(table, line, threshold) for line in ("rd0", "rd1")}

    # the plotted curves must give measure.py's figure
    worst = max(measure.value_at(one["offsets"], one["errors"], LIMIT_TIME) for one in transfers.values())
    if abs(worst - figures["error_pct"]) > 1e-6 + 1e-3 * figures["error_pct"]:
        raise BadInput(f"settle: the curves read {worst:.4f}% at 20 ns, measure.py {figures['error_pct']:.4f}%")
    return {"transfers": transfers, "strobe_ns": figures["rd_to_smp_ns"], "error_pct": figures["error_pct"],
            "strobe_error_pct": figures["strobe_error_pct"]}


# DRAWING
def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(fig)


def draw_column(pyplot, points, path):
    fig, (transfer, linearity) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    ends = [min(points["levels"]), max(points["levels"])]
    transfer.plot(points["levels"], points["reads"], "o", markersize=3, label=f"{len(points['reads'])} reads")
    transfer.plot(ends, [points["gain"] * x + points["offset"] for x in ends], "-", linewidth=1,
                  label=f"best fit, gain {points['gain']:.4f}")
    transfer.set_xlabel("input level (mV)")
    transfer.set_ylabel("read (mV)")
    transfer.legend(fontsize=7)

    linearity.axhline(0, color="0.6", linewidth=0.8)
    linearity.plot(points["distinct"], points["residuals"], "o-", markersize=3, linewidth=0.8)
    linearity.set_xlabel("input level (mV)")
    linearity.set_ylabel("read minus best fit (mV)")
    linearity.set_title(f"INL {points['inl']:.2f} mV, first read of each of {len(points['distinct'])} levels",
                        fontsize=8)
    fig.suptitle(f"Column bench, write-read transfer, tt, {SOURCE}", fontsize=9)
    save(pyplot, fig, path)


def draw_pedestal(pyplot, points, path):
    fig, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    cells = range(len(points["deviations"]))
    rms = points["rms"]
    axes.bar(cells, points["deviations"], width=0.7)
    axes.axhline(0, color="0.6", linewidth=0.8)
    for level in (rms, -rms):
        axes.axhline(level, color="C1", linestyle="--", linewidth=0.8)
    axes.plot([], [], color="C1", linestyle="--", linewidth=0.8, label=f"\u00b1rms, {rms:.3f} mV")
    axes.set_xlabel("cell")
    axes.set_ylabel("pedestal about the mean (mV)")
    axes.set_xlim(-1, len(points["deviations"]))
    axes.legend(fontsize=7)
    axes.set_title(f"Pedestal bench, ff_hot, mismatch sample 2, {SOURCE}\n"
                   f"mean {points['mean']:.2f} mV", fontsize=9)
    save(pyplot, fig, path)


def draw_settle(pyplot, points, path):
    fig, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    bottom = 1e-5
    for (line, transfer), style in zip(points["transfers"].items(), ("-", "--")):
        direction = "rising" if transfer["step"] > 0 else "falling"
        axes.plot([1e9 * t for t in transfer["offsets"]], transfer["errors"], style, linewidth=1,
                  label=f"{line}, {direction} {1000 * abs(transfer['step']):.0f} mV")
    axes.set_yscale("log")
    axes.vlines(1e9 * LIMIT_TIME, bottom, LIMIT_PCT, color="C3", linestyle="--", linewidth=0.8)
    axes.hlines(LIMIT_PCT, 0, 1e9 * LIMIT_TIME, color="C3", linestyle="--", linewidth=0.8)
    axes.plot([1e9 * LIMIT_TIME], [LIMIT_PCT], "o", color="C3", markersize=5, fillstyle="none",
              label=f"limit, {LIMIT_PCT}% at 20 ns")
    axes.axvline(points["strobe_ns"], color="0.3", linestyle=":", linewidth=1,
                 label=f"strobe, {points['strobe_ns']:.1f} ns")
    axes.set_xlim(0, 1e9 * WINDOW)
    axes.set_ylim(bottom, 200)
    axes.set_xlabel("time from RD closing (ns)")
    axes.set_ylabel("error against final value (%)")
    axes.legend(fontsize=7)
    axes.set_title(f"Settle bench, full-scale long transfers, ss_cold, {SOURCE}\n"
                   f"{points['error_pct']:.3f}% at 20 ns, {points['strobe_error_pct']:.3f}% at the strobe",
                   fontsize=9)
    save(pyplot, fig, path)


# MAIN
def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from signoff sim records.")
    parser.add_argument("records", help="folder holding the runs column_tt, pedestal_ff_hot and settle_ss_cold")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--expected", default=str(EXPECTED), help="expected reads of the column bench")
    args = parser.parse_args(argv[1:])
    records = Path(args.records)

    # every record before any plot
    try:
        column = column_points(records / COLUMN_RECORD, args.expected)
        pedestal = pedestal_points(records / PEDESTAL_RECORD)
        settle = settle_points(records / SETTLE_RECORD)
    except BadInput as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    # imported only here, so that the measurements run and fail without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    draw_column(pyplot, column, out / "column_transfer.png")
    draw_pedestal(pyplot, pedestal, out / "pedestal_cells.png")
    draw_settle(pyplot, settle, out / "settle_ss_cold.png")

    print(f"column tt: {len(column['reads'])} reads, gain {column['gain']:.5f}, "
          f"offset {column['offset']:.3f} mV, INL {column['inl']:.3f} mV")
    print(f"pedestal ff_hot sample 2: rms {pedestal['rms']:.4f} mV, mean {pedestal['mean']:.3f} mV, "
          f"widest {max(pedestal['deviations'], key=abs):+.4f} mV")
    print(f"settle ss_cold: {settle['error_pct']:.4f}% at 20 ns, {settle['strobe_error_pct']:.4f}% at the strobe "
          f"{settle['strobe_ns']:.2f} ns after RD")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

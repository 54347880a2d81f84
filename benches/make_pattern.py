import random
import sys
from pathlib import Path

# CLOCK AND SAMPLE TIMING (ns)
PERIOD = 25.0
FIRST_RISE = 5.0             # CLK rising edges at FIRST_RISE + m * PERIOD
LOGIC_DELAY = 2.5            # the logic's clock, CLKL, lags CLK in the drivers
RESET_END = 30.0             # rst_n released between CLK edges 1 and 2
EDGE = 2.0                   # shaper output edge
DIGITAL_EDGE = 0.2
FULL_SCALE = 300.0           # mV differential
CELLS = 32
USAGE = "usage: make_pattern.py OUTDIR"


def rise(m):
    return FIRST_RISE + m * PERIOD


def wrap(line, width=100):
    """SPICE continuation lines."""
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def pwl(points):
    return " ".join(f"{t:.3f}n {v}" for t, v in points)


def shaper_sources(value, first_sample_edge, last):
    """INP and INN of the shaper model: sample k is taken at CLK edge first_sample_edge + k.
    Each level starts 5 ns after the previous sampling edge, once the next cell is connected."""
    inp = [(0.0, round(0.2 + value[0] / 2000, 6))]
    inn = [(0.0, round(0.2 - value[0] / 2000, 6))]
    for k in range(1, last + 1):
        start = rise(first_sample_edge + k - 1) + 5.0
        for points, sign in ((inp, 1), (inn, -1)):
            points.append((start, round(0.2 + sign * value[k - 1] / 2000, 6)))
            points.append((start + EDGE, round(0.2 + sign * value[k] / 2000, 6)))
    return [f"VSHP shp_p 0 pwl({pwl(inp)})", f"VSHN shp_n 0 pwl({pwl(inn)})"]


# COLUMN: THE LOGIC RUNS THE PIPELINE
# Sample k is stamped at the logic's clock edge k (the first with rst_n high is 0) and taken
# at CLK edge k + 1. 1-cell triggers take the even samples 0..30; 3-cell triggers then take
# three samples every six clocks. With latency 2 and a short queue no cell is ever skipped,
# so sample k sits in cell k mod 32, and the second pass writes into cells last read (even)
# or last written by an unread sample (odd).
LATENCY = 2
ONE_CELL = [2 * j for j in range(16)]
THREE_CELL = [32 + 6 * j for j in range(6)]


def column_reads():
    order = [(s, False) for s in ONE_CELL]
    for first in THREE_CELL:
        order += [(first + i, True) for i in range(3)]
    return order


def column_levels(seed=7):
    """Input level of every sample, in mV. Read samples take the 32 levels of full scale."""
    read_samples = [s for s, _ in column_reads()]
    last = max(read_samples) + 2
    value = {}

    # full scale into cells last read and last written at the opposite level
    value[32] = FULL_SCALE           # cell 0, last read (sample 0)
    value[33] = -FULL_SCALE          # cell 1, last written at +300 (sample 1)
    value[1] = FULL_SCALE
    value[63] = FULL_SCALE           # cell 31, last written at -300 (sample 31)
    value[31] = -FULL_SCALE
    value[64] = -FULL_SCALE          # cell 0, last read at +300 (sample 32)
    value[0] = -FULL_SCALE

    grid = [round(-FULL_SCALE + i * 2 * FULL_SCALE / (CELLS - 1), 3) for i in range(CELLS)]
    pool = [g for g in grid if abs(g) != FULL_SCALE]
    rng = random.Random(seed)
    open_reads = [s for s in read_samples if s not in value]
    for attempt in range(2000):
        rng.shuffle(pool)
        merged = {**value, **dict(zip(open_reads, pool))}
        if all(abs(merged[a] - merged[a + 1]) >= 100.0 for a in merged if a + 1 in merged):
            value = merged
            break
    else:
        raise SystemExit("no level order keeps neighbours 100 mV apart")

    # unread samples: opposite full scale to the next sample, 100 mV from both neighbours
    for k in range(last + 1):
        if k in value:
            continue
        after, before = value.get(k + 1, 0.0), value.get(k - 1, 0.0)
        for candidate in (-FULL_SCALE if after > 0 else FULL_SCALE, 0.0, FULL_SCALE, -FULL_SCALE):
            if abs(candidate - after) >= 100.0 and abs(candidate - before) >= 100.0:
                value[k] = candidate
                break
        else:
            raise SystemExit(f"sample {k} has no level 100 mV from both neighbours")
    return value


def latency_sources(latency):
    return [f"VLAT{bit} lat{bit}_src 0 {'{vdd}' if latency >> bit & 1 else 0}" for bit in range(5)]


def logic_run(outdir, name, value, triggers, latency, reads, tail=10):
    """Pattern for a bench in which the logic runs the pipeline.
    triggers: (logic clock edge, three_cell); reads: (sample, three_cell) in read order."""
    trig, three = [(0.0, 0)], [(0.0, 0)]
    for edge, three_cell in triggers:
        centre = rise(edge + 1) + LOGIC_DELAY
        for points, high in ((trig, True), (three, three_cell)):
            level = "{vdd}" if high else 0
            points += [(centre - 10.0, 0), (centre - 9.8, level), (centre + 9.8, level), (centre + 10.0, 0)]
    stop = rise(max(edge for edge, _ in triggers) + 1) + tail * PERIOD
    lines = [f".csparam t_stop={stop * 1e-9:.4g}",
             f"VRST rst_src 0 pwl(0 0 {RESET_END - 0.2}n 0 {RESET_END}n {{vdd}})",
             *shaper_sources(value, 1, max(value)),
             f"VTRG trig_src 0 pwl({pwl(trig)})",
             f"VTHR three_src 0 pwl({pwl(three)})",
             *latency_sources(latency)]
    write_include(outdir, name, lines)

    rows = ["# Generated by benches/make_pattern.py; do not edit.", "# read sample cell level_mv three_cell"]
    for index, (sample, three_cell) in enumerate(reads):
        rows.append(f"{index} {sample} {sample % CELLS} {value[sample]:.3f} {int(three_cell)}")
    (Path(outdir) / f"{name}_expected.txt").write_text("\n".join(rows) + "\n")


def column(outdir):
    triggers = [(s + LATENCY, False) for s in ONE_CELL] + [(s + LATENCY, True) for s in THREE_CELL]
    logic_run(outdir, "column", column_levels(), triggers, LATENCY, column_reads(), tail=8)


# DIRECT SEQUENCES: THE BENCH PLAYS THE LOGIC
class Sequence:
    """Selects, XFER and VALID as the logic drives them, edges LOGIC_DELAY after CLK's."""

    def __init__(self):
        self.lines = {}
        self.xfer = []          # (m, level): XFER after the falling edge of period m

    def _set(self, name, start, stop, active, idle):
        points = self.lines.setdefault(name, [(0.0, idle)])
        points += [(start, idle), (start + DIGITAL_EDGE, active), (stop, active), (stop + DIGITAL_EDGE, idle)]

    def write(self, cell, m):
        """Cell selected through period m, sampled at CLK edge m + 1."""
        start, stop = rise(m) + LOGIC_DELAY, rise(m + 1) + LOGIC_DELAY
        self._set(f"WSEL{cell}", start, stop, "{vdd}", 0)
        self._set(f"WSELN{cell}", start, stop, 0, "{vdd}")

    def read(self, cell, m, length=1):
        """Transfer from the falling edge of period m for length periods."""
        start = rise(m) + PERIOD / 2 + LOGIC_DELAY
        stop = start + length * PERIOD
        self.select_read(cell, start, stop)
        self._set("VALID", start, stop, "{vdd}", 0)

    def select_read(self, cell, start, stop):
        """Read select alone, for a transfer that no strobe ends."""
        self._set(f"RSELN{cell}", start, stop, 0, "{vdd}")

    def sources(self, cells=CELLS):
        out = []
        for prefix, idle in (("WSEL", 0), ("WSELN", "{vdd}"), ("RSELN", "{vdd}")):
            for cell in range(cells):
                name = f"{prefix}{cell}"
                points = self.lines.get(name)
                if points:
                    out.append(f"V{name} {name.lower()} 0 pwl({pwl(points)})")
                else:
                    out.append(f"V{name} {name.lower()} 0 {idle}")
        valid = self.lines.get("VALID")
        out.append(f"VVALID valid 0 pwl({pwl(valid)})" if valid else "VVALID valid 0 0")
        return out


def xfer_toggle(stop):
    """XFER as the logic makes it: toggles at every falling edge plus LOGIC_DELAY."""
    points, level, m = [(0.0, 0)], 0, 0
    while rise(m) + PERIOD / 2 + LOGIC_DELAY < stop:
        when = rise(m) + PERIOD / 2 + LOGIC_DELAY
        level = 1 - level
        points += [(when, 0 if level else "{vdd}"), (when + DIGITAL_EDGE, "{vdd}" if level else 0)]
        m += 1
    return f"VXFER xfer 0 pwl({pwl(points)})"


def clock(stop, pauses=()):
    """40 MHz CLK, held low over each (from, until) pause."""
    points, m = [(0.0, 0)], 0
    while rise(m) < stop:
        if not any(start <= rise(m) < end for start, end in pauses):
            points += [(rise(m), 0), (rise(m) + DIGITAL_EDGE, "{vdd}"),
                       (rise(m) + PERIOD / 2, "{vdd}"), (rise(m) + PERIOD / 2 + DIGITAL_EDGE, 0)]
        m += 1
    return f"VCK clk_src 0 pwl({pwl(points)})"


# RIPPLE: FOUR CELLS AT +300, -100, +100 AND -300 MV
# The bench plays the logic here: the logic's Icarus run can't be restarted for a second
# analysis, and every supply phase reruns the same write and read with alterparam.
RIPPLE_LEVELS = [300.0, -100.0, 100.0, -300.0]


def ripple(outdir):
    sequence = Sequence()
    value = {0: 0.0}
    last_write = 9
    for m in range(1, last_write + 1):
        sequence.write(m, m)                      # cell m sampled at CLK edge m + 1
        value[m] = RIPPLE_LEVELS[m - 1] if m <= len(RIPPLE_LEVELS) else 0.0
    for index in range(len(RIPPLE_LEVELS)):
        sequence.read(index + 1, 2 + 2 * index)   # transfers start on even periods
    stop = rise(2 + 2 * len(RIPPLE_LEVELS)) + 5.0
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop), xfer_toggle(stop),
             *shaper_sources(value, 1, last_write), *sequence.sources()]
    write_include(outdir, "ripple", lines)


# PEDESTAL: ZERO INTO EVERY CELL, EACH READ AS SOON AS THE READ RATE ALLOWS
# Cell c is written in period c + 1 and read in the transfer that starts in period 2c + 2.
def pedestal(outdir):
    sequence = Sequence()
    for cell in range(CELLS):
        sequence.write(cell, cell + 1)
        sequence.read(cell, 2 * cell + 2)
    stop = rise(2 * CELLS + 2) + 5.0
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop), xfer_toggle(stop),
             "VSHP shp_p 0 0.2", "VSHN shp_n 0 0.2", *sequence.sources()]
    write_include(outdir, "pedestal", lines)


# SETTLE: FULL-SCALE READS WITH A 200 NS TRANSFER
# Each transfer starts at a falling clock edge, so the drivers' phases order RST and RD as in
# every read, and the clock then stays low until the transfer ends, so no phase interrupts it.
SETTLE_TRANSFER = 200.0


def settle(outdir):
    sequence = Sequence()
    sequence.write(0, 1)                          # +300 mV, sampled at CLK edge 2
    sequence.write(1, 2)                          # -300 mV, sampled at CLK edge 3
    periods = round(SETTLE_TRANSFER / PERIOD)
    xfer, pauses, starts = [(0.0, 0)], [], []
    m = 4
    for cell in (0, 1):
        start = rise(m) + PERIOD / 2 + LOGIC_DELAY
        end = start + SETTLE_TRANSFER
        sequence.select_read(cell, start, end)
        xfer += [(start, 0), (start + DIGITAL_EDGE, "{vdd}"), (end + 1.0, "{vdd}"), (end + 1.0 + DIGITAL_EDGE, 0)]
        pauses.append((rise(m + 1), rise(m + 1 + periods)))
        starts.append(start)
        m += periods + 2                          # a reset period between the transfers
    stop = starts[-1] + SETTLE_TRANSFER + 10.0
    value = {0: 0.0, 1: 300.0, 2: -300.0, 3: 0.0}
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop, pauses),
             *shaper_sources(value, 1, 3), f"VXFER xfer 0 pwl({pwl(xfer)})", *sequence.sources()]
    write_include(outdir, "settle", lines)


# DROOP: +300 MV HELD 1 US WITH THE BUS AT -300 MV, AGAINST THE SAME HELD ONE CLOCK
HOLD = 1000.0


def droop(outdir):
    sequence = Sequence()
    sequence.write(0, 1)                          # short hold: sampled at CLK edge 2
    sequence.write(1, 2)                          # long hold: sampled at CLK edge 3
    short = 2                                     # transfer from the falling edge of period 2
    sequence.read(0, short)
    cell, m = 2, 3
    long_read = 3 + round(HOLD / PERIOD)
    while m < long_read:
        sequence.write(cell, m)                   # the bus keeps writing -300 mV into other cells
        cell = 2 + (cell - 1) % (CELLS - 2)
        m += 1
    if long_read % 2:
        long_read += 1                            # transfers start on even periods here
    sequence.read(1, long_read)
    value = {k: -300.0 for k in range(long_read + 2)}
    value.update({0: 0.0, 1: 300.0, 2: 300.0})
    stop = rise(long_read + 2) + 5.0
    lines = [f".csparam t_stop={stop * 1e-9:.4g}",
             f".csparam t_hold={(rise(3) + 0.2) * 1e-9:.4g}",
             clock(stop), xfer_toggle(stop), *shaper_sources(value, 1, long_read + 1), *sequence.sources()]
    write_include(outdir, "droop", lines)


# STARTUP: SUPPLY RAMP WITH THE CLOCK RUNNING AND NO CELL SELECTED
RAMP = 1000.0
AFTER_RAMP = 1000.0


def startup(outdir):
    stop = RAMP + AFTER_RAMP
    lines = [f".csparam t_stop={stop * 1e-9:.4g} t_ramp={RAMP * 1e-9:.4g}",
             clock(stop), xfer_toggle(stop), *Sequence().sources(),
             "VSHP shp_p 0 0.2", "VSHN shp_n 0 0.2"]
    write_include(outdir, "startup", lines)


def write_include(outdir, name, lines):
    text = ["* Generated by benches/make_pattern.py; do not edit."] + lines
    (Path(outdir) / f"{name}_pattern.inc").write_text("\n".join(wrap(l) for l in text) + "\n")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(USAGE)
    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    for bench in (column, pedestal, ripple, settle, droop, startup):
        bench(outdir)


if __name__ == "__main__":
    main(sys.argv)

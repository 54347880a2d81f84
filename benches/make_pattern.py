import math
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


def smooth(name, node, points):
    """The same waveform from a B source, whose pwl function sets no time breakpoints."""
    # The B source's pwl carries its last slope on past its last point, so a table that
    # ends on an edge gets a flat point after it.
    if len(points) > 1 and points[-1][1] != points[-2][1]:
        points = points + [(points[-1][0] + 1000.0, points[-1][1])]
    args = ", ".join(f"{t:.3f}n, {str(v).strip('{}')}" for t, v in points)
    return f"B{name} {node} 0 v=pwl(time, {args})"


def shaper_sources(value, first_sample_edge, last, breakpoints=True):
    """INP and INN of the shaper model: sample k is taken at CLK edge first_sample_edge + k.
    Each level starts 5 ns after the previous sampling edge, once the next cell is connected."""
    inp = [(0.0, round(0.2 + value[0] / 2000, 6))]
    inn = [(0.0, round(0.2 - value[0] / 2000, 6))]
    for k in range(1, last + 1):
        start = rise(first_sample_edge + k - 1) + 5.0
        for points, sign in ((inp, 1), (inn, -1)):
            points.append((start, round(0.2 + sign * value[k - 1] / 2000, 6)))
            points.append((start + EDGE, round(0.2 + sign * value[k] / 2000, 6)))
    if not breakpoints:
        return [smooth("SHP", "shp_p", inp), smooth("SHN", "shp_n", inn)]
    return [f"VSHP shp_p 0 pwl({pwl(inp)})", f"VSHN shp_n 0 pwl({pwl(inn)})"]


# COLUMN: THE LOGIC RUNS THE PIPELINE
# Sample k is stamped at the logic's clock edge k (the first with rst_n high is 0) and taken
# at CLK edge k + 1. The column starts with the output common mode held at VOCM in the
# operating point (benches/start.inc), and the first PREROLL samples are written but never
# read, while XFER refreshes the CMFB. 1-cell triggers then take every second sample for 32
# clocks, and 3-cell triggers take three samples every six clocks. With latency 2 and a short
# queue no cell is ever skipped, so sample k sits in cell k mod 32, and the second pass writes
# into cells last read (even) or last written by an unread sample (odd).
LATENCY = 2
PREROLL = 12
ONE_CELL = [PREROLL + 2 * j for j in range(16)]
THREE_CELL = [PREROLL + 32 + 6 * j for j in range(6)]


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
    first = PREROLL
    value[first + 32] = FULL_SCALE           # last read (sample first)
    value[first + 33] = -FULL_SCALE          # last written at +300 (sample first + 1)
    value[first + 1] = FULL_SCALE
    value[first + 63] = FULL_SCALE           # last written at -300 (sample first + 31)
    value[first + 31] = -FULL_SCALE
    value[first + 64] = -FULL_SCALE          # last read at +300 (sample first + 32)
    value[first] = -FULL_SCALE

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
             *latency_sources(latency),
             f"BRDANY rdany 0 v={' + '.join(f'v(xcol.rd{cell})' for cell in range(CELLS))}"]
    write_include(outdir, name, lines)

    rows = ["# Generated by benches/make_pattern.py; do not edit.", "# read sample cell level_mv three_cell"]
    for index, (sample, three_cell) in enumerate(reads):
        rows.append(f"{index} {sample} {sample % CELLS} {value[sample]:.3f} {int(three_cell)}")
    (Path(outdir) / f"{name}_expected.txt").write_text("\n".join(rows) + "\n")


def column(outdir):
    triggers = [(s + LATENCY, False) for s in ONE_CELL] + [(s + LATENCY, True) for s in THREE_CELL]
    logic_run(outdir, "column", column_levels(), triggers, LATENCY, column_reads(), tail=8)


# DIRECT SEQUENCES: THE BENCH PLAYS THE LOGIC
# The bench's flops stand in for the logic. They are clocked by the drivers' own CLKL, as the
# logic is: write selects on its rising edge, read selects, XFER and VALID on its falling edge.
# Each flop's next level changes on the CLK edge half a period before the CLKL edge that takes
# it, so the flops launch at the corner's own CLKL and the data adds no time step of its own.
WRITE_LINES = ("wsel",)

# Each bench starts with the output common mode held at VOCM in the operating point
# (benches/start.inc), and first runs this many clocks of refresh alone, until the CMFB has
# taken up its switched steady state.
REFRESH_CLOCKS = 4                   # periods, even, because transfers start on even periods


class Sequence:
    """Next-state levels of the logic's outputs, by the CLKL edge that launches them. Edge m of
    a write line is CLKL's rise in period m; edge m of the other lines is its fall in period m."""

    def __init__(self):
        self.levels = {}

    def set(self, line, edge, level=1):
        self.levels.setdefault(line, {})[edge] = level

    def write(self, cell, m):
        """Cell selected through period m, sampled at CLK edge m + 1."""
        self.set(f"wsel{cell}", m)

    def read(self, cell, m, length=1):
        """Transfer from the falling edge of period m for length periods, with the strobe."""
        for edge in range(m, m + length):
            self.select_read(cell, edge)
            self.set("valid", edge)

    def select_read(self, cell, m):
        """Read select alone, for a transfer that no strobe ends."""
        self.set(f"rsel{cell}", m)

    def toggle_xfer(self, stop):
        """XFER as the logic makes it: high after the falling edge of every even period."""
        m = 0
        while rise(m) + PERIOD / 2 < stop:
            self.set("xfer", m, 1 - m % 2)
            m += 1

    def data(self, line, breakpoints=True):
        """PWL of the flop's next level, changing on the CLK edge before its CLKL edge."""
        edges = self.levels[line]
        early = PERIOD / 2 if line.startswith(WRITE_LINES) else 0.0
        level = edges.get(0, 0)
        points = [(0.0, vdd_level(level))]
        for edge in range(1, max(edges) + 2):
            new = edges.get(edge, 0)
            if new != level:
                when = rise(edge) - early
                points += [(when, vdd_level(level)), (when + DIGITAL_EDGE, vdd_level(new))]
                level = new
        if not breakpoints:
            return smooth(f"N{line.upper()}", f"n{line}", points)
        return f"VN{line.upper()} n{line} 0 pwl({pwl(points)})"

    def sources(self, cells=CELLS, breakpoints=True):
        """Flops for the lines that move, fixed levels for the idle ones. A write flop drives
        WSEL and WSELN, a read flop RSELN from its inverted output, as the logic's outputs do."""
        lines = sorted(self.levels, key=lambda name: (name.rstrip("0123456789"), int("0" + name.lstrip("abcdefghijklmnopqrstuvwxyz"))))
        out = [self.data(line, breakpoints) for line in lines]
        digital = " ".join(f"dn_{line}" for line in lines)
        out.append(f"APLAY_IN [{' '.join('n' + line for line in lines)}] [{digital}] player_in")
        driven, analog = [], []
        for line in lines:
            out.append(f"APLAY_{line.upper()} dn_{line} d_clkl{'' if line.startswith(WRITE_LINES) else 'n'} NULL NULL dq_{line} dqn_{line} player_flop")
            if line.startswith("wsel"):
                cell = line[4:]
                driven += [f"dq_{line}", f"dqn_{line}"]
                analog += [f"wsel{cell}", f"wseln{cell}"]
            elif line.startswith("rsel"):
                driven.append(f"dqn_{line}")
                analog.append(f"rseln{line[4:]}")
            else:
                driven.append(f"dq_{line}")
                analog.append(line)
        out.append(f"APLAY_OUT [{' '.join(driven)}] [{' '.join(name + '_s' for name in analog)}] player_out")
        out += [f"RPLAY_{name.upper()} {name}_s {name} 200" for name in analog]
        for prefix, idle in (("wsel", 0), ("wseln", "{vdd}"), ("rseln", "{vdd}")):
            for cell in range(cells):
                if f"{prefix}{cell}" not in analog:
                    out.append(f"V{prefix.upper()}{cell} {prefix}{cell} 0 {idle}")
        for name in ("valid", "xfer"):
            if name not in analog:
                out.append(f"V{name.upper()} {name} 0 0")
        reads = [line[4:] for line in lines if line.startswith("rsel")]
        if reads:
            # any read line closed, for the measurement's count of RD pulses
            out.append(f"BRDANY rdany 0 v={' + '.join(f'v(xcol.rd{cell})' for cell in reads)}")
        return out


def vdd_level(level):
    return "{vdd}" if level else 0


def clock(stop, pauses=(), breakpoints=True):
    """40 MHz CLK, held low over each (from, until) pause."""
    points, m = [(0.0, 0)], 0
    while rise(m) < stop:
        if not any(start <= rise(m) < end for start, end in pauses):
            points += [(rise(m), 0), (rise(m) + DIGITAL_EDGE, "{vdd}"),
                       (rise(m) + PERIOD / 2, "{vdd}"), (rise(m) + PERIOD / 2 + DIGITAL_EDGE, 0)]
        m += 1
    if not breakpoints:
        return smooth("CK", "clk_src", points)
    return f"VCK clk_src 0 pwl({pwl(points)})"


# RIPPLE: TWO CELLS AT +300 AND -300 MV, CLEAN AND THEN IN FOUR RIPPLE PHASES
# One transient of five passes over the same cells, so every rippled read has a clean read of
# the same cell and mismatch sample to compare with. Each pass writes every clock and reads the
# cells; the ripple's edges sit at one phase of the clock through the whole pass, from the
# pass's start on. Cells at +100 and -100 mV erred by a quarter of the full-scale cells or less
# in every pass, so only full scale is read. The shaper's levels set no time breakpoints here;
# their edges fall 5 ns after a sampling edge, and the figure moved by 0.2% of the limit
# without them (doc/ci_budget.rst).
RIPPLE_LEVELS = [300.0, -300.0]
RIPPLE = 20.0                 # mV peak to peak
RIPPLE_EDGE = 1.0
RIPPLE_PASS = 4               # periods; even, because transfers start on even periods
RIPPLE_PHASES = [("sampling", 4.7), ("transfer", 21.5), ("strobe", 15.2), ("bp", 2.7)]


def ripple_supply(starts, stop):
    """VDD with 20 MHz square ripple from each pass start on, edges phase ns after each CLK
    period's start (CLK rises at 5 ns)."""
    low, high = "{vdd-%g}" % (RIPPLE / 2000), "{vdd+%g}" % (RIPPLE / 2000)
    points, level, last = [(0.0, "{vdd}")], None, 0.0
    for index, (begin, phase) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else stop
        if level is None:
            points += [(begin, "{vdd}"), (begin + RIPPLE_EDGE, low)]
            level, last = low, begin + RIPPLE_EDGE
        edge = (begin // PERIOD) * PERIOD + phase
        if edge < begin:
            edge += PERIOD                        # no edge before the pass starts
        while edge < end:
            if edge > last + 2 * RIPPLE_EDGE:
                new = high if level == low else low
                points += [(edge, level), (edge + RIPPLE_EDGE, new)]
                level, last = new, edge + RIPPLE_EDGE
            edge += PERIOD
    return f"VSUP vsup 0 pwl({pwl(points)})"


def ripple(outdir):
    sequence = Sequence()
    value = {k: 0.0 for k in range(REFRESH_CLOCKS + 1)}
    passes = 1 + len(RIPPLE_PHASES)
    for run in range(passes):
        first = REFRESH_CLOCKS + RIPPLE_PASS * run
        for cell in range(1, RIPPLE_PASS + 1):
            sequence.write(cell, first + cell)    # cell sampled at CLK edge first + cell + 1
            level = RIPPLE_LEVELS[cell - 1] if cell <= len(RIPPLE_LEVELS) else 0.0
            value[first + cell] = level
        for index in range(len(RIPPLE_LEVELS)):
            sequence.read(index + 1, first + 2 + 2 * index)
    stop = rise(REFRESH_CLOCKS + RIPPLE_PASS * (passes - 1) + 2 + 2 * len(RIPPLE_LEVELS)) + 5.0
    sequence.toggle_xfer(stop)
    # each rippled pass starts just after the last strobe of the pass before it, which ends the
    # transfer that starts in the pass's period 2n and closes on the next clock
    last_strobe = 2 * len(RIPPLE_LEVELS) + 1
    starts = [(rise(REFRESH_CLOCKS + RIPPLE_PASS * (run - 1) + last_strobe) + PERIOD / 2 + 1.0, phase)
              for run, (_, phase) in enumerate(RIPPLE_PHASES, start=1)]
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop), ripple_supply(starts, stop),
             *shaper_sources(value, 1, max(value), breakpoints=False), *sequence.sources()]
    write_include(outdir, "ripple", lines)


# PEDESTAL: ZERO INTO EVERY CELL, EACH READ AS SOON AS THE READ RATE ALLOWS
# Cell c is written in period c + 1 and read in the transfer that starts in period 2c + 2,
# after the opening refresh.
def pedestal(outdir):
    sequence = Sequence()
    for cell in range(CELLS):
        sequence.write(cell, REFRESH_CLOCKS + cell + 1)
        sequence.read(cell, REFRESH_CLOCKS + 2 * cell + 2)
    stop = rise(REFRESH_CLOCKS + 2 * CELLS + 2) + 5.0
    sequence.toggle_xfer(stop)
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop),
             "VSHP shp_p 0 0.2", "VSHN shp_n 0 0.2", *sequence.sources()]
    write_include(outdir, "pedestal", lines)


# SETTLE: A NORMAL READ, THEN FULL-SCALE READS WITH A 200 NS TRANSFER
# The normal read gives the time from RD closing to the strobe. Each long transfer starts at a
# falling clock edge, so the drivers order RST and RD as in every read, and the clock then
# stays low until the transfer ends, so no phase interrupts it.
SETTLE_TRANSFER = 200.0
SETTLE_NORMAL = 4             # the normal read's transfer period


def settle(outdir):
    sequence = Sequence()
    first = REFRESH_CLOCKS
    sequence.write(0, first + 1)                  # +300 mV, sampled at the next CLK edge
    sequence.write(1, first + 2)                  # -300 mV
    sequence.write(2, first + 3)                  # +300 mV, the normal read
    sequence.read(2, first + SETTLE_NORMAL)
    for m in range(first + SETTLE_NORMAL + 2):
        sequence.set("xfer", m, 1 - m % 2)
    periods = round(SETTLE_TRANSFER / PERIOD)
    pauses, m = [], first + SETTLE_NORMAL + 2
    for cell in (0, 1):
        sequence.select_read(cell, m)
        sequence.set("xfer", m, 1)
        pauses.append((rise(m + 1), rise(m + 1 + periods)))
        m += periods + 1                          # the clock's next falling edge ends it
        sequence.set("xfer", m, 0)
        m += 1
    stop = rise(m - 1) + PERIOD / 2 + 10.0
    value = {k: 0.0 for k in range(first + 5)}
    value.update({first + 1: 300.0, first + 2: -300.0, first + 3: 300.0})
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop, pauses),
             *shaper_sources(value, 1, first + 4), *sequence.sources()]
    write_include(outdir, "settle", lines)


# DROOP: +300 MV HELD 1 US WITH THE BUS AT -300 MV, AGAINST THE SAME HELD ONE CLOCK
# The column keeps writing -300 mV into the other cells and reads one of them every other
# clock during the hold, as it would under a steady trigger rate.
HOLD = 1000.0


def droop(outdir):
    sequence = Sequence()
    first = REFRESH_CLOCKS
    sequence.write(0, first + 1)                  # short hold: sampled at the next CLK edge
    sequence.write(1, first + 2)                  # long hold
    short = first + 2                             # transfer from the falling edge of this period
    sequence.read(0, short)
    long_read = first + 3 + round(HOLD / PERIOD)
    if long_read % 2:
        long_read += 1                            # transfers start on even periods here
    written = {}
    cell = 2
    for m in range(first + 3, long_read + 1):
        sequence.write(cell, m)                   # the bus keeps writing -300 mV into other cells
        written[m] = cell
        cell = 2 + (cell - 1) % (CELLS - 2)
    for m in range(short + 2, long_read, 2):
        sequence.read(written[m - 1], m)          # the cell sampled at this period's CLK rise
    sequence.read(1, long_read)
    value = {k: -300.0 for k in range(long_read + 2)}
    value.update({k: 0.0 for k in range(first + 1)})
    value.update({first + 1: 300.0, first + 2: 300.0})
    stop = rise(long_read + 2) + 5.0
    sequence.toggle_xfer(stop)
    lines = [f".csparam t_stop={stop * 1e-9:.4g}",
             f".csparam t_hold={(rise(first + 3) + 0.2) * 1e-9:.4g}",
             clock(stop), *shaper_sources(value, 1, long_read + 1), *sequence.sources()]
    write_include(outdir, "droop", lines)


# STARTUP: SUPPLY RAMP WITH THE CLOCK RUNNING AND NO CELL SELECTED
# Every level is within 1% of final 0.21 us after the ramp at ss_cold and sf_cold. The
# measurement fails a record whose last four read cycles still move. The clock and the flops'
# inputs set no time breakpoints here: through the ramp each clock edge otherwise cut the
# step while the column had not yet woken (doc/ci_budget.rst).
RAMP = 1000.0
AFTER_RAMP = 1500.0


def startup(outdir):
    stop = RAMP + AFTER_RAMP
    sequence = Sequence()
    sequence.toggle_xfer(stop)
    lines = [f".csparam t_stop={stop * 1e-9:.4g} t_ramp={RAMP * 1e-9:.4g}",
             clock(stop, breakpoints=False), *sequence.sources(breakpoints=False),
             "VSHP shp_p 0 0.2", "VSHN shp_n 0 0.2"]
    write_include(outdir, "startup", lines)


# SHAPER PULSE
# CR-RC of 50 ns peaking time, unit height
MODEL_TAU = 50.0                      # ns


def crrc(x):
    return x / MODEL_TAU * math.exp(1.0 - x / MODEL_TAU) if x > 0 else 0.0


# MODEL CALIBRATION: LEVELS, PULSE EDGES AND LONG HOLDS, EACH CELL READ IN ITS OWN SLOT
# Slot j writes its cell in period first + 2j + 1 and reads it from the next period on, so
# every level is held one clock. Each level settles on the bus for 43 ns before its sampling
# edge: with 16 ns, the fitted gain at tt came out 0.15% lower. The first
# two slots write +300 and -300 mV and are read only at the end, about 0.9 us later, for the
# droop. The last two slots sample the rising edge of a shaper pulse, positive and negative,
# about 12 ns after its start, so the read gives the sampling instant on the waveform that the
# column takes in use. A 10 mV/ns ramp gave a delay 0.07 ns shorter at tt, with which the
# model read up to 0.96 mV from the transistors on the pulses' edges.
MODEL_LEVELS = [-300.0 + 50.0 * i for i in range(13)]
MODEL_HOLD_LEVELS = [300.0, -300.0]
MODEL_EDGE = (250.0, 15.0)            # mV, and ns from the pulse's start to the sampling edge


def model_calibration_slots():
    """(cell, kind, level) in slot order: the long holds, the levels, the ramps."""
    slots = [(cell, "hold", level) for cell, level in enumerate(MODEL_HOLD_LEVELS)]
    cell = len(slots)
    for level in MODEL_LEVELS:
        slots.append((cell, "level", level))
        cell += 1
    for sign in (1, -1):
        slots.append((cell, "edge", sign))
        cell += 1
    return slots


def model_calibration(outdir):
    sequence = Sequence()
    first = REFRESH_CLOCKS
    slots = model_calibration_slots()
    points = [(0.0, 0.0)]
    reads, held = [], []
    for slot, (cell, kind, level) in enumerate(slots):
        m = first + 2 * slot + 1
        sequence.write(cell, m)
        edge = rise(m + 1)                        # sampling edge of the cell
        if kind == "edge":
            height, lead = MODEL_EDGE
            start = edge - lead
            points.append((start, 0.0))
            points += [(start + 0.25 * i, round(level * height * crrc(0.25 * i), 4))
                       for i in range(1, round(4 * (lead + 5.0)) + 1)]
        else:
            points += [(edge - 45.0, points[-1][1]), (edge - 43.0, level), (edge + 5.0, level)]
        if kind == "hold":
            held.append(cell)
        else:
            sequence.read(cell, m + 1)
            reads.append(cell)
    m = first + 2 * len(slots) + 2
    for cell in held:
        sequence.read(cell, m)
        m += 2
    stop = rise(m - 1) + PERIOD / 2 + 5.0         # after the last read's strobe
    sequence.toggle_xfer(stop)
    inp = [(t, round(0.2 + v / 2000, 6)) for t, v in points]
    inn = [(t, round(0.2 - v / 2000, 6)) for t, v in points]
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop),
             smooth("SHP", "shp_p", inp), smooth("SHN", "shp_n", inn), *sequence.sources()]
    write_include(outdir, "model_calibration", lines)

    rows = ["# Generated by benches/make_pattern.py; do not edit.",
            "# read cell kind level_mv_or_edge_sign sampling_edge_ns"]
    order = reads + held
    for index, cell in enumerate(order):
        slot = next(j for j, s in enumerate(slots) if s[0] == cell)
        _, kind, level = slots[slot]
        rows.append(f"{index} {cell} {kind} {level:g} {rise(first + 2 * slot + 2):.3f}")
    (Path(outdir) / "model_calibration_expected.txt").write_text("\n".join(rows) + "\n")


# MODEL AGAINST TRANSISTORS: SHAPED PULSES, RANDOM LATENCIES AND MODES
# CR-RC pulses of 50 ns peaking time come at random times and heights, so samples are taken on
# rising and falling edges as well as near peaks. The logic runs the pipeline; each trigger asks
# for samples that no other trigger holds, and triggers come every seven clocks, so none is
# dropped and no cell is skipped.
MODEL_PULSES = 12
MODEL_PULSE_GAP = (90.0, 180.0)       # ns between pulse starts
MODEL_PEAK = 280.0                    # mV, largest excursion of the sum
MODEL_TRIGGERS = 8
MODEL_TRIGGER_SPACING = 7             # clocks
MODEL_LATENCIES = (3, 12)
MODEL_PREROLL = 4                     # clocks of refresh before the first sample a trigger can ask for


def model_comparison_pattern(seed=11):
    rng = random.Random(seed)
    first_trigger = MODEL_PREROLL + MODEL_LATENCIES[1]
    last_edge = first_trigger + MODEL_TRIGGER_SPACING * (MODEL_TRIGGERS - 1)
    span = (rise(MODEL_PREROLL), rise(last_edge))
    starts, when = [], span[0]
    while len(starts) < MODEL_PULSES:
        starts.append(when)
        when += rng.uniform(*MODEL_PULSE_GAP)
    heights = [rng.choice((-1, 1)) * rng.uniform(0.3, 1.0) for _ in starts]
    grid = [span[0] + 0.5 * i for i in range(int((span[1] + 300 - span[0]) / 0.5))]
    largest = max(abs(sum(h * crrc(t - s) for s, h in zip(starts, heights))) for t in grid)
    heights = [round(h * MODEL_PEAK / largest, 3) for h in heights]
    pulses = [(round(s, 3), h) for s, h in zip(starts, heights)]

    triggers, taken = [], set()
    for index in range(MODEL_TRIGGERS):
        edge = first_trigger + MODEL_TRIGGER_SPACING * index
        three_cell = index % 2 == 1
        for attempt in range(100):
            latency = rng.randint(*MODEL_LATENCIES)
            wanted = {edge - latency + k for k in range(3 if three_cell else 1)}
            if not wanted & taken:
                break
        else:
            raise SystemExit("no latency leaves the trigger's samples free")
        taken |= wanted
        triggers.append((edge, latency, three_cell))
    return pulses, triggers


def model_comparison(outdir):
    pulses, triggers = model_comparison_pattern()
    tau = MODEL_TAU * 1e-9

    def shaper(sign):
        terms = " + ".join(f"{h / 1000:.6g}*crrc(time - {s:.3f}n)" for s, h in pulses)
        return f"0.2 {'+' if sign > 0 else '-'} 0.5*({terms})"

    trig, three = [(0.0, 0)], [(0.0, 0)]
    bits = {bit: [(0.0, 0)] for bit in range(5)}
    for edge, latency, three_cell in triggers:
        centre = rise(edge + 1) + LOGIC_DELAY
        for points, high in [(trig, True), (three, three_cell)] + [(bits[b], latency >> b & 1) for b in range(5)]:
            level = "{vdd}" if high else 0
            points += [(centre - 10.0, 0), (centre - 9.8, level), (centre + 9.8, level), (centre + 10.0, 0)]
    stop = rise(triggers[-1][0] + 1) + 10 * PERIOD
    lines = [f".csparam t_stop={stop * 1e-9:.4g}",
             f".func crrc(x) {{ x > 0 ? x/{tau:.4g}*exp(1 - x/{tau:.4g}) : 0 }}",
             f"VRST rst_src 0 pwl(0 0 {RESET_END - 0.2}n 0 {RESET_END}n {{vdd}})",
             f"BSHP shp_p 0 v={shaper(1)}",
             f"BSHN shp_n 0 v={shaper(-1)}",
             f"VTRG trig_src 0 pwl({pwl(trig)})",
             f"VTHR three_src 0 pwl({pwl(three)})",
             *[f"VLAT{b} lat{b}_src 0 pwl({pwl(bits[b])})" for b in range(5)],
             f"BRDANY rdany 0 v={' + '.join(f'v(xcol.rd{cell})' for cell in range(CELLS))}"]
    write_include(outdir, "model_comparison", lines)

    sv = ["// Generated by benches/make_pattern.py; do not edit.",
          f"localparam real SHAPER_TAU = {MODEL_TAU};",
          f"localparam realtime PATTERN_STOP = {stop:.3f};",
          "",
          "function automatic real shaper(input realtime t);",
          "    real sum;",
          "    sum = 0.0;"]
    sv += [f"    sum += {h / 1000:.6g} * crrc(t - {s:.3f});" for s, h in pulses]
    sv += ["    return sum;", "endfunction", "", "task automatic play_triggers;"]
    now = 0.0
    for edge, latency, three_cell in triggers:
        centre = rise(edge + 1) + LOGIC_DELAY
        sv.append(f"    #({centre - 10.0 - now:.3f}) trigger = 1'b1; latency = 5'd{latency}; three_cell = 1'b{int(three_cell)};")
        sv.append(f"    #20.000 trigger = 1'b0; latency = 5'd0; three_cell = 1'b0;")
        now = centre + 10.0
    sv += ["endtask"]
    (Path(outdir) / "model_comparison.svh").write_text("\n".join(sv) + "\n")


# OVERRANGE: A PULSE AT TWICE FULL SCALE IN ONE 3-CELL READ, THEN AN IN-RANGE READ
# Cells 0 to 2 take the three samples around the pulse's peak and cell 3 the in-range level,
# each at the CLK edge after its write period. The shaper's low side stops at 0 V, as a shaper
# on the same supply would, so the high side carries the rest of the differential level. The
# deck's parameter overrange scales the pulse alone: 0 gives the reference record.
OVERRANGE_PEAK = 600.0                # mV differential
OVERRANGE_NEXT = 270.0                # mV, the in-range sample after the pulse
SAMPLING_LEAD = 3.0                   # ns, the column samples 2.7 to 3.1 ns ahead of the CLK rise


def overrange(outdir):
    sequence = Sequence()
    first = REFRESH_CLOCKS
    for cell in range(4):
        sequence.write(cell, first + 1 + cell)
        sequence.read(cell, first + 2 + 2 * cell)
    stop = rise(first + 9) + PERIOD / 2 + 5.0     # after the in-range read's strobe
    sequence.toggle_xfer(stop)

    peak = rise(first + 3) - SAMPLING_LEAD        # cell 1's sampling instant
    start = peak - MODEL_TAU
    cut = rise(first + 4) + 5.0                   # once cell 2 has sampled
    height = OVERRANGE_PEAK / 1000
    pulse = [(0.0, 0.0), (start, 0.0)]
    pulse += [(start + i, round(height * crrc(i), 6)) for i in range(1, round(cut - start) + 1)]

    # a B source's pwl carries its last slope on past its last point, so both tables end flat
    pulse += [(cut + EDGE, 0.0), (stop, 0.0)]
    level = [(0.0, 0.0), (cut, 0.0), (cut + EDGE, OVERRANGE_NEXT / 1000),
             (rise(first + 5) + 5.0, OVERRANGE_NEXT / 1000), (rise(first + 5) + 5.0 + EDGE, 0.0), (stop, 0.0)]

    def table(points):
        return ", ".join(f"{t:.3f}n, {v:g}" for t, v in points)

    low = "max(0, 0.2 - 0.5*v(shaper))"
    lines = [f".csparam t_stop={stop * 1e-9:.4g}", clock(stop),
             f"BSHAPER shaper 0 v=overrange*pwl(time, {table(pulse)}) + pwl(time, {table(level)})",
             f"BSHN shp_n 0 v={low}",
             f"BSHP shp_p 0 v={low} + v(shaper)",
             *sequence.sources()]
    write_include(outdir, "overrange", lines)


# NOISE: EVERY GATE LINE AT A STATIC LEVEL
# A cell's BP and WR stay closed while its write select is high, whatever the clock, and its RD
# while its read select is low and XFER is high. The deck sets XFER for the transfer and for
# the reset, with NOISE_WRITE on the write bus and NOISE_READ on the summing bus.
NOISE_WRITE = 16
NOISE_READ = 15


def noise(outdir):
    lines = ["VCK clk_src 0 0", "VVALID valid 0 0"]
    for cell in range(CELLS):
        lines += [f"VWSEL{cell} wsel{cell} 0 {vdd_level(cell == NOISE_WRITE)}",
                  f"VWSELN{cell} wseln{cell} 0 {vdd_level(cell != NOISE_WRITE)}",
                  f"VRSELN{cell} rseln{cell} 0 {vdd_level(cell != NOISE_READ)}"]
    write_include(outdir, "noise", lines)


def write_include(outdir, name, lines):
    text = ["* Generated by benches/make_pattern.py; do not edit."] + lines
    (Path(outdir) / f"{name}_pattern.inc").write_text("\n".join(wrap(l) for l in text) + "\n")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(USAGE)
    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    for bench in (column, pedestal, ripple, settle, droop, startup, model_calibration, model_comparison,
                  overrange, noise):
        bench(outdir)


if __name__ == "__main__":
    main(sys.argv)

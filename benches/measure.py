import math
import os
import sys
from array import array
from pathlib import Path

from make_pattern import NOISE_READ, NOISE_WRITE


class BadInput(Exception):
    pass


# TABLES
def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header:
        raise BadInput(f"{path} has no header line")
    missing = [name for name in names if name not in header]
    if missing:
        raise BadInput(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise BadInput(f"{path}:{number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{number} is not numeric") from None
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise BadInput(f"{path} holds fewer than two points")
    return columns


# WAVEFORMS
def crossings(times, values, level, falling=True):
    """Times at which values cross level, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before > level >= after) if falling else (before < level <= after):
            fraction = (before - level) / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise BadInput(f"time {when} lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def strobe_values(times, signal, strobe, level):
    """Signal at every falling edge of the strobe: the next stage's sampling instants."""
    return [value_at(times, signal, when) for when in crossings(times, strobe, level)]


# READ CHECKS
COMMON_MODE_LIMIT = 5e-3     # V, output common mode from VOCM at a read


def check_reads(table, strobes, threshold, name, beyond=()):
    """Reject a record in which a read's output common mode lies more than 5 mV from VOCM, or in
    which RD closed other than once before a read's strobe. Reads listed in beyond are of inputs
    past full scale, whose common mode is not held, and only their RD count is checked."""
    times = table["time"]
    for index, when in enumerate(strobes):
        offset = value_at(times, table["vcm"], when) - value_at(times, table["vocm"], when)
        if index not in beyond and abs(offset) > COMMON_MODE_LIMIT:
            raise BadInput(f"{name}: read {index} at {1e9 * when:.1f} ns has its output common mode "
                           f"{1000 * offset:+.1f} mV from VOCM")
    closes = crossings(times, table["rdany"], threshold, falling=False)
    previous = times[0]
    for index, when in enumerate(strobes):
        count = sum(1 for t in closes if previous < t <= when)
        if count != 1:
            raise BadInput(f"{name}: RD closed {count} times before the strobe of read {index}")
        previous = when


# FIGURES
def wrong_reads(measured, expected, tolerance):
    """Reads off by more than the tolerance; a missing or extra read counts as wrong."""
    wrong = sum(1 for got, want in zip(measured, expected) if abs(got - want) > tolerance)
    return wrong + abs(len(measured) - len(expected))


def best_fit(inputs, outputs):
    """Least-squares gain and offset."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise BadInput("a fit needs at least three pairs of equal count")
    count = len(inputs)
    mean_in, mean_out = sum(inputs) / count, sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread == 0:
        raise BadInput("a fit needs more than one input level")
    gain = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return gain, mean_out - gain * mean_in


def inl(inputs, outputs):
    """Largest distance from the best-fit line, in the outputs' unit."""
    gain, offset = best_fit(inputs, outputs)
    return max(abs(y - (gain * x + offset)) for x, y in zip(inputs, outputs))


def rms_spread(values):
    """Rms about the mean."""
    if len(values) < 2:
        raise BadInput("a spread needs at least two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


# EXPECTED READS
def read_expected(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 5:
            raise BadInput(f"{path}: '{line}' is not 'read sample cell level three_cell'")
        rows.append((int(words[1]), int(words[2]), float(words[3]), int(words[4])))
    if not rows:
        raise BadInput(f"{path} lists no reads")
    return rows


# BENCHES
def delays(times, start, stop, level, start_falling=True, stop_falling=False):
    """From each edge of start to the nearest edge of stop, signed: negative where stop came first."""
    ends = crossings(times, stop, level, stop_falling)
    if not ends:
        return []
    return [min((end - when for end in ends), key=abs) for when in crossings(times, start, level, start_falling)]


GAIN_RANGE = (0.8, 1.2)      # the column's gain is C/Cf times the follower's, close to one


def column(folder, expected_path, tolerance_mv=15.0):
    """A read is wrong when it lies more than the tolerance from the column's transfer line,
    fitted over every read, or comes from another cell. Outside GAIN_RANGE every read is wrong."""
    names = ["time", "vout", "vcm", "vocm", "rdany", "smp", "raddr", "err", "rst", "bp0", "wrn0", "bp1", "wrn1"]
    table = read_table(Path(folder) / "column.dat", names)
    times = table["time"]
    high = max(max(table["smp"]), max(table["rst"]))
    if high <= 0:
        raise BadInput("the strobe and the reset never rose")
    threshold = high / 2

    # reads at the strobe
    check_reads(table, crossings(times, table["smp"], threshold), threshold, "column")
    measured = [1000 * v for v in strobe_values(times, table["vout"], table["smp"], threshold)]
    cells = [round(v) for v in strobe_values(times, table["raddr"], table["smp"], threshold)]
    expected = read_expected(expected_path)
    levels = [level for _, _, level, _ in expected]
    errors = len(crossings(times, table["err"], threshold, falling=False))
    count = min(len(measured), len(levels))
    if count < 3:
        raise BadInput(f"only {len(measured)} reads")
    gain, offset = best_fit(levels[:count], measured[:count])
    line = [gain * level + offset for level in levels]
    if GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        wrong = wrong_reads(measured, line, tolerance_mv)
    else:
        wrong = len(levels)
    wrong += sum(1 for got, (_, cell, _, _) in zip(cells, expected) if got != cell)

    # linearity over the distinct levels, first read of each
    pairs = {}
    for got, level in zip(measured, levels):
        pairs.setdefault(level, got)

    # output difference left at the end of each reset that follows a read
    reads = crossings(times, table["smp"], threshold)
    ends = crossings(times, table["rst"], threshold)
    residual = [abs(1000 * value_at(times, table["vout"], end)) for end in ends if any(r < end for r in reads)]
    if not residual:
        raise BadInput("no reset followed a read")

    # sampling cell's BP low to the next cell's BP high or WRN low
    to_bp = delays(times, table["bp0"], table["bp1"], threshold, True, False)
    to_wr = delays(times, table["bp0"], table["wrn1"], threshold, True, True)
    if not to_bp or not to_wr:
        raise BadInput("cell 0 was never followed by cell 1")

    return {"wrong_reads": wrong + errors, "reads": len(measured), "logic_errors": errors,
            "gain": gain, "offset_mv": offset, "inl_mv": inl(list(pairs), list(pairs.values())),
            "first_read_error_mv": abs(measured[0] - line[0]),
            "reset_residual_mv": max(residual),
            "bp_to_next_ns": 1e9 * min(to_bp + to_wr)}


def strobe_reads(folder, name, count=None, logic=True, beyond=()):
    """Reads (mV) at the strobe's falling edges; with the logic running, also their cells and
    the logic's error pulses. Reads listed in beyond skip the common-mode check."""
    names = ["time", "vout", "vcm", "vocm", "rdany", "smp"] + (["raddr", "err"] if logic else [])
    table = read_table(Path(folder) / name, names)
    times, threshold = table["time"], max(table["smp"]) / 2
    if threshold <= 0:
        raise BadInput(f"{name}: the strobe never rose")
    check_reads(table, crossings(times, table["smp"], threshold), threshold, name, beyond)
    reads = [1000 * v for v in strobe_values(times, table["vout"], table["smp"], threshold)]
    cells, errors = [], 0
    if logic:
        cells = [round(v) for v in strobe_values(times, table["raddr"], table["smp"], threshold)]
        errors = len(crossings(times, table["err"], threshold, falling=False))
    if count is not None and len(reads) != count:
        raise BadInput(f"{name}: {len(reads)} reads, not {count}")
    return reads, cells, errors


def pedestal(folder, cells_in_array=32):
    """One read a cell, in cell order."""
    values, _, _ = strobe_reads(folder, "pedestal.dat", cells_in_array, logic=False)
    mean = sum(values) / len(values)
    return {"rms_mv": rms_spread(values), "mean_mv": mean, "worst_mv": max(values, key=lambda v: abs(v - mean)) - mean}


RIPPLE_PHASES = ["sampling", "transfer", "strobe", "bp"]


def ripple(folder, cells=2):
    """One clean pass over the cells, then one pass for each ripple phase, in one record."""
    reads, _, _ = strobe_reads(folder, "ripple.dat", cells * (1 + len(RIPPLE_PHASES)), logic=False)
    clean = reads[:cells]
    figures = {}
    for run, phase in enumerate(RIPPLE_PHASES, start=1):
        rippled = reads[run * cells:(run + 1) * cells]
        figures[f"{phase}_mv"] = max(abs(a - b) for a, b in zip(rippled, clean))
    figures["error_mv"] = max(figures.values())
    return figures


def settle(folder, at=20e-9, transfer=200e-9):
    """A normal read on rd2 gives the time from RD closing to its strobe. The long transfers on
    rd0 and rd1 give the error at 20 ns and at that strobe time, against their final value."""
    names = ["time", "vout", "vcm", "vocm", "smp", "rd0", "rd1", "rd2", "vra"]
    table = read_table(Path(folder) / "settle.dat", names)
    times = table["time"]
    threshold = max(table["smp"]) / 2
    if threshold <= 0:
        raise BadInput("settle: the strobe never rose")

    def closes(line):
        starts = crossings(times, table[line], threshold, falling=False)
        if len(starts) != 1:
            raise BadInput(f"settle: {line} closed {len(starts)} times, not once")
        return starts[0]

    def common_mode(when, what):
        offset = value_at(times, table["vcm"], when) - value_at(times, table["vocm"], when)
        if abs(offset) > COMMON_MODE_LIMIT:
            raise BadInput(f"settle: {what} has its output common mode {1000 * offset:+.1f} mV from VOCM")

    strobes = crossings(times, table["smp"], threshold)
    if len(strobes) != 1:
        raise BadInput(f"settle: {len(strobes)} strobes, not 1")
    window = strobes[0] - closes("rd2")
    if not 0 < window < transfer:
        raise BadInput("settle: the normal read's strobe does not follow its RD")
    common_mode(strobes[0], "the normal read")

    errors, at_strobe, kicks = [], [], []
    for line in ("rd0", "rd1"):
        start = closes(line)
        before = value_at(times, table["vout"], start - 1e-9)
        final = value_at(times, table["vout"], start + transfer - 5e-9)
        if abs(final - before) < 0.1:
            raise BadInput(f"settle: the read on {line} moved the output by under 100 mV")
        common_mode(start + transfer - 5e-9, f"the read on {line}")
        step = abs(final - before)
        errors.append(100 * abs(value_at(times, table["vout"], start + at) - final) / step)
        at_strobe.append(100 * abs(value_at(times, table["vout"], start + window) - final) / step)
        rest = value_at(times, table["vra"], start - 1e-9)
        kicks.append(1000 * max(abs(v - rest) for t, v in zip(times, table["vra"]) if start <= t <= start + at))
    return {"error_pct": max(errors), "strobe_error_pct": max(at_strobe), "rd_to_smp_ns": 1e9 * window,
            "vra_kick_mv": max(kicks)}


CASCODES = ["xnc1", "xnc2", "xnk1", "xnk2"]     # folding sources and NMOS cascodes, Vds - Vdsat


def span(times, values, start, stop):
    found = [v for t, v in zip(times, values) if start <= t <= stop]
    if not found:
        raise BadInput(f"no point between {start} and {stop}")
    return found


def settle_transfer(folder, at=20e-9, transfer=200e-9, lead=0.5e-9):
    """The summing nodes' common-mode step and peak over the first 20 ns of the full-scale
    transfers on rd0 and rd1, and the least cascode margin while their RD is closed."""
    names = ["time", "smp", "rd0", "rd1", "sumcm"] + CASCODES
    table = read_table(Path(folder) / "settle.dat", names)
    times = table["time"]
    threshold = max(table["smp"]) / 2
    if threshold <= 0:
        raise BadInput("settle: the strobe never rose")

    steps, peaks, margins = [], [], []
    for line in ("rd0", "rd1"):
        starts = crossings(times, table[line], threshold, falling=False)
        if len(starts) != 1:
            raise BadInput(f"settle: {line} closed {len(starts)} times, not once")
        start = starts[0]
        opens = [t for t in crossings(times, table[line], threshold) if t > start]
        if not opens or opens[0] < start + transfer - 5e-9:
            raise BadInput(f"settle: the transfer on {line} ended before {1e9 * transfer:.0f} ns")

        # common mode against its level just before RD closes
        rest = value_at(times, table["sumcm"], start - lead)
        steps.append(1000 * (value_at(times, table["sumcm"], start + at) - rest))
        peaks.append(1000 * max((v - rest for v in span(times, table["sumcm"], start, start + at)), key=abs))
        margins.append(1000 * min(min(span(times, table[name], start, opens[0])) for name in CASCODES))
    return {"transfer_cm_step_mv": max(steps, key=abs), "transfer_cm_peak_mv": max(peaks, key=abs),
            "cascode_margin_mv": min(margins)}


def settle_bench(folder):
    return {**settle(folder), **settle_transfer(folder)}


def droop(folder):
    """The first read is the short hold, the last the long one; the reads between are of other
    cells during the hold."""
    names = ["time", "vout", "vcm", "vocm", "rdany", "smp", "plbp", "plbn", "hold"]
    table = read_table(Path(folder) / "droop.dat", names)
    times, threshold = table["time"], max(table["smp"]) / 2
    if threshold <= 0:
        raise BadInput("droop: the strobe never rose")
    check_reads(table, crossings(times, table["smp"], threshold), threshold, "droop")
    reads = strobe_values(times, table["vout"], table["smp"], threshold)
    if len(reads) < 2:
        raise BadInput(f"droop: {len(reads)} reads, not at least 2")
    reads = [reads[0], reads[-1]]
    start = table["hold"][0] + 5e-9
    end = crossings(times, table["smp"], threshold)[-1] - 20e-9
    plate = [value_at(times, table["plbp"], t) - value_at(times, table["plbn"], t) for t in (start, end)]
    return {"droop_mv": 1000 * abs(reads[1] - reads[0]), "short_hold_mv": 1000 * reads[0],
            "plate_b_drift_mv": 1000 * (plate[1] - plate[0])}


def startup(folder, band=0.01, window=50e-9):
    names = ["time", "vcm", "vra", "vcms", "vsr", "vocm", "isup", "clk", "ramp"]
    table = read_table(Path(folder) / "startup.dat", names)
    times = table["time"]
    ramp = table["ramp"][0]
    # every second rising edge, so every sample falls in the same phase of the reset and
    # transfer periods, which alternate every clock
    edges = [t for t in crossings(times, table["clk"], max(table["clk"]) / 2, falling=False) if t > ramp][::2]
    if len(edges) < 8:
        raise BadInput("startup: fewer than eight read cycles after the ramp")

    # supply current averaged over two clocks
    def average(a, b):
        points = [(t, v) for t, v in zip(times, table["isup"]) if a <= t <= b]
        area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
        return area / (points[-1][0] - points[0][0])

    series = {name: [value_at(times, table[name], t) for t in edges] for name in names[1:6]}
    series["isup"] = [average(t - window, t) for t in edges]
    last_out = ramp
    for name, values in series.items():
        final = sum(values[-4:]) / 4
        for t, v in zip(edges, values):
            if abs(v - final) > band * abs(final):
                last_out = max(last_out, t)
    if last_out >= edges[-4]:
        raise BadInput("startup: still moving at the end of the record")
    return {"ready_us": 1e6 * (last_out - ramp)}


FULL_SCALE = 0.3             # V differential


def overrange(folder, reads=4):
    """A 3-cell read of a pulse beyond full scale, then an in-range read, against the same
    record without the pulse. Each record must have driven the input as named."""
    records = {}
    for name, beyond in (("overrange.dat", True), ("reference.dat", False)):
        table = read_table(Path(folder) / name, ["vinp", "vinn"])
        peak = max((p - n for p, n in zip(table["vinp"], table["vinn"])), key=abs)
        if (abs(peak) > FULL_SCALE) != beyond:
            raise BadInput(f"{name}: the input peaks at {1000 * peak:.0f} mV, "
                           f"{'within' if beyond else 'beyond'} full scale")
        low = min(table["vinp"] + table["vinn"])
        if low < -1e-6:
            raise BadInput(f"{name}: an input side falls to {1000 * low:.0f} mV")
        # the reads of the pulse itself are past full scale, where the common mode is not held
        records[name], _, _ = strobe_reads(folder, name, reads, logic=False,
                                           beyond=range(reads - 1) if beyond else ())
    pulse, clean = records["overrange.dat"], records["reference.dat"]
    figures = {f"overrange_read{index}_mv": value for index, value in enumerate(pulse[:-1], start=1)}
    figures.update({"next_read_mv": clean[-1], "next_read_error_mv": abs(pulse[-1] - clean[-1])})
    return figures


# NOISE
# The deck leaves its levels in noise_levels.txt and the spectra of every noise source in two
# ngspice raw files: the written cell's plate difference (sampling) and the output with a cell
# read (transfer). The deck's own netlist, cells.spice, tells which devices are which.
BOLTZMANN = 1.380649e-23
RESET_TO_STROBE = 23.7e-9    # s, RST opens 1.45 ns after the CLK fall, the strobe 25.14 ns after it
NOISE_PATHS = {"kursa_array": "xcol.xarr", "kursa_amp_feedback": "xcol.xamp.xfeedback",
               "kursa_ota": "xcol.xamp.xota"}
OTA_PATH = "xcol.xamp.xota"
CURRENTS = ("igs", "igd", "ibs", "ibd")      # PSP's gate leakage and junction current noise


def read_levels(path):
    """name = value lines."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("=")
        if len(words) != 2:
            raise BadInput(f"{path}:{number} is not 'name = value'")
        try:
            levels[words[0].strip()] = float(words[1])
        except ValueError:
            raise BadInput(f"{path}:{number} is not numeric") from None
    return levels


def read_raw(path):
    """Frequencies, the output density, and each noise source's density with its components
    (flicker, channel, gate and junction currents, ...), from a binary ngspice raw file of a
    noise run with ptspersum. A component follows its source under the source's name and a
    suffix."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise BadInput(f"{path} is not a binary raw file")
    head = data[:mark].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in head if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in head if line.startswith("No. Points:")).split(":")[1])
        start = head.index("Variables:") + 1
        names = [head[start + index].split("\t")[2] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise BadInput(f"{path} has a garbled header") from None
    if "Flags: real" not in head:
        raise BadInput(f"{path} does not hold real data")
    values = array("d")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BadInput(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    values.frombytes(body)
    if names[0] != "frequency" or points < 2:
        raise BadInput(f"{path} is not a frequency sweep")
    frequency = list(values[0::count])
    total = None
    sources, components, current = {}, {}, None
    for index, name in enumerate(names[1:], start=1):
        if name == "onoise_spectrum":
            total = list(values[index::count])
        elif current and name.startswith(f"onoise_{current}_"):
            components[current].append((name[len(f"onoise_{current}_"):], list(values[index::count])))
        elif name.startswith("onoise_"):
            current = name[len("onoise_"):]
            sources[current], components[current] = list(values[index::count]), []
    if total is None or not sources:
        raise BadInput(f"{path} lacks the output spectrum or its sources")
    return frequency, total, sources, components


def band_power(frequency, density, weight_period=None):
    """Integral of density squared over the sweep, by trapezoids. With weight_period T the
    density is weighted by 4 sin^2(pi f T), the reset's clearing of a current integrated from
    the reset to the strobe, averaged exactly over each interval."""
    def weight_integral(f):
        return 2 * f - math.sin(2 * math.pi * f * weight_period) / (math.pi * weight_period)

    power = 0.0
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        mean = (density[index - 1] ** 2 + density[index] ** 2) / 2
        span_weight = (f2 - f1) if weight_period is None else weight_integral(f2) - weight_integral(f1)
        power += mean * span_weight
    return power


def mos_lines(netlist, subckt):
    """(instance, drain, gate, source) of every MOS in one subcircuit of a SPICE netlist."""
    devices, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and "_lv_" in words[5]:
            devices.append((words[0].lower(), words[1], words[2], words[3]))
    return devices


def noise_devices(netlist):
    """Sources named by path: the written cell's sampling switches (MW and MB); the switches on
    the summing nodes that are off in the transfer (the reset switches and the other cells'
    read switches); and the other devices with a terminal on a summing node (the read cell's
    switch and the input devices), whose gate and junction currents also reach it."""
    sampling, off, touching = set(), set(), set()
    written = (f"WRN{NOISE_WRITE}", f"BP{NOISE_WRITE}")
    plates = tuple(f"xc{NOISE_WRITE}_pl{plate}" for plate in ("ap", "an", "bp", "bn"))
    summing = ("SUMP", "SUMN")
    for subckt, path in NOISE_PATHS.items():
        devices = mos_lines(netlist, subckt)
        if not devices:
            raise BadInput(f"the netlist holds no MOS in {subckt}")
        for name, drain, gate, source in devices:
            channel, key = (drain, source), f"{path}.{name}."
            if gate in written and any(node in plates for node in channel):
                sampling.add(key)
            if gate != f"RD{NOISE_READ}" and any(node in summing for node in channel):
                off.add(key)
            elif any(node in summing for node in (drain, gate, source)):
                touching.add(key)
    if len(sampling) != 4:
        raise BadInput(f"found {len(sampling)} sampling switches of cell {NOISE_WRITE}, not 4")
    if not off or not touching:
        raise BadInput("found no off switch or no other device on the summing nodes")
    return sampling, off, touching


def matching(sources, paths):
    found = {name for name in sources if any(path in name for path in paths)}
    if len({path for path in paths if any(path in name for name in sources)}) != len(paths):
        raise BadInput("a device of the netlist has no noise source in the run")
    return found


def noise(folder):
    folder = Path(folder)
    levels = read_levels(folder / "noise_levels.txt")
    for name in ("kelvin", "follower_gain", "cf", "cs", "summing_cap", "reset_out"):
        if name not in levels:
            raise BadInput(f"noise_levels.txt lacks {name}")
    if not (0.5 < levels["follower_gain"] < 1.5 and levels["kelvin"] > 200):
        raise BadInput("noise: follower gain or temperature out of range")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise BadInput(f"{netlist} is missing")
    sampling_switches, off_switches, touching = noise_devices(netlist.read_text())

    # sources and their sum must agree
    spectra = {}
    for name in ("sampling", "transfer"):
        frequency, total, sources, components = read_raw(folder / f"{name}.raw")
        whole = band_power(frequency, total)
        parts = sum(band_power(frequency, density) for density in sources.values())
        if not math.isclose(whole, parts, rel_tol=1e-3):
            raise BadInput(f"{name}.raw: its sources add up to {parts:.4g} V^2, not {whole:.4g}")
        spectra[name] = frequency, whole, sources, components
    kt = BOLTZMANN * levels["kelvin"]
    gain = levels["follower_gain"]        # the read's gain is one, Cs and Cf being equal units

    # sampling: the switches at kT/C a side, the rest as .noise gives it
    frequency, whole, sources, _ = spectra["sampling"]
    switches = sum(band_power(frequency, sources[name]) for name in matching(sources, sampling_switches))
    follower = whole - switches
    sampling = 2 * kt / levels["cs"] + follower

    # transfer: the reset clears the charge that currents into the summing nodes leave on Cf,
    # so those are weighted; the amplifier's voltage noise and the read switch's channel are not
    frequency, whole, sources, components = spectra["transfer"]
    shares = {name: band_power(frequency, density) for name, density in sources.items()}
    cleared = [(name, sources[name]) for name in matching(sources, off_switches)]
    cleared += [(name, density) for name in matching(sources, touching)
                for suffix, density in components[name] if suffix in CURRENTS]
    for name, density in cleared:
        shares[name] += band_power(frequency, density, RESET_TO_STROBE) - band_power(frequency, density)
    transfer = whole + sum(shares.values()) - sum(band_power(frequency, density) for density in sources.values())
    amplifier = sum(share for name, share in shares.items() if f"{OTA_PATH}." in name)

    reset = levels["reset_out"] ** 2
    figures = {"temperature_c": levels["kelvin"] - 273.15, "follower_gain": gain,
               "cs_ff": 1e15 * levels["cs"], "cf_ff": 1e15 * levels["cf"],
               "summing_ff": 1e15 * levels["summing_cap"],
               "sampling_uv": 1e6 * math.sqrt(sampling) / gain, "follower_uv": 1e6 * math.sqrt(follower) / gain,
               "reset_uv": 1e6 * math.sqrt(reset) / gain, "transfer_uv": 1e6 * math.sqrt(transfer) / gain,
               "amp_uv": 1e6 * math.sqrt(amplifier) / gain}
    figures["input_uv"] = 1e6 * math.sqrt(sampling + reset + transfer) / gain
    return figures


BENCHES = {"pedestal": pedestal, "ripple": ripple, "settle": settle_bench, "droop": droop, "startup": startup,
           "overrange": overrange, "noise": noise}


def main(argv):
    args = list(argv[1:])
    bench = args.pop(0) if args else None
    expected = args.pop(0) if bench == "column" and args else None
    if bench not in BENCHES and not (bench == "column" and expected):
        print("usage: measure.py column EXPECTED [FOLDER] | measure.py BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        figures = column(folder, expected) if bench == "column" else BENCHES[bench](folder)
    except BadInput as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_pattern  # noqa: E402
import measure  # noqa: E402
from measure import BadInput  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = 32
FULL_SCALE = 0.3              # V differential
DECKS = ("pedestal", "model_calibration", "model_comparison")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


# TRANSFER FIT
def fit_odd(inputs, outputs):
    """Least-squares gain and cubic term of y = gain * x + cubic * x^3."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise BadInput("the transfer fit needs at least three pairs of equal count")
    s2 = sum(x ** 2 for x in inputs)
    s4 = sum(x ** 4 for x in inputs)
    s6 = sum(x ** 6 for x in inputs)
    b1 = sum(x * y for x, y in zip(inputs, outputs))
    b3 = sum(x ** 3 * y for x, y in zip(inputs, outputs))
    determinant = s2 * s6 - s4 * s4
    if abs(determinant) <= 1e-9 * s2 * s6:
        raise BadInput("the transfer fit needs at least two nonzero input levels of different size")
    return (b1 * s6 - b3 * s4) / determinant, (s2 * b3 - s4 * b1) / determinant


def invert(gain, cubic, output):
    """Input that gives output through the odd transfer, by Newton steps from the linear guess."""
    x = output / gain
    for _ in range(20):
        slope = gain + 3 * cubic * x * x
        if slope <= 0:
            raise BadInput("the transfer folds over within the read range")
        step = (gain * x + cubic * x ** 3 - output) / slope
        x -= step
        if abs(step) < 1e-12:
            return x
    raise BadInput("the transfer could not be inverted")


# WRITE-PATH DELAY
def edge_delay(read_input, height, lead, tau):
    """Delay from the sampling edge back to the input value that a cell holds, on the rising
    edge of a CR-RC pulse of the given height (V) and peaking time (ns) that starts lead ns
    before the sampling edge."""
    fraction = read_input / height if height else -1.0
    if not 0 < fraction < 1:
        raise BadInput(f"the read {1000 * read_input:.1f} mV lies outside the pulse's rising edge")
    low, high = 0.0, tau                       # the rising edge, up to the peak
    for _ in range(60):
        middle = (low + high) / 2
        if middle / tau * math.exp(1 - middle / tau) < fraction:
            low = middle
        else:
            high = middle
    return lead - (low + high) / 2


# DROOP
def droop_terms(long_reads, short_reads, hold_us, levels):
    """Offset (V/us) and slope (1/us) of the held input's drift, from pairs at two levels."""
    if len(long_reads) != 2 or len(short_reads) != 2 or len(levels) != 2 or len(hold_us) != 2:
        raise BadInput("the droop needs two levels, each held long and short")
    if levels[0] == levels[1]:
        raise BadInput("the droop needs two different levels")
    rates = []
    for long, short, hold in zip(long_reads, short_reads, hold_us):
        if hold <= 0:
            raise BadInput("the long hold must outlast the short one")
        rates.append((long - short) / hold)
    slope = (rates[0] - rates[1]) / (levels[0] - levels[1])
    return rates[0] - slope * levels[0], slope


# CALIBRATION
def read_calibration_plan(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 5:
            raise BadInput(f"{path}: '{line}' is not 'read cell kind level edge_ns'")
        rows.append((int(words[1]), words[2], float(words[3]), float(words[4])))
    if not rows:
        raise BadInput(f"{path} lists no reads")
    return rows


def strobe_times(folder, name):
    table = measure.read_table(Path(folder) / name, ["time", "smp"])
    threshold = max(table["smp"]) / 2
    return [1e9 * t for t in measure.crossings(table["time"], table["smp"], threshold)]


def calibrate(folder, plan, edge_pulse, pedestal):
    """Model parameters from the calibration record, reads in mV and times in ns."""
    values, _, _ = measure.strobe_reads(folder, "model_calibration.dat", len(plan), logic=False)
    strobes = strobe_times(folder, "model_calibration.dat")
    inputs, outputs, short = [], [], {}
    for (cell, kind, level, edge), value, strobe in zip(plan, values, strobes):
        if kind == "level":
            inputs.append(level / 1000)
            outputs.append((value - pedestal[cell]) / 1000)
            short[level] = (outputs[-1], strobe - edge)
    gain, cubic = fit_odd(inputs, outputs)
    residual = max(abs(y - gain * x - cubic * x ** 3) for x, y in zip(inputs, outputs))

    height, lead, tau = edge_pulse
    delays, long_reads, short_reads, holds, levels = [], [], [], [], []
    for (cell, kind, level, edge), value, strobe in zip(plan, values, strobes):
        output = (value - pedestal[cell]) / 1000
        if kind == "edge":
            held = invert(gain, cubic, output)
            delays.append(edge_delay(held, level * height / 1000, lead, tau))
        elif kind == "hold":
            if level not in short:
                raise BadInput(f"no short hold at {level:g} mV to compare the long one with")
            reference, reference_hold = short[level]
            long_reads.append(invert(gain, cubic, output))
            short_reads.append(invert(gain, cubic, reference))
            holds.append(((strobe - edge) - reference_hold) / 1000)
            levels.append(level / 1000)
    if len(delays) != 2:
        raise BadInput(f"{len(delays)} pulse-edge reads, not a positive and a negative one")
    offset, slope = droop_terms(long_reads, short_reads, holds, levels)
    return {"gain": gain, "cubic": cubic, "write_delay_ns": sum(delays) / 2,
            "write_delay_spread_ns": abs(delays[0] - delays[1]),
            "droop_offset_v_per_us": offset, "droop_slope_per_us": slope,
            "fit_residual_mv": 1000 * residual}


def compare(transistor, model):
    """Worst difference (mV) of reads paired in order; a missing read or another cell fails."""
    (values, cells), (model_values, model_cells) = transistor, model
    if len(values) != len(model_values):
        raise BadInput(f"the transistors gave {len(values)} reads and the model {len(model_values)}")
    if not values:
        raise BadInput("no reads to compare")
    for index, (cell, model_cell) in enumerate(zip(cells, model_cells)):
        if cell != model_cell:
            raise BadInput(f"read {index} came from cell {cell} on transistors and {model_cell} in the model")
    return max(abs(a - b) for a, b in zip(values, model_values))


def model_reads(log):
    values, cells = [], []
    for line in log.split("\n"):
        words = line.split()
        if words[:1] == ["read"]:
            if len(words) != 4:
                raise BadInput(f"model: '{line}' is not 'read index cell mV'")
            if int(words[1]) != len(values):
                raise BadInput("model: reads out of order")
            cells.append(int(words[2]))
            values.append(float(words[3]))
    return values, cells


# RUNS
def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BadInput(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(folder, name, header, netlist):
    """The bench deck with the corner's models and the column's blocks after its title."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join([text[0], f".include {header}", f".include {netlist}"] + text[1:]))
    return path


def simulate(folder, header, netlist):
    spiceinit(folder)
    runs = []
    for name in DECKS:
        path = deck(folder, name, header, netlist)
        log = open(Path(folder) / f"{name}.log", "w")
        runs.append((name, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT), log))
    failed = []
    for name, process, log in runs:
        if process.wait() != 0:
            failed.append(name)
        log.close()
    if failed:
        raise BadInput(f"ngspice failed on {', '.join(failed)} (see its log in {folder})")


def run_model(folder, parameters):
    binary = Path(folder) / "model_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(ROOT / "tests/cases"),
                       f'-Pmodel_tb.PARAMETERS="{parameters}"', "-o", str(binary),
                       str(ROOT / "model/kursa_column.sv"), str(ROOT / "rtl/kursa_pointer.sv"),
                       str(ROOT / "benches/model_tb.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BadInput(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "reads = " not in result.stdout:
        raise BadInput(f"the model run failed (see {folder}/model_tb.log)")
    return model_reads(result.stdout)


def write_parameters(path, parameters, pedestal):
    lines = [f"{name} {parameters[name]:.9g}" for name in
             ("gain", "cubic", "write_delay_ns", "droop_offset_v_per_us", "droop_slope_per_us")]
    lines += [f"pedestal_{cell} {value / 1000:.9g}" for cell, value in enumerate(pedestal)]
    Path(path).write_text("# Generated by benches/model.py from this run's block runs.\n" + "\n".join(lines) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model.py: run by the sign-off command, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST",
              file=sys.stderr)
        return 2
    try:
        simulate(folder, header, netlist)
        pedestal, _, _ = measure.strobe_reads(folder, "pedestal.dat", CELLS, logic=False)
        plan = read_calibration_plan(ROOT / "tests/cases/model_calibration_expected.txt")
        edge_pulse = (*make_pattern.MODEL_EDGE, make_pattern.MODEL_TAU)
        parameters = calibrate(folder, plan, edge_pulse, pedestal)
        path = Path(folder) / "model_parameters.txt"
        write_parameters(path, parameters, pedestal)

        values, cells, errors = measure.strobe_reads(folder, "model_comparison.dat", logic=True)
        if errors:
            raise BadInput(f"the logic dropped {errors} triggers on transistors")
        model_values, model_cells = run_model(folder, path)
        error = compare((values, cells), (model_values, model_cells))
    except BadInput as problem:
        print(f"model.py: {problem}", file=sys.stderr)
        return 1
    mean = sum(pedestal) / CELLS
    figures = {"gain": parameters["gain"],
               "cubic_mv": 1000 * parameters["cubic"] * FULL_SCALE ** 3,
               "fit_residual_mv": parameters["fit_residual_mv"],
               "write_delay_ns": parameters["write_delay_ns"],
               "write_delay_spread_ns": parameters["write_delay_spread_ns"],
               "droop_mv_per_us": 1000 * abs(parameters["droop_offset_v_per_us"]
                                             + parameters["droop_slope_per_us"] * FULL_SCALE),
               "pedestal_mean_mv": mean,
               "pedestal_spread_mv": measure.rms_spread(pedestal),
               "reads": len(values),
               "read_error_mv": error}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

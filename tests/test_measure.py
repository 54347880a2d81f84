import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


# WAVEFORMS
def test_crossings_falls_and_rises():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 1.0]
    assert measure.crossings(times, values, 0.5) == pytest.approx([2.5])
    assert measure.crossings(times, values, 0.5, falling=False) == pytest.approx([0.5, 3.5])


def test_strobe_samples_at_falling_edge_not_rising():
    times = [i * 0.1 for i in range(101)]
    ramp = [t * 2.0 for t in times]                       # 2 V per unit time
    strobe = [1.0 if 2.0 <= t < 6.0 else 0.0 for t in times]
    got = measure.strobe_values(times, ramp, strobe, 0.5)
    assert got == pytest.approx([2 * 5.95], abs=1e-9)      # edge between 5.9 and 6.0


def test_value_outside_record_fails():
    with pytest.raises(measure.BadInput):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


# FIGURES
def test_wrong_reads_counts_misses_and_missing():
    assert measure.wrong_reads([100.0, 200.0, 300.0], [100.0, 216.0, 300.0], 15.0) == 1
    assert measure.wrong_reads([100.0, 200.0], [100.0, 200.0, 300.0], 15.0) == 1
    assert measure.wrong_reads([100.0, -200.0], [100.0, 200.0], 15.0) == 1


def test_inl_of_a_line_is_zero_and_of_a_bow_is_its_height():
    inputs = [-300.0 + 20.0 * i for i in range(31)]
    assert measure.inl(inputs, [2 * x + 5 for x in inputs]) == pytest.approx(0.0, abs=1e-9)
    bowed = [x + 4.0 * (1 - (x / 300.0) ** 2) for x in inputs]
    # the best-fit line of a 4 mV parabola leaves about 2.7 mV at the ends
    assert 2.0 < measure.inl(inputs, bowed) < 3.0


def test_inl_catches_a_single_step():
    inputs = [float(i) for i in range(10)]
    outputs = list(inputs)
    outputs[5] += 10.0
    assert measure.inl(inputs, outputs) == pytest.approx(9.0, abs=0.05)
    assert measure.inl(list(reversed(inputs)), list(reversed(outputs))) == pytest.approx(9.0, abs=0.05)


def test_rms_spread_is_about_the_mean():
    assert measure.rms_spread([1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.0)
    assert measure.rms_spread([10.0, 12.0]) == pytest.approx(1.0)
    with pytest.raises(measure.BadInput):
        measure.rms_spread([3.0])


def test_fit_needs_levels():
    with pytest.raises(measure.BadInput):
        measure.best_fit([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


# FILES
def write_column(folder, reads, levels, cells=None, step=1e-9, residual=0.0):
    """A record with one RD pulse and one strobe per read, holding vout at the level in volts
    and the output common mode at VOCM, then a reset that leaves residual volts. Cell 0's BP
    falls one step before cell 1's BP rises and two before its WRN falls."""
    lines = ["time vout vcm vocm rdany smp raddr err rst bp0 wrn0 bp1 wrn1"]
    t = 0.0
    for index, level in enumerate(levels):
        cell = cells[index] if cells else index
        for strobe, rd, rst, vout in ((0.0, 0.0, 0.0, level), (1.2, 1.2, 0.0, level), (1.2, 1.2, 0.0, level),
                                      (0.0, 0.0, 0.0, level), (0.0, 0.0, 1.2, residual * 1000),
                                      (0.0, 0.0, 1.2, residual * 1000), (0.0, 0.0, 0.0, residual * 1000)):
            bp0 = 1.2 if t < 1.5 * step else 0.0
            bp1 = 1.2 if t > 2.5 * step else 0.0
            wrn1 = 0.0 if t > 3.5 * step else 1.2
            lines.append(f"{t:.6e} {vout / 1000:.6e} 0.55 0.55 {rd} {strobe} {cell} 0 {rst} {bp0} 0 {bp1} {wrn1}")
            t += step
    Path(folder, "column.dat").write_text("\n".join(lines) + "\n")
    expected = Path(folder, "expected.txt")
    rows = ["# read sample cell level_mv three_cell"]
    rows += [f"{i} {i} {i} {level} 0" for i, level in enumerate(reads)]
    expected.write_text("\n".join(rows) + "\n")
    return expected


def test_column_figures(tmp_path):
    levels = [-300.0, -100.0, 100.0, 300.0]
    expected = write_column(tmp_path, levels, levels)
    figures = measure.column(tmp_path, expected)
    assert figures["wrong_reads"] == 0 and figures["reads"] == 4
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bp_to_next_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["reset_residual_mv"] == pytest.approx(0.0, abs=1e-9)


def test_column_reset_residual(tmp_path):
    levels = [-300.0, -100.0, 100.0, 300.0]
    expected = write_column(tmp_path, levels, levels, residual=0.0004)
    assert measure.column(tmp_path, expected)["reset_residual_mv"] == pytest.approx(0.4, abs=1e-6)


def test_column_counts_a_wrong_level_and_a_wrong_cell(tmp_path):
    levels = [-300.0, -200.0, -100.0, 0.0, 100.0, 200.0, 300.0]
    got = [0.94 * v + 2.0 for v in levels]
    got[3] += 40.0                                         # one read from another sample
    expected = write_column(tmp_path, levels, got, cells=[0, 1, 2, 3, 4, 9, 6])
    figures = measure.column(tmp_path, expected)
    assert figures["wrong_reads"] == 2
    assert 0.93 < figures["gain"] < 0.95


def test_column_gain_is_fitted_and_bounded(tmp_path):
    levels = [-300.0, -100.0, 100.0, 300.0]
    expected = write_column(tmp_path, levels, [0.94 * v - 3.0 for v in levels])
    figures = measure.column(tmp_path, expected)
    assert figures["wrong_reads"] == 0
    assert figures["gain"] == pytest.approx(0.94) and figures["offset_mv"] == pytest.approx(-3.0)
    expected = write_column(tmp_path, levels, [0.5 * v for v in levels])
    assert measure.column(tmp_path, expected)["wrong_reads"] == 4
    expected = write_column(tmp_path, levels, [-v for v in levels])       # swapped outputs
    assert measure.column(tmp_path, expected)["wrong_reads"] == 4


def test_column_missing_record_fails(tmp_path):
    expected = write_column(tmp_path, [1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    Path(tmp_path, "column.dat").unlink()
    with pytest.raises(measure.BadInput):
        measure.column(tmp_path, expected)


def test_column_garbled_record_fails(tmp_path):
    expected = write_column(tmp_path, [1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    path = Path(tmp_path, "column.dat")
    path.write_text(path.read_text().replace("1.2", "x.y", 1))
    with pytest.raises(measure.BadInput):
        measure.column(tmp_path, expected)
    assert measure.main(["measure.py", "column", str(expected), str(tmp_path)]) == 1


def test_delays_are_signed():
    times = [float(i) for i in range(10)]
    early = [1.0 if t < 3 else 0.0 for t in times]          # falls at 2.5
    late = [1.0 if t >= 5 else 0.0 for t in times]          # rises at 4.5
    assert measure.delays(times, early, late, 0.5) == pytest.approx([2.0])
    assert measure.delays(times, late, early, 0.5, start_falling=False, stop_falling=True) == pytest.approx([-2.0])


# OTHER BENCHES
def write_table(path, names, rows):
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def strobe_rows(levels_mv, cells, step=1e-9, common_mode=None, rd_pulses=None):
    """One RD pulse and one strobe a read: vout holds the level while the strobe is high and
    falls. common_mode gives each read's output common mode against VOCM (0.55 V) in mV;
    rd_pulses the number of RD pulses before each strobe."""
    rows, t = [], 0.0
    for index, (level, cell) in enumerate(zip(levels_mv, cells)):
        vcm = 0.55 + (common_mode[index] if common_mode else 0.0) / 1000
        pulses = rd_pulses[index] if rd_pulses else 1
        rd = [1.2 if 2 * p + 1 < 2 * pulses else 0.0 for p in range(3)]
        for step_index, (strobe, rdany) in enumerate(((0.0, 0.0), (0.0, rd[0]), (0.0, 0.0), (0.0, rd[1]),
                                                      (1.2, 0.0), (1.2, 0.0), (0.0, 0.0))):
            rows.append((t, level / 1000, vcm, 0.55, rdany, strobe, cell, 0.0))
            t += step
    return rows


READ_NAMES = ["time", "vout", "vcm", "vocm", "rdany", "smp", "raddr", "err"]


def test_pedestal_rms_over_cells(tmp_path):
    levels = [5.0 + (1.0 if cell % 2 else -1.0) for cell in range(32)]
    write_table(tmp_path / "pedestal.dat", READ_NAMES, strobe_rows(levels, range(32)))
    figures = measure.pedestal(tmp_path)
    assert figures["rms_mv"] == pytest.approx(1.0)
    assert figures["mean_mv"] == pytest.approx(5.0)


def test_pedestal_worst_cell_in_either_order(tmp_path):
    levels = [0.0] * 30 + [3.0, -2.0]
    for order in (levels, list(reversed(levels))):
        write_table(tmp_path / "pedestal.dat", READ_NAMES, strobe_rows(order, range(32)))
        assert measure.pedestal(tmp_path)["worst_mv"] == pytest.approx(3.0 - 1.0 / 32)


def test_pedestal_needs_every_cell(tmp_path):
    write_table(tmp_path / "pedestal.dat", READ_NAMES, strobe_rows([0.0] * 31, list(range(31))))
    with pytest.raises(measure.BadInput):
        measure.pedestal(tmp_path)


def test_common_mode_off_by_more_than_5_mv_fails(tmp_path):
    levels = [0.0] * 32
    write_table(tmp_path / "pedestal.dat", READ_NAMES, strobe_rows(levels, range(32), common_mode=[4.0] + [0.0] * 31))
    assert measure.pedestal(tmp_path)["rms_mv"] == pytest.approx(0.0)
    for offset in (6.0, -6.0):
        shifted = [0.0] * 31 + [offset]
        write_table(tmp_path / "pedestal.dat", READ_NAMES, strobe_rows(levels, range(32), common_mode=shifted))
        with pytest.raises(measure.BadInput, match="common mode"):
            measure.pedestal(tmp_path)


def test_rd_closing_twice_or_never_fails(tmp_path):
    levels = [0.0] * 32
    for pulses in (2, 0):
        counts = [1] * 32
        counts[5] = pulses
        write_table(tmp_path / "pedestal.dat", READ_NAMES, strobe_rows(levels, range(32), rd_pulses=counts))
        with pytest.raises(measure.BadInput, match="RD closed"):
            measure.pedestal(tmp_path)


def test_ripple_takes_the_worst_phase_in_either_order(tmp_path):
    clean = [300.0, -300.0]
    shifts = [[0.2, 0], [0, -0.9], [0.4, 0], [0, 0.1]]
    for order in (shifts, list(reversed(shifts))):
        levels = list(clean)
        for shift in order:
            levels += [c + s for c, s in zip(clean, shift)]
        write_table(tmp_path / "ripple.dat", READ_NAMES, strobe_rows(levels, list(range(2)) * 5))
        figures = measure.ripple(tmp_path)
        assert figures["error_mv"] == pytest.approx(0.9, abs=1e-6)
        assert figures[f"{measure.RIPPLE_PHASES[order.index(shifts[1])]}_mv"] == pytest.approx(0.9, abs=1e-6)


def test_ripple_missing_pass_fails(tmp_path):
    write_table(tmp_path / "ripple.dat", READ_NAMES, strobe_rows([1.0] * 8, list(range(2)) * 4))
    with pytest.raises(measure.BadInput):
        measure.ripple(tmp_path)


SETTLE_NAMES = ["time", "vout", "vcm", "vocm", "smp", "rd0", "rd1", "rd2", "vra", "sumcm", "xnc1", "xnc2", "xnk1",
                "xnk2"]


def settle_rows(tau, final=0.3, window=22e-9, step=0.1e-9, second_tau=None, common_mode=((0, 0), (0, 0)),
                dips=()):
    """A normal read on rd2 with its strobe window after RD closes, then a first-order transfer
    on rd0 and a mirror one on rd1, with its own time constant if second_tau is given.
    common_mode gives each transfer's summing-node common-mode (step, peak) in mV: the peak as
    RD closes, decaying in 3 ns to the step. The level sits 10 mV higher until 2 ns before RD
    closes, as after the reset. dips are (cascode, start, stop, margin in V) against 0.1 V."""
    second_tau = second_tau or tau
    normal, first = 10e-9, 60e-9
    second = first + 230e-9
    rows, t = [], 0.0
    while t < second + 250e-9:
        rd2 = 1.2 if normal <= t < normal + 25e-9 else 0.0
        smp = 1.2 if normal + window - 5e-9 <= t < normal + window else 0.0
        rd0 = 1.2 if first <= t < first + 200e-9 else 0.0
        rd1 = 1.2 if second <= t < second + 200e-9 else 0.0
        if normal <= t < normal + 25e-9:
            vout = 0.1
        elif t < first:
            vout = 0.0
        elif t < first + 200e-9:
            vout = final * (1 - math.exp(-(t - first) / tau))
        elif t < second:
            vout = 0.0                                    # reset between the reads
        else:
            vout = -final * (1 - math.exp(-(t - second) / second_tau))
        sumcm = 0.07
        for start, (cm_step, cm_peak) in zip((first, second), common_mode):
            if start - 2e-9 <= t < start:
                sumcm = 0.06
            elif start <= t < start + 200e-9:
                sumcm = 0.06 + (cm_step + (cm_peak - cm_step) * math.exp(-(t - start) / 3e-9)) / 1000
        margins = {name: 0.1 for name in measure.CASCODES}
        for name, start, stop, margin in dips:
            if start <= t < stop:
                margins[name] = margin
        rows.append((t, vout, 0.55, 0.55, smp, rd0, rd1, rd2, 0.45, sumcm) + tuple(margins.values()))
        t += step
    return rows


def test_settle_error_of_a_first_order_step(tmp_path):
    write_table(tmp_path / "settle.dat", SETTLE_NAMES, settle_rows(tau=4e-9))
    figures = measure.settle(tmp_path)
    # exp(-20/4) = 0.67%, against a final value within exp(-195/4) of the step
    assert figures["error_pct"] == pytest.approx(100 * math.exp(-5), rel=0.02)
    assert figures["rd_to_smp_ns"] == pytest.approx(22.0, abs=0.2)
    assert figures["strobe_error_pct"] == pytest.approx(100 * math.exp(-22 / 4), rel=0.05)
    write_table(tmp_path / "settle.dat", SETTLE_NAMES, settle_rows(tau=2e-9))
    assert measure.settle(tmp_path)["error_pct"] == pytest.approx(100 * math.exp(-10), rel=0.05)


def test_settle_takes_the_slower_read_in_either_order(tmp_path):
    for first, second in ((4e-9, 2e-9), (2e-9, 4e-9)):
        write_table(tmp_path / "settle.dat", SETTLE_NAMES, settle_rows(tau=first, second_tau=second))
        assert measure.settle(tmp_path)["error_pct"] == pytest.approx(100 * math.exp(-5), rel=0.02)


def test_settle_strobe_before_20_ns_reads_a_larger_error(tmp_path):
    write_table(tmp_path / "settle.dat", SETTLE_NAMES, settle_rows(tau=4e-9, window=17e-9))
    figures = measure.settle(tmp_path)
    assert figures["strobe_error_pct"] == pytest.approx(100 * math.exp(-17 / 4), rel=0.05)
    assert figures["strobe_error_pct"] > 2 * figures["error_pct"]


def test_settle_rd_closing_twice_fails(tmp_path):
    rows = settle_rows(tau=4e-9)
    rows = [row[:5] + ((0.0,) if 100e-9 < row[0] < 101e-9 else (row[5],)) + row[6:] for row in rows]
    write_table(tmp_path / "settle.dat", SETTLE_NAMES, rows)
    with pytest.raises(measure.BadInput, match="rd0 closed 2 times"):
        measure.settle(tmp_path)


def test_droop_compares_long_with_short_hold(tmp_path):
    names = ["time", "vout", "vcm", "vocm", "rdany", "smp", "plbp", "plbn", "hold"]
    levels = [300.0, -300.0, -300.0, 298.5]          # short hold, two other cells, long hold
    rows = [row[:6] + (0.30, 0.30, 2e-9) for row in strobe_rows(levels, range(4), step=10e-9)]
    write_table(tmp_path / "droop.dat", names, rows)
    assert measure.droop(tmp_path)["droop_mv"] == pytest.approx(1.5, abs=1e-6)
    rows = [row[:6] + (0.30, 0.30, 2e-9) for row in strobe_rows(list(reversed(levels)), range(4), step=10e-9)]
    write_table(tmp_path / "droop.dat", names, rows)
    assert measure.droop(tmp_path)["droop_mv"] == pytest.approx(1.5, abs=1e-6)


def test_droop_garbled_fails(tmp_path):
    (tmp_path / "droop.dat").write_text("time vout vcm vocm rdany smp plbp plbn hold\n0 1 2\n")
    with pytest.raises(measure.BadInput):
        measure.droop(tmp_path)


def test_startup_ready_time(tmp_path):
    names = ["time", "vcm", "vra", "vcms", "vsr", "vocm", "isup", "clk", "ramp"]
    rows, t, step = [], 0.0, 1e-9
    while t < 3e-6:
        settled = t > 1.3e-6                 # every signal final 0.3 us after the ramp
        clk = 1.2 if (t % 25e-9) < 12.5e-9 else 0.0
        v = 1.0 if settled else 0.5
        v *= 1.02 if (t % 50e-9) < 25e-9 else 0.98      # reset and transfer periods differ
        rows.append((t, 0.55 * v, 0.45 * v, 0.3 * v, 0.05 * v, 0.55 * v, 1e-3 * v, clk, 1e-6))
        t += step
    write_table(tmp_path / "startup.dat", names, rows)
    # every second clock edge, so the last one before 1.3 us is at 1.25 us; the averaged
    # current lags one 50 ns window
    assert measure.startup(tmp_path)["ready_us"] == pytest.approx(0.3, abs=0.03)


def test_missing_folder_fails():
    assert measure.main(["measure.py", "pedestal", "/nonexistent/folder"]) == 1


# OVERRANGE
OVERRANGE_NAMES = ["time", "vout", "vcm", "vocm", "rdany", "smp", "vinp", "vinn"]


def write_overrange(folder, pulse, reference, peaks=(0.6, 0.27), low=0.0, common_mode=None,
                    reference_common_mode=None):
    """Both records. Each input side rests at 0.2 V, and once the input peaks at the record's
    level in volts with its low side at low; common_mode and reference_common_mode offset the
    two records' reads as in strobe_rows."""
    for name, levels, peak, offsets in (("overrange.dat", pulse, peaks[0], common_mode),
                                        ("reference.dat", reference, peaks[1], reference_common_mode)):
        rows = strobe_rows(levels, range(len(levels)), common_mode=offsets)
        inputs = [(low + peak, low) if index == 3 else (0.2, 0.2) for index in range(len(rows))]
        rows = [row[:6] + sides for row, sides in zip(rows, inputs)]
        write_table(folder / name, OVERRANGE_NAMES, rows)


def test_overrange_next_read_against_the_reference(tmp_path):
    write_overrange(tmp_path, [480.0, 546.0, 529.0, 271.5], [0.1, 0.2, 0.3, 270.0])
    figures = measure.overrange(tmp_path)
    assert figures["next_read_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["next_read_mv"] == pytest.approx(270.0, abs=1e-6)
    assert [figures[f"overrange_read{i}_mv"] for i in (1, 2, 3)] == pytest.approx([480.0, 546.0, 529.0], abs=1e-6)


def test_overrange_error_is_unsigned_and_ignores_the_overrange_reads(tmp_path):
    for next_read in (268.5, 271.5):
        write_overrange(tmp_path, [480.0, 546.0, 529.0, next_read], [0.0, 0.0, 0.0, 270.0])
        assert measure.overrange(tmp_path)["next_read_error_mv"] == pytest.approx(1.5, abs=1e-6)
    write_overrange(tmp_path, [480.0, 546.0, 529.0, 270.0], [0.0, 0.0, 0.0, 270.0])
    assert measure.overrange(tmp_path)["next_read_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_overrange_records_must_hold_what_they_are_named(tmp_path):
    reads = ([480.0, 546.0, 529.0, 270.0], [0.0, 0.0, 0.0, 270.0])
    for peaks in ((0.27, 0.27), (0.6, 0.6), (0.27, 0.6)):
        write_overrange(tmp_path, *reads, peaks=peaks)
        with pytest.raises(measure.BadInput, match="full scale"):
            measure.overrange(tmp_path)
    write_overrange(tmp_path, *reads, low=-0.1)
    with pytest.raises(measure.BadInput, match="input side"):
        measure.overrange(tmp_path)


def test_overrange_common_mode_off_at_a_read_fails(tmp_path):
    reads = ([480.0, 546.0, 529.0, 270.0], [0.0, 0.0, 0.0, 270.0])
    # the three reads past full scale may leave VOCM; the in-range read and every reference
    # read may not
    write_overrange(tmp_path, *reads, common_mode=[-40.0, 12.0, 0.0, 4.0])
    assert measure.overrange(tmp_path)["next_read_error_mv"] == pytest.approx(0.0, abs=1e-6)
    for pulse, reference in (([0.0, 0.0, 0.0, 6.0], None), ([0.0, 0.0, 0.0, -6.0], None),
                             (None, [-6.0, 0.0, 0.0, 0.0]), (None, [0.0, 0.0, 0.0, 6.0])):
        write_overrange(tmp_path, *reads, common_mode=pulse, reference_common_mode=reference)
        with pytest.raises(measure.BadInput, match="common mode"):
            measure.overrange(tmp_path)


def test_overrange_missing_read_or_record_fails(tmp_path):
    write_overrange(tmp_path, [480.0, 546.0, 270.0], [0.0, 0.0, 0.0, 270.0])
    with pytest.raises(measure.BadInput, match="3 reads"):
        measure.overrange(tmp_path)
    write_overrange(tmp_path, [480.0, 546.0, 529.0, 270.0], [0.0, 0.0, 0.0, 270.0])
    (tmp_path / "reference.dat").unlink()
    with pytest.raises(measure.BadInput, match="missing"):
        measure.overrange(tmp_path)
    assert measure.main(["measure.py", "overrange", str(tmp_path)]) == 1


def test_overrange_garbled_record_fails(tmp_path):
    write_overrange(tmp_path, [480.0, 546.0, 529.0, 270.0], [0.0, 0.0, 0.0, 270.0])
    path = tmp_path / "overrange.dat"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.BadInput, match="not numeric"):
        measure.overrange(tmp_path)
    (tmp_path / "overrange.dat").write_text(" ".join(OVERRANGE_NAMES[:-1]) + "\n0 0 0 0 0 0 0\n1 0 0 0 0 0 0\n")
    with pytest.raises(measure.BadInput, match="lacks vinn"):
        measure.overrange(tmp_path)


def test_settle_common_mode_step_and_peak_in_either_order(tmp_path):
    # worst step and peak by magnitude, of either sign
    for reads, step, peak in ((((-5.0, 23.0), (3.0, -8.0)), -5.0, 23.0), (((6.0, -30.0), (-2.0, 10.0)), 6.0, -30.0)):
        for order in (reads, tuple(reversed(reads))):
            write_table(tmp_path / "settle.dat", SETTLE_NAMES, settle_rows(tau=4e-9, common_mode=order))
            figures = measure.settle_bench(tmp_path)
            assert figures["error_pct"] == pytest.approx(100 * math.exp(-5), rel=0.02)
            # RD closes halfway between two points, 0.05 ns before the decay starts
            expected = step + (peak - step) * math.exp(-19.95 / 3)
            assert figures["transfer_cm_step_mv"] == pytest.approx(expected, abs=0.002)
            assert figures["transfer_cm_peak_mv"] == pytest.approx(peak, abs=0.01)


def test_settle_least_cascode_margin_while_rd_is_closed(tmp_path):
    inside = [("xnc1", 100e-9, 110e-9, 0.02), ("xnk2", 400e-9, 420e-9, -0.012)]
    outside = [("xnk1", 20e-9, 30e-9, -0.05), ("xnc2", 270e-9, 280e-9, -0.05)]   # normal read, reset
    for dips in (inside, list(reversed(inside)), [inside[0]]):
        write_table(tmp_path / "settle.dat", SETTLE_NAMES, settle_rows(tau=4e-9, dips=dips + outside))
        expected = min(margin for _, _, _, margin in dips)
        assert measure.settle_transfer(tmp_path)["cascode_margin_mv"] == pytest.approx(1000 * expected)


def test_settle_missing_common_mode_or_cascode_fails(tmp_path):
    rows = settle_rows(tau=4e-9)
    for missing in ("sumcm", "xnk2"):
        index = SETTLE_NAMES.index(missing)
        write_table(tmp_path / "settle.dat", SETTLE_NAMES[:index] + SETTLE_NAMES[index + 1:],
                    [row[:index] + row[index + 1:] for row in rows])
        with pytest.raises(measure.BadInput, match=missing):
            measure.settle_bench(tmp_path)


def test_settle_short_transfer_fails(tmp_path):
    rows = settle_rows(tau=4e-9)
    rows = [row[:5] + ((0.0,) if 150e-9 < row[0] else (row[5],)) + row[6:] for row in rows]
    write_table(tmp_path / "settle.dat", SETTLE_NAMES, rows)
    with pytest.raises(measure.BadInput, match="transfer on rd0 ended"):
        measure.settle_transfer(tmp_path)


# NOISE
def write_raw(path, frequency, sources, total=None, components=None):
    """A binary ngspice raw file of a noise run with ptspersum: each source, then its
    components under suffixes (by default a flicker part at twice its density, which the
    measurement must leave out)."""
    components = components or {}
    if total is None:
        total = [math.sqrt(sum(density[i] ** 2 for density in sources.values())) for i in range(len(frequency))]
    names = [("frequency", frequency), ("inoise_spectrum", total)]
    for name, density in sources.items():
        names.append((f"onoise_{name}", density))
        names += [(f"onoise_{name}_{suffix}", part) for suffix, part in components.get(name, [("flicker", [2 * d for d in density])])]
    names.append(("onoise_spectrum", total))
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(names)]
    values = measure.array("d", [column[point] for point in range(len(frequency)) for _, column in names])
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + values.tobytes())


def log_sweep(start=1e4, stop=1e11, per_decade=20):
    decades = round(math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(decades * per_decade + 1)]


NOISE_NETLIST = """\
.subckt kursa_array WBP WBN SUMP SUMN VCMS VRA VDD VSS
X1 xc16_plap WRN16 WBP WBP sg13_lv_pmos w=10u l=0.3u
X2 WBN WRN16 xc16_plan WBN sg13_lv_pmos w=10u l=0.3u
X3 xc16_plbp BP16 VCMS VSS sg13_lv_nmos w=4u l=0.13u
X4 VCMS BP16 xc16_plbn VSS sg13_lv_nmos w=4u l=0.13u
X5 xc16_plap WR16 xc16_plap xc16_plap sg13_lv_pmos w=5u l=0.3u
X6 xc15_plbp RD15 SUMP VSS sg13_lv_nmos w=2u l=0.13u
X7 SUMN RD3 xc3_plbn VSS sg13_lv_nmos w=2u l=0.13u
X8 xc15_plbp xc15_plap cap_cmim l=11.49u w=11.49u
.ends kursa_array
.subckt kursa_amp_feedback SUMP SUMN OUTP OUTN RST RSTB VSR VDD VSS
XRSP SUMP RST VSR VSS sg13_lv_nmos w=2u l=0.13u
XRON OUTP RST OUTN VSS sg13_lv_nmos w=10u l=0.5u
.ends kursa_amp_feedback
.subckt kursa_ota SUMP SUMN OUTP OUTN CMC VCMB VOCM IB VDD VSS
XP1 FN SUMP TAIL TAIL sg13_lv_pmos w=8u l=0.13u m=8
XNC1 FN CMC VSS VSS sg13_lv_nmos w=3u l=0.5u m=26
.ends kursa_ota
"""


def write_noise(folder, scale=1.0, reset_out=200e-6, netlist=NOISE_NETLIST):
    """Flat densities but for the idle read switch, whose current integrates on Cf (1/f)."""
    frequency = log_sweep()
    flat = [1e-8 * scale] * len(frequency)
    write_raw(folder / "sampling.raw", frequency, {
        "n.xcol.xarr.x1.nsg13_lv_pmos": flat, "n.xcol.xarr.x2.nsg13_lv_pmos": flat,
        "n.xcol.xarr.x3.nsg13_lv_nmos": flat, "n.xcol.xarr.x4.nsg13_lv_nmos": flat,
        "n.xcol.xbuf.xsfp.nsg13_lv_pmos": [2e-9 * scale] * len(frequency)})
    gate = [scale / f for f in frequency]                     # the input device's gate current
    channel = [3e-9 * scale] * len(frequency)
    write_raw(folder / "transfer.raw", frequency, {
        "n.xcol.xamp.xota.xp1.nsg13_lv_pmos": [math.hypot(a, b) for a, b in zip(channel, gate)],
        "n.xcol.xamp.xota.xnc1.nsg13_lv_nmos": [4e-9 * scale] * len(frequency),
        "n.xcol.xarr.x6.nsg13_lv_nmos": [1e-9 * scale] * len(frequency),
        "n.xcol.xarr.x7.nsg13_lv_nmos": [scale / f for f in frequency],
        "n.xcol.xamp.xfeedback.xrsp.nsg13_lv_nmos": [scale / f for f in frequency]},
        components={"n.xcol.xamp.xota.xp1.nsg13_lv_pmos": [("idid", channel), ("igs", gate)]})
    (folder / "noise_levels.txt").write_text(
        f"kelvin = 300\nfollower_gain = 0.98\ncf = 4e-13\ncs = 4e-13\nsumming_cap = 6.4e-13\nreset_out = {reset_out}\n")
    (folder / "cells.spice").write_text(netlist)
    return frequency


def weighted_power(frequency, density, period, steps=200000):
    """The same integral on a fine linear grid, as an independent check."""
    total, start, stop = 0.0, frequency[0], frequency[-1]
    width = (stop - start) / steps
    for index in range(steps):
        f = start + (index + 0.5) * width
        total += density(f) ** 2 * 4 * math.sin(math.pi * f * period) ** 2 * width
    return total


def test_band_power_of_a_flat_density():
    frequency = log_sweep(1e3, 1e9)
    assert measure.band_power(frequency, [1e-8] * len(frequency)) == pytest.approx(1e-16 * (1e9 - 1e3))


def test_weighted_band_power_clears_a_slow_current_and_doubles_a_fast_one():
    period = 23.7e-9
    slow = log_sweep(1e4, 1e6, 200)
    current = [1e-4 / f for f in slow]
    got = measure.band_power(slow, current, period)
    assert got == pytest.approx(weighted_power(slow, lambda f: 1e-4 / f, period), rel=1e-3)
    assert got < 1e-3 * measure.band_power(slow, current)
    fast = log_sweep(1e10, 1e11)
    flat = [1e-8] * len(fast)
    assert measure.band_power(fast, flat, period) == pytest.approx(2 * measure.band_power(fast, flat), rel=1e-3)


def test_noise_terms_of_a_known_run(tmp_path):
    frequency = write_noise(tmp_path)
    band, kt, gain, period = frequency[-1] - frequency[0], 1.380649e-23 * 300, 0.98, 23.7e-9
    sampling = 2 * kt / 4e-13 + 4e-18 * band                 # the four switches at kT/C instead
    current = weighted_power(frequency, lambda f: 1 / f, period)
    amplifier = (9e-18 + 16e-18) * band + current
    transfer = amplifier + 1e-18 * band + 2 * current
    figures = measure.noise(tmp_path)
    assert figures["sampling_uv"] == pytest.approx(1e6 * math.sqrt(sampling) / gain, rel=1e-3)
    assert figures["follower_uv"] == pytest.approx(1e6 * 2e-9 * math.sqrt(band) / gain, rel=1e-6)
    assert figures["transfer_uv"] == pytest.approx(1e6 * math.sqrt(transfer) / gain, rel=1e-2)
    assert figures["amp_uv"] == pytest.approx(1e6 * math.sqrt(amplifier) / gain, rel=1e-2)
    assert figures["reset_uv"] == pytest.approx(200 / gain)
    assert figures["input_uv"] == pytest.approx(1e6 * math.sqrt(sampling + transfer + 4e-8) / gain, rel=1e-2)


def test_noise_grows_with_every_term(tmp_path):
    write_noise(tmp_path)
    base = measure.noise(tmp_path)["input_uv"]
    write_noise(tmp_path, reset_out=400e-6)
    assert measure.noise(tmp_path)["input_uv"] > base
    write_noise(tmp_path, scale=2.0)
    assert measure.noise(tmp_path)["input_uv"] > base


def test_noise_sources_must_add_up(tmp_path):
    frequency = write_noise(tmp_path)
    write_raw(tmp_path / "transfer.raw", frequency, {"n.xcol.xamp.xota.xp1.nsg13_lv_pmos": [3e-9] * len(frequency)},
              total=[4e-9] * len(frequency))
    with pytest.raises(measure.BadInput, match="add up"):
        measure.noise(tmp_path)


def test_noise_needs_the_written_cells_switches(tmp_path):
    write_noise(tmp_path, netlist=NOISE_NETLIST.replace("WRN16", "WRN17"))
    with pytest.raises(measure.BadInput, match="sampling switches"):
        measure.noise(tmp_path)


def test_noise_missing_or_garbled_input_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "sampling.raw").write_bytes((tmp_path / "sampling.raw").read_bytes()[:-8])
    with pytest.raises(measure.BadInput, match="bytes"):
        measure.noise(tmp_path)
    write_noise(tmp_path)
    (tmp_path / "noise_levels.txt").write_text("kelvin = 300\nfollower_gain = x\n")
    with pytest.raises(measure.BadInput, match="numeric"):
        measure.noise(tmp_path)
    write_noise(tmp_path)
    (tmp_path / "transfer.raw").unlink()
    with pytest.raises(measure.BadInput, match="missing"):
        measure.noise(tmp_path)

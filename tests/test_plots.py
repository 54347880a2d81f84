import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402


# SYNTHETIC RECORDS
def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_column(folder, reads_mv, levels_mv):
    """One RD pulse and one strobe per read, vout held at the read, the common mode at VOCM."""
    rows, t = [], 0.0
    for read in reads_mv:
        for rd, smp, rst in ((0.0, 0.0, 0.0), (1.2, 1.2, 0.0), (1.2, 1.2, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 1.2)):
            rows.append((t, read / 1000, 0.55, 0.55, rd, smp, rst))
            t += 1e-9
    write(folder / "column.dat", ["time", "vout", "vcm", "vocm", "rdany", "smp", "rst"], rows)
    expected = folder / "expected.txt"
    lines = ["# read sample cell level_mv three_cell"]
    lines += [f"{i} {i} {i} {level:.3f} 0" for i, level in enumerate(levels_mv)]
    expected.write_text("\n".join(lines) + "\n")
    return expected


def write_pedestal(folder, reads_mv):
    rows, t = [], 0.0
    for read in reads_mv:
        for rd, smp in ((0.0, 0.0), (1.2, 1.2), (1.2, 1.2), (0.0, 0.0)):
            rows.append((t, read / 1000, 0.55, 0.55, smp, rd))
            t += 1e-9
    write(folder / "pedestal.dat", ["time", "vout", "vcm", "vocm", "smp", "rdany"], rows)


TAU = 4e-9
STEP = 0.5


def pulse(t_ps, start_ps, stop_ps):
    """1.2 V from start to stop, with its edges at half level so they cross on time."""
    if t_ps in (start_ps, stop_ps):
        return 0.6
    return 1.2 if start_ps < t_ps < stop_ps else 0.0


def write_settle(folder, step_ps=250):
    """A normal read on rd2 with its strobe 21.5 ns after RD, then a rising and a falling
    0.5 V step that settle exponentially with a 4 ns time constant on rd0 and rd1."""
    rows = []
    for t_ps in range(0, 760_001, step_ps):
        t = t_ps * 1e-12
        vout = 0.0
        if 300_000 <= t_ps < 500_000:
            vout = STEP * (1 - math.exp(-(t - 300e-9) / TAU))
        elif 520_000 <= t_ps < 720_000:
            vout = -STEP * (1 - math.exp(-(t - 520e-9) / TAU))
        rows.append((t, vout, 0.55, 0.55, pulse(t_ps, 110_000, 121_500), pulse(t_ps, 300_000, 500_000),
                     pulse(t_ps, 520_000, 720_000), pulse(t_ps, 100_000, 125_000), 0.45))
    write(folder / "settle.dat", ["time", "vout", "vcm", "vocm", "smp", "rd0", "rd1", "rd2", "vra"], rows)


def write_records(records):
    levels = [-300.0, -100.0, 100.0, 300.0]
    expected = write_column(records / plots.COLUMN_RECORD, [0.95 * x for x in levels], levels)
    write_pedestal(records / plots.PEDESTAL_RECORD, [0.1 * (i % 5) for i in range(32)])
    write_settle(records / plots.SETTLE_RECORD)
    return expected


# COLUMN
def test_column_residuals_keep_sign_and_first_read(tmp_path):
    # residuals +1 -1 -1 +1 are orthogonal to the line, so the fit keeps gain 0.95 and offset 2
    levels = [-300.0, -100.0, 100.0, 300.0, 100.0]
    reads = [0.95 * x + 2 + r for x, r in zip(levels, [1.0, -1.0, -1.0, 1.0, 50.0])]
    points = plots.column_points(tmp_path, write_column(tmp_path, reads, levels))
    assert points["gain"] == pytest.approx(0.95)
    assert points["offset"] == pytest.approx(2.0)
    assert points["distinct"] == [-300.0, -100.0, 100.0, 300.0]
    assert points["residuals"] == pytest.approx([1.0, -1.0, -1.0, 1.0], abs=1e-6)
    assert points["inl"] == pytest.approx(1.0, abs=1e-6)


def test_column_fails_on_a_missing_read(tmp_path):
    levels = [-300.0, -100.0, 100.0, 300.0]
    expected = write_column(tmp_path, [0.95 * x for x in levels[:3]], levels)
    with pytest.raises(plots.BadInput, match="3 reads"):
        plots.column_points(tmp_path, expected)


# PEDESTAL
def test_pedestal_about_the_mean_in_cell_order(tmp_path):
    reads = [10.0] * 32
    reads[3], reads[17] = 10.4, 9.6
    write_pedestal(tmp_path, reads)
    points = plots.pedestal_points(tmp_path)
    assert points["mean"] == pytest.approx(10.0, abs=1e-6)
    assert points["deviations"][3] == pytest.approx(0.4, abs=1e-6)
    assert points["deviations"][17] == pytest.approx(-0.4, abs=1e-6)
    assert points["rms"] == pytest.approx(0.4 * math.sqrt(2 / 32), abs=1e-6)


# SETTLE
def test_settling_error_of_an_exponential(tmp_path):
    write_settle(tmp_path)
    points = plots.settle_points(tmp_path)
    for line, sign in (("rd0", 1), ("rd1", -1)):
        transfer = points["transfers"][line]
        assert transfer["step"] == pytest.approx(sign * STEP, rel=1e-6)
        assert transfer["errors"][0] == pytest.approx(100.0, rel=1e-3)
        at_limit = plots.measure.value_at(transfer["offsets"], transfer["errors"], 20e-9)
        assert at_limit == pytest.approx(100 * math.exp(-20e-9 / TAU), rel=0.01)
        assert transfer["offsets"][-1] == pytest.approx(100e-9, abs=0.3e-9)
    assert points["error_pct"] == pytest.approx(0.6738, rel=0.01)
    assert points["strobe_ns"] == pytest.approx(21.5, abs=0.1)
    assert points["strobe_error_pct"] == pytest.approx(100 * math.exp(-21.5e-9 / TAU), rel=0.01)


def test_settle_fails_on_a_garbled_field(tmp_path):
    write_settle(tmp_path)
    path = tmp_path / "settle.dat"
    lines = path.read_text().split("\n")
    lines[1200] = lines[1200].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(plots.BadInput, match="not numeric"):
        plots.settle_points(tmp_path)


def test_settle_fails_on_a_cut_record(tmp_path):
    write_settle(tmp_path)
    path = tmp_path / "settle.dat"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:2500]) + "\n" + lines[2500][:30] + "\n")
    with pytest.raises(plots.BadInput):
        plots.settle_points(tmp_path)


def test_settle_fails_on_a_value_that_is_not_finite(tmp_path):
    write_settle(tmp_path)
    path = tmp_path / "settle.dat"
    lines = path.read_text().split("\n")
    words = lines[1300].split()
    words[1] = "nan"
    lines[1300] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(plots.BadInput, match="not finite"):
        plots.settle_points(tmp_path)


# MAIN
def test_main_draws_three_small_plots(tmp_path, capsys):
    expected = write_records(tmp_path / "records")
    out = tmp_path / "out"
    assert plots.main(["plots.py", str(tmp_path / "records"), str(out), "--expected", str(expected)]) == 0
    for name in ("column_transfer.png", "pedestal_cells.png", "settle_ss_cold.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 80_000
    assert "INL 0.000 mV" in capsys.readouterr().out


def test_main_fails_without_a_record_and_draws_nothing(tmp_path, capsys):
    expected = write_records(tmp_path / "records")
    (tmp_path / "records" / plots.SETTLE_RECORD / "settle.dat").unlink()
    out = tmp_path / "out"
    assert plots.main(["plots.py", str(tmp_path / "records"), str(out), "--expected", str(expected)]) == 1
    assert "settle.dat is missing" in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_on_a_garbled_expected_file(tmp_path, capsys):
    expected = write_records(tmp_path / "records")
    expected.write_text("0 0 0 -300 zero\n")
    out = tmp_path / "out"
    assert plots.main(["plots.py", str(tmp_path / "records"), str(out), "--expected", str(expected)]) == 1
    assert "expected.txt" in capsys.readouterr().err
    assert not out.exists()

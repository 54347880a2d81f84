import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402


# TRANSFER FIT
def test_fit_recovers_gain_and_cubic_term():
    inputs = [-0.3 + 0.05 * i for i in range(13)]
    outputs = [0.987 * x - 0.021 * x ** 3 for x in inputs]
    gain, cubic = model.fit_odd(inputs, outputs)
    assert gain == pytest.approx(0.987, abs=1e-9)
    assert cubic == pytest.approx(-0.021, abs=1e-7)


def test_fit_keeps_the_sign_of_an_expansion():
    inputs = [-0.3, -0.1, 0.1, 0.3]
    gain, cubic = model.fit_odd(inputs, [0.5 * x + 0.4 * x ** 3 for x in inputs])
    assert gain == pytest.approx(0.5)
    assert cubic == pytest.approx(0.4)


def test_fit_needs_levels_of_two_sizes():
    with pytest.raises(measure.BadInput):
        model.fit_odd([0.1, -0.1, 0.1], [0.1, -0.1, 0.1])
    with pytest.raises(measure.BadInput):
        model.fit_odd([0.1, 0.2], [0.1, 0.2])


def test_invert_undoes_the_transfer():
    for x in (-0.29, -0.05, 0.0, 0.13, 0.3):
        y = 0.99 * x - 0.05 * x ** 3
        assert model.invert(0.99, -0.05, y) == pytest.approx(x, abs=1e-12)


# WRITE-PATH DELAY
def crrc(x, tau=50.0):
    return x / tau * math.exp(1 - x / tau) if x > 0 else 0.0


def test_edge_delay_of_a_known_sampling_instant():
    # pulse starts 15 ns before the sampling edge; the cell holds the input of delay ns earlier
    for delay in (1.5, 2.6):
        for height in (0.25, -0.25):
            held = height * crrc(15.0 - delay)
            assert model.edge_delay(held, height, 15.0, 50.0) == pytest.approx(delay, abs=1e-6)


def test_edge_delay_grows_as_the_held_value_falls():
    early = model.edge_delay(0.25 * crrc(12.0), 0.25, 15.0, 50.0)
    late = model.edge_delay(0.25 * crrc(13.0), 0.25, 15.0, 50.0)
    assert early == pytest.approx(3.0) and late == pytest.approx(2.0)


def test_edge_read_outside_the_edge_fails():
    with pytest.raises(measure.BadInput):
        model.edge_delay(-0.01, 0.25, 15.0, 50.0)
    with pytest.raises(measure.BadInput):
        model.edge_delay(0.3, 0.25, 15.0, 50.0)
    with pytest.raises(measure.BadInput):
        model.edge_delay(0.1, 0.0, 15.0, 50.0)


# DROOP
def test_droop_terms_in_both_orders():
    # drift of 1 mV/us at +0.3 V and 0.2 mV/us at -0.3 V: offset 0.6 mV/us, slope 1/750 per us
    long_reads = [0.3 + 0.0009, -0.3 + 0.00018]
    short_reads = [0.3, -0.3]
    offset, slope = model.droop_terms(long_reads, short_reads, [0.9, 0.9], [0.3, -0.3])
    assert offset == pytest.approx(0.0006)
    assert slope == pytest.approx(0.0008 / 0.6)
    swapped = model.droop_terms(long_reads[::-1], short_reads[::-1], [0.9, 0.9], [-0.3, 0.3])
    assert swapped == pytest.approx((offset, slope))


def test_droop_needs_a_longer_hold():
    with pytest.raises(measure.BadInput):
        model.droop_terms([0.3, -0.3], [0.3, -0.3], [0.0, 0.9], [0.3, -0.3])


# COMPARISON
def test_compare_takes_the_worst_read():
    transistor = ([100.0, -50.0, 20.0], [3, 4, 5])
    assert model.compare(transistor, ([100.4, -51.1, 20.0], [3, 4, 5])) == pytest.approx(1.1)
    assert model.compare(([100.4, -51.1, 20.0], [3, 4, 5]), transistor) == pytest.approx(1.1)


def test_compare_fails_on_a_missing_read_or_another_cell():
    with pytest.raises(measure.BadInput):
        model.compare(([1.0, 2.0], [0, 1]), ([1.0], [0]))
    with pytest.raises(measure.BadInput):
        model.compare(([1.0, 2.0], [0, 1]), ([1.0, 2.0], [0, 2]))
    with pytest.raises(measure.BadInput):
        model.compare(([], []), ([], []))


def test_model_reads_parse_and_reject_garbage():
    log = "read 0 5 -173.5\nread 1 19 124.9\nreads = 2\n"
    assert model.model_reads(log) == ([-173.5, 124.9], [5, 19])
    with pytest.raises(measure.BadInput):
        model.model_reads("read 0 5\n")
    with pytest.raises(ValueError):
        model.model_reads("read 0 5 abc\n")
    with pytest.raises(measure.BadInput):
        model.model_reads("read 1 5 1.0\n")


def test_calibration_plan_rejects_short_lines(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("0 2 level -300\n")
    with pytest.raises(measure.BadInput):
        model.read_calibration_plan(path)
    path.write_text("# nothing\n")
    with pytest.raises(measure.BadInput):
        model.read_calibration_plan(path)

import importlib.util
import math

import pytest

from rota import netlist
from rota.bench import measure

CASES = netlist.REPOSITORY / "tests" / "cases"
spec = importlib.util.spec_from_file_location("waves", CASES / "waves.py")
waves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(waves)

VTH = 0.634


# WAVEFORM FILES

def test_file_reads_its_columns(tmp_path):
    path = waves.esd(tmp_path / "esd.txt", [(0.0, 0.0), (1e-9, 0.5), (2e-9, 1.0)])
    times, (gate, rail) = measure.read(path, ["gate", "rail"])
    assert times == [0.0, 1e-9, 2e-9]
    assert gate == [0.0, 0.5, 1.0] and rail == [0.0, 0.0, 0.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read(tmp_path / "esd.txt", ["gate"])


@pytest.mark.parametrize("name, message", (("garbled_esd.txt", "not a number"), ("truncated_esd.txt", "2 fields under 4 names")))
def test_garbled_file_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read(CASES / name, ["gate", "rail"])


def test_missing_column_fails(tmp_path):
    path = waves.esd(tmp_path / "esd.txt", [(0.0, 0.0), (1e-9, 0.5)])
    with pytest.raises(measure.MeasureError, match="no column ptie"):
        measure.read(path, ["gate", "ptie"])


@pytest.mark.parametrize("rows, message", (
    ([], "fewer than two points"),
    ([(0.0, 1.0)], "fewer than two points"),
    ([(0.0, 1.0), (2.0, 1.0), (1.0, 1.0)], "does not run one way"),
    ([(0.0, 1.0), (1.0, float("nan"))], "not finite"),
))
def test_short_or_disordered_file_fails(tmp_path, rows, message):
    path = waves.write(tmp_path / "wave.txt", ["time", "gate"], rows)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read(path, ["gate"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("\n")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read(path, ["gate"])


# CROSSINGS

def test_crossing_is_interpolated():
    assert measure.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 2.0) == pytest.approx(1.5)


def test_crossing_in_log_follows_an_exponential():
    xs = [0.0, 0.1]
    ys = [1e-9, 1e-7]
    assert measure.crossing(xs, ys, 1e-8, log=True) == pytest.approx(0.05)


def test_curve_that_never_reaches_the_level_fails():
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.crossing([0.0, 1.0], [0.0, 0.999], 1.0)


def test_curve_that_starts_over_the_level_fails():
    with pytest.raises(measure.MeasureError, match="already"):
        measure.crossing([0.0, 1.0], [1.0, 2.0], 1.0)


# TURN-ON

def times_and_values(points):
    return [t for t, _ in points], [v for _, v in points]


def test_gate_just_past_vth_turns_on():
    ts, vs = times_and_values(waves.trapezoid(10, 10, 20, 10, VTH + 0.001, 100))
    on = measure.time_above(ts, vs, VTH)
    # above Vth over the 20 ns top and the last 1/634 of each edge
    assert on == pytest.approx(20e-9 + 2 * 10e-9 * 0.001 / (VTH + 0.001), rel=1e-6)


def test_gate_just_short_of_vth_stays_off():
    ts, vs = times_and_values(waves.trapezoid(10, 10, 20, 10, VTH - 0.001, 100))
    assert measure.time_above(ts, vs, VTH) == 0.0


def test_two_separate_crossings_are_summed():
    first = waves.trapezoid(10, 10, 20, 10, 2 * VTH, 60)
    second = [(t + 60e-9, v) for t, v in waves.trapezoid(0, 4, 6, 4, 2 * VTH, 40)[1:]]
    ts, vs = times_and_values(first + second)
    # each edge spends half its length above Vth
    assert measure.time_above(ts, vs, VTH) == pytest.approx((20 + 10) * 1e-9 + (6 + 4) * 1e-9, rel=1e-6)


def test_no_crossing_gives_zero():
    ts, vs = times_and_values(waves.trapezoid(10, 10, 20, 10, 0.3, 100))
    assert measure.time_above(ts, vs, VTH) == 0.0


def test_run_that_ends_above_vth_counts_to_its_end():
    ts, vs = times_and_values(waves.trapezoid(10, 10, 500, 10, 2 * VTH, 100))
    assert measure.time_above(ts, vs, VTH) == pytest.approx((100 - 15) * 1e-9, rel=1e-6)


@pytest.mark.parametrize("first, second, when", ((1.2, 0.8, 1.0), (0.8, 1.2, 3.0)))
def test_peak_is_the_greater_in_both_orders(first, second, when):
    ts = [0.0, 1.0, 2.0, 3.0, 4.0]
    vs = [0.0, first, 0.0, second, 0.0]
    assert measure.peak(ts, vs) == (when, 1.2)


@pytest.mark.parametrize("first, second", ((0.87, 0.75), (0.75, 0.87)))
def test_overdrive_is_taken_at_the_greater_peak_in_both_orders(first, second):
    ts = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.overdrive(ts, [0.0, first, 0.0, second, 0.0], 0.665) == pytest.approx(0.205)


def test_gate_short_of_vth_gives_a_negative_overdrive():
    assert measure.overdrive([0.0, 1.0], [0.0, 0.6], 0.665) == pytest.approx(-0.065)


# DEVICE QUANTITIES

@pytest.mark.parametrize("sign", (1, -1))
def test_threshold_at_100_na_times_w_over_l(tmp_path, sign):
    target = 100e-9 * 10 / 0.6
    path = waves.subthreshold(tmp_path / "vth.txt", "i(vd)", 0.62, target, sign)
    gate, (current,) = measure.read(path, ["i(vd)"])
    assert measure.threshold(gate, current, 10, 0.6) == pytest.approx(0.62, abs=1e-6)
    # the same sweep read as a device five times narrower
    assert measure.threshold(gate, current, 2, 0.6) == pytest.approx(0.62 - 0.08 * math.log10(5), abs=1e-6)


def test_breakdown_at_1_na_per_um(tmp_path):
    path = waves.subthreshold(tmp_path / "bv.txt", "i(vd)", 9.5, 1e-9 * 10, 1, 0.01, 15.0)
    drain, (current,) = measure.read(path, ["i(vd)"])
    assert measure.breakdown(drain, current, 10) == pytest.approx(9.5, abs=1e-6)


def test_breakdown_past_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.breakdown([0.0, 15.0], [0.0, 1e-9], 10)


def test_gm_threshold_of_the_linear_square_law():
    # I = k ((Vg - Vt) Vds - Vds^2 / 2) above Vt, whose tangent meets zero at Vt + Vds / 2
    vds, vt, k = 0.1, 0.7, 2e-3
    gate = [i * 0.01 for i in range(301)]
    current = [k * ((vg - vt) * vds - vds * vds / 2) if vg > vt + vds / 2 else 0.0 for vg in gate]
    assert measure.threshold_gm(gate, current, vds) == pytest.approx(vt, abs=1e-6)


def test_gm_threshold_of_a_flat_sweep_fails():
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.threshold_gm([0.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9], 0.1)

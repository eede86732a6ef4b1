import math
import pathlib

# Vth rule of the plan, 100 nA times W/L, and BV rule, 1 nA per um of width
VTH_CURRENT_A = 100e-9
BV_CURRENT_A_PER_UM = 1e-9


class MeasureError(Exception):
    pass


# WAVEFORM FILES

# Text from ngspice's wrdata with wr_singlescale and wr_vecnames set: one
# header line of vector names, the scale first, then one row per point.
def read(path, names):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column " + ", ".join(missing))

    columns = [[] for _ in header]
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields under {len(header)} names")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {field!r} is not finite")
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path} holds fewer than two points")

    scale = columns[0]
    steps = [b - a for a, b in zip(scale, scale[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError(f"{path}: the scale {header[0]} does not run one way")
    found = dict(zip(header, columns))
    return scale, [found[name] for name in names]


# CROSSINGS

# First scale value at which ys reaches level from below. With log the
# interpolation runs on log(y), for currents that grow exponentially.
def crossing(xs, ys, level, log=False):
    if ys[0] >= level:
        raise MeasureError(f"the curve starts at {ys[0]:.4g}, already at or over {level:.4g}")
    for k in range(1, len(ys)):
        if ys[k] >= level:
            low, high = ys[k - 1], ys[k]
            if log and low > 0:
                share = (math.log(level) - math.log(low)) / (math.log(high) - math.log(low))
            else:
                share = (level - low) / (high - low)
            return xs[k - 1] + share * (xs[k] - xs[k - 1])
    raise MeasureError(f"the curve never reaches {level:.4g}, its greatest value is {max(ys):.4g}")


# Total time during which ys lies above level, with each crossing placed by
# linear interpolation between its two points
def time_above(ts, ys, level):
    total = 0.0
    for k in range(1, len(ts)):
        low, high = ys[k - 1], ys[k]
        step = ts[k] - ts[k - 1]
        if low > level and high > level:
            total += step
        elif low > level or high > level:
            share = (level - low) / (high - low)
            total += step * (1 - share) if high > level else step * share
    return total


def peak(ts, ys):
    index = max(range(len(ys)), key=lambda k: ys[k])
    return ts[index], ys[index]


# How far the greatest gate drive goes past Vth; negative if it never gets there
def overdrive(ts, drive, vth):
    return peak(ts, drive)[1] - vth


# DEVICE QUANTITIES

# Gate voltage at which the drain current reaches 100 nA times W/L, from a
# sweep of either sign; returns the magnitude
def threshold(gate, current, w, l):
    return crossing([abs(v) for v in gate], [abs(i) for i in current], VTH_CURRENT_A * w / l, log=True)


# Gate voltage where the tangent at the steepest point of the sweep meets
# zero current, less half the drain bias
def threshold_gm(gate, current, drain_v):
    vg = [abs(v) for v in gate]
    ids = [abs(i) for i in current]
    slopes = [(ids[k + 1] - ids[k]) / (vg[k + 1] - vg[k]) for k in range(len(vg) - 1)]
    k = max(range(len(slopes)), key=lambda index: slopes[index])
    if slopes[k] <= 0:
        raise MeasureError("the drain current never rises with the gate")
    middle_v = (vg[k] + vg[k + 1]) / 2
    middle_i = (ids[k] + ids[k + 1]) / 2
    return middle_v - middle_i / slopes[k] - abs(drain_v) / 2


# Drain voltage at which the off-state current reaches 1 nA per um of width
def breakdown(drain, current, w):
    return crossing([abs(v) for v in drain], [abs(i) for i in current], BV_CURRENT_A_PER_UM * w, log=True)

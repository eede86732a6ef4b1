def write(path, names, rows):
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# A drain current that grows by a decade every 80 mV of gate, and equals
# current_at at the gate voltage vth
def subthreshold(path, column, vth, current_at, sign=1, step=0.005, end=2.0):
    rows = []
    for k in range(round(end / step) + 1):
        vg = k * step
        rows.append((sign * vg, -sign * current_at * 10 ** ((vg - vth) / 0.08)))
    return write(path, ["v-sweep", column], rows)


# The Vth sweeps of both fingers, each reaching 100 nA times W/L at its Vth
def thresholds(folder, finger, vth_n, vth_p):
    current = 100e-9 * finger["w"] / finger["l"]
    subthreshold(folder / "vth_n.txt", "i(vvth_n_d)", vth_n, current)
    subthreshold(folder / "vth_p.txt", "i(vvth_p_d)", vth_p, current, sign=-1)


# The BV sweeps of both fingers, each reaching 1 nA per um at its BV
def breakdowns(folder, finger, bv_n, bv_p):
    current = 1e-9 * finger["w"]
    subthreshold(folder / "bv_n.txt", "i(vbv_n_d)", bv_n, current, 1, 0.01, 15.0)
    subthreshold(folder / "bv_p.txt", "i(vbv_p_d)", bv_p, current, -1, 0.01, 15.0)


# A pulse of gate drive over a flat rail: up from start to top in rise ns,
# flat for flat ns, down in fall ns
def trapezoid(start, rise, flat, fall, top, end, step=0.05):
    points = []
    for k in range(round(end / step) + 1):
        t = k * step
        if t <= start:
            v = 0.0
        elif t <= start + rise:
            v = top * (t - start) / rise
        elif t <= start + rise + flat:
            v = top
        elif t <= start + rise + flat + fall:
            v = top * (1 - (t - start - rise - flat) / fall)
        else:
            v = 0.0
        points.append((t * 1e-9, v))
    return points


def esd(path, drive, mode="ps", rail_v=0.0, pad=None):
    # PS measures gate over rail and ND rail over gate
    rows = [(t, rail_v + v if mode == "ps" else rail_v - v, rail_v) for t, v in drive]
    if pad is None:
        return write(path, ["time", "gate", "rail"], rows)
    return write(path, ["time", "gate", "rail", "pad"], [row + (pad(row[0]),) for row in rows])


# A pad ramp to height in rise ns, negative in ND mode, as a function of time
def ramp(height, rise, mode="ps"):
    sign = 1 if mode == "ps" else -1
    return lambda t: sign * height * min(t * 1e9 / rise, 1.0)


def added(*pulses):
    return [(points[0][0], sum(point[1] for point in points)) for points in zip(*pulses)]


# The pad rises from 5 to 7 ns and falls from 27 to 29 ns, the NMOS gate
# peaks on the rise and the PMOS gate on the fall
def tri(path, pad_top, pad_bottom, peak_n, peak_p, vddio=3.3):
    times = (0, 5, 6, 7, 27, 28, 29, 40)
    pad = (pad_bottom, pad_bottom, None, pad_top, pad_top, None, pad_bottom, pad_bottom)
    rows = []
    for k, t in enumerate(times):
        pad_v = pad[k] if pad[k] is not None else (pad_top + pad_bottom) / 2
        drive_n = peak_n if t == 6 else 0.0
        drive_p = peak_p if t == 28 else 0.0
        rows.append((t * 1e-9, pad_v, vddio, 0.0, drive_n, vddio - drive_p))
    return write(path, ["time", "pad_v", "high", "low", "gate_n", "gate_p"], rows)

import functools
import os
import pathlib
import sys

from rota import netlist
from rota.bench import decks, measure

# The tri-state run must carry the pad this close to both rails
SWING = 0.99

# The pad's peak must reach the ramp's height this closely, the plan's 8.0 V
# or a corner's share of the lower BV, which ngspice sets from its own reading
RAMP_AGREEMENT = 0.002


class BenchError(Exception):
    pass


def finger():
    return decks.template()["finger"]


def threshold(folder, kind, fingers):
    gate, (current,) = measure.read(pathlib.Path(folder) / f"vth_{kind}.txt", [f"i(vvth_{kind}_d)"])
    return measure.threshold(gate, current, fingers["w"], fingers["l"])


def breakdown(folder, kind, fingers):
    drain, (current,) = measure.read(pathlib.Path(folder) / f"bv_{kind}.txt", [f"i(vbv_{kind}_d)"])
    return measure.breakdown(drain, current, fingers["w"])


# MODELS

def models(folder, fingers=None, ramp_v=decks.RAMP_V):
    fingers = fingers or finger()
    folder = pathlib.Path(folder)
    values = {}
    for kind in "np":
        gate, (current,) = measure.read(folder / f"vth_{kind}.txt", [f"i(vvth_{kind}_d)"])
        values[f"vth_{kind}"] = measure.threshold(gate, current, fingers["w"], fingers["l"])
        values[f"vth_gm_{kind}"] = measure.threshold_gm(gate, current, decks.VTH_DRAIN_V)
        values[f"bv_{kind}"] = breakdown(folder, kind, fingers)
    values["ramp_v"] = ramp_v
    values["ramp_to_bv"] = ramp_v / min(values["bv_n"], values["bv_p"])
    return values


# ESD STRESS

# Gate drive is the undriven gate over iovss in PS mode and iovdd over it in
# ND mode, so that both count positive toward turn-on. share is the corner
# ramp's share of the lower BV, None for the plan's 8.0 V ramp.
def esd(folder, mode, fingers=None, share=None):
    fingers = fingers or finger()
    if mode not in decks.MODES:
        raise BenchError(f"mode {mode!r} is not one of " + ", ".join(decks.MODES))
    kind = decks.MODES[mode][2]
    folder = pathlib.Path(folder)
    vth = threshold(folder, kind, fingers)
    times, (gate, rail, pad) = measure.read(folder / "esd.txt", ["gate", "rail", "pad"])
    drive = [g - r if kind == "n" else r - g for g, r in zip(gate, rail)]
    peak_time, peak_v = measure.peak(times, drive)
    values = {
        "vth_v": vth,
        "peak_v": peak_v,
        "peak_ns": peak_time * 1e9,
        "overdrive_v": measure.overdrive(times, drive, vth),
        "gate_ratio": peak_v / vth,
        "turn_on_ns": measure.time_above(times, drive, vth) * 1e9,
        "on_at_end": int(drive[-1] > vth),
    }
    values.update(ramp(folder, pad, fingers, share))
    return values


def ramp(folder, pad, fingers, share=None):
    values = {f"bv_{kind}": breakdown(folder, kind, fingers) for kind in "np"}
    lowest = min(values["bv_n"], values["bv_p"])
    values["ramp_v"] = max(abs(v) for v in pad)
    values["ramp_to_bv"] = values["ramp_v"] / lowest
    if share is None:
        if abs(values["ramp_v"] / decks.RAMP_V - 1) > RAMP_AGREEMENT:
            raise BenchError(f"the pad ramp reached {values['ramp_v']:.4f} V, not {decks.RAMP_V:g} V")
    elif abs(values["ramp_to_bv"] / share - 1) > RAMP_AGREEMENT:
        raise BenchError(f"the pad ramp reached {values['ramp_to_bv']:.4f} of the lower BV, not {share:g}")
    return values


# NORMAL OPERATION

# gates maps a finger kind to its net; the ratio is the worst of them
def tri(folder, gates=("n", "p"), fingers=None, swing=SWING):
    fingers = fingers or finger()
    folder = pathlib.Path(folder)
    names = ["pad_v", "high", "low"] + [f"gate_{kind}" for kind in gates]
    times, columns = measure.read(folder / "tri.txt", names)
    wave = dict(zip(names, columns))
    span = [h - l for h, l in zip(wave["high"], wave["low"])]
    share = [(p - l) / s for p, l, s in zip(wave["pad_v"], wave["low"], span)]
    values = {"pad_high": max(share), "pad_low": min(share)}
    if values["pad_high"] < swing or values["pad_low"] > 1 - swing:
        raise BenchError(f"the pad swung from {values['pad_low']:.4f} to {values['pad_high']:.4f} of IOVDD, "
                         f"short of {1 - swing:.2f} and {swing:.2f}")
    ratios = []
    for kind in gates:
        vth = threshold(folder, kind, fingers)
        rail = wave["low"] if kind == "n" else wave["high"]
        drive = [g - r if kind == "n" else r - g for g, r in zip(wave[f"gate_{kind}"], rail)]
        _, peak_v = measure.peak(times, drive)
        values[f"vth_{kind}"] = vth
        values[f"peak_{kind}_v"] = peak_v
        values[f"vgs_ratio_{kind}"] = peak_v / vth
        ratios.append(peak_v / vth)
    values["vgs_ratio"] = max(ratios)
    return values


# SIGNOFF POST SCRIPT

def kinds():
    found = {"models": models, "tri": tri}
    for mode in decks.MODES:
        found[mode] = functools.partial(esd, mode=mode)
        for end, (share, _) in decks.RAMPS.items():
            found[mode + end] = functools.partial(esd, mode=mode, share=share)
    return found


KINDS = kinds()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print("usage: python3 -m rota.bench.figures " + "|".join(KINDS) + "  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = KINDS[argv[0]](folder)
    except (measure.MeasureError, BenchError, netlist.NetlistError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

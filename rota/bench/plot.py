import argparse
import pathlib
import sys

from rota.bench import beside, decks, figures, measure, timing

CELLS = ("rota_out2_dfg", "rota_out2_gc")
RUN_FOLDER = beside.REPOSITORY / "build" / "doc"


# The PS runs are signoff's own, read where its spec check left them
def draw(found_corners, spec, path):
    # matplotlib is only needed here, so `make doc` alone asks for it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    results = {}
    figure, axes = pyplot.subplots(1, len(found_corners), figsize=(11, 4), sharey=True)
    for axis, corner in zip(axes, found_corners.values()):
        for cell, style in zip(CELLS, ("-", "--")):
            run, _ = beside.signoff_run(f"ps_{decks.short(cell)}", corner.name, spec)
            times, (gate, rail) = measure.read(run / "esd.txt", ["gate", "rail"])
            results[f"ps_{cell}_{corner.name}"] = values = figures.esd(run, "ps")
            axis.plot([t * 1e9 for t in times], [g - r for g, r in zip(gate, rail)], style, label=cell)
        axis.axhline(values["vth_v"], color="grey", linewidth=0.8, label=f"Vth {values['vth_v']:.3f} V")
        axis.set_title(f"PS mode, {decks.RAMP_V:g} V in {decks.RAMP_NS:g} ns, {corner.name}")
        axis.set_xlabel("time, ns")
        axis.grid(alpha=0.3)
        axis.legend()
    axes[0].set_ylabel("v(ntie) - v(iovss), V")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.bench.plot")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER)
    parser.add_argument("--signoff", type=pathlib.Path, default=beside.SIGNOFF_SPEC, help="signoff's spec runs")
    arguments = parser.parse_args(argv)
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        path = arguments.out / "esd_ps_ntie.png"
        results = draw(timing.corners(), arguments.signoff, path)
    except (beside.BesideError, timing.TimingError, measure.MeasureError, figures.BenchError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    for key, values in sorted(results.items()):
        print(f"{key}: turn-on {values['turn_on_ns']:.4g} ns, gate ratio {values['gate_ratio']:.4g}")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

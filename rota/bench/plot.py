import argparse
import pathlib
import sys

from rota import spice, timing
from rota.bench import beside, decks, figures, measure

CELLS = ("rota_out2_dfg", "rota_out2_gc")
RUN_FOLDER = beside.REPOSITORY / "build" / "doc"


def runs(found_corners, extracted_folder):
    finger = decks.template()["finger"]
    jobs = []
    for corner in found_corners.values():
        for cell in CELLS:
            text = beside.header(corner, spice.corner_lib_lines(corner.name) + timing.extracted(cell, extracted_folder))
            jobs.append(beside.deck_job(f"ps_{cell}_{corner.name}", decks.esd_deck(cell, "ps", "ntie", finger), text,
                                        lambda folder, output: figures.esd(folder, "ps")))
    return jobs


def draw(found_corners, folder, path):
    # matplotlib is only needed here, so `make doc` alone asks for it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(found_corners), figsize=(11, 4), sharey=True)
    for axis, corner in zip(axes, found_corners.values()):
        for cell, style in zip(CELLS, ("-", "--")):
            run = pathlib.Path(folder) / f"ps_{cell}_{corner.name}"
            times, (gate, rail) = measure.read(run / "esd.txt", ["gate", "rail"])
            vth = figures.esd(run, "ps")["vth_v"]
            axis.plot([t * 1e9 for t in times], [g - r for g, r in zip(gate, rail)], style, label=cell)
        axis.axhline(vth, color="grey", linewidth=0.8, label=f"Vth {vth:.3f} V")
        axis.set_title(f"PS mode, {decks.RAMP_V:g} V in {decks.RAMP_NS:g} ns, {corner.name}")
        axis.set_xlabel("time, ns")
        axis.grid(alpha=0.3)
        axis.legend()
    axes[0].set_ylabel("v(ntie) - v(iovss), V")
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.bench.plot")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER)
    parser.add_argument("--extracted", type=pathlib.Path, default=timing.EXTRACTED)
    arguments = parser.parse_args(argv)
    try:
        found = timing.corners()
        results = beside.run_jobs(runs(found, arguments.extracted), arguments.out)
        path = arguments.out / "esd_ps_ntie.png"
        draw(found, arguments.out, path)
    except (beside.BesideError, timing.TimingError, spice.SpiceError, measure.MeasureError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    for key, values in sorted(results.items()):
        print(f"{key}: turn-on {values['turn_on_ns']:.4g} ns, gate ratio {values['gate_ratio']:.4g}")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

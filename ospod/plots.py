"""Eye plots of a lane run (generator of docs/plots/eye_write_tt.png and docs/plots/eye_read_tt.png).

    python -m ospod.plots --run FOLDER [--name "what made the run"] [--out docs/plots]

FOLDER is a lane run folder (the sign-off run's build/signoff/ospod/spec/lane/tt, or build/lane/tt), holding
write.txt and read.txt as the lane wrote them. Each plot overlays two-UI slices of the node's waveform,
centred on the eye that ospod.measure.eye finds, from the settle time on. Source: the schematic (transistor
lane), as the run's netlists were; the run is named in the title.
"""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import lane, measure, prbs  # noqa: E402


def _slices(t, v, centre, ui, first, last):
    """Two-UI slices of v, each centred on an eye centre centre + k*ui."""
    grid = np.linspace(-ui, ui, 161)
    out = []
    for k in range(first, last):
        when = centre + k * ui + grid
        if when[0] >= t[0] and when[-1] <= t[-1]:
            out.append(np.interp(when, t, v))
    return grid, np.array(out)


def eye_plot(t, v, bits, t_launch, vref, title, path, settle_bits):
    found = measure.eye(t, v, bits, lane.UI, t_launch, vref, settle_bits=settle_bits)
    centre = t_launch + found.centre_s
    grid, traces = _slices(t, v, centre, lane.UI, settle_bits, len(bits))
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    ax.plot(grid / lane.UI, traces.T, color="tab:blue", lw=0.5, alpha=0.35)
    ax.axhline(vref, color="tab:red", lw=0.8, ls="--", label=f"Vref {vref * 1e3:.0f} mV")
    ax.set_xlabel("time from eye centre (UI)")
    ax.set_ylabel("volts")
    ax.set_title(title, fontsize=8)
    ax.text(0.02, 0.02, f"height {found.height_v * 1e3:.0f} mV, width {found.width_ui:.2f} UI, {len(traces)} bits overlaid",
            transform=ax.transAxes, fontsize=7)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", required=True)
    parser.add_argument("--name", default="", help="the run that made the waveforms, for the titles")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(lane.ROOT / "docs" / "plots"))
    args = parser.parse_args(argv)
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plan = lane.Plan()
    vddq = lane.spice.corners()[args.corner].get("params", {}).get("vddq", 1.2)
    made = args.name or str(run)
    nibbles = plan.bits // 4
    sent = prbs.prbs7(nibbles * 4, lane.SEEDS["dq0"])
    wave = measure.read_wrdata(run / "write.txt", ["v(dq0_dram)", "v(dqs_t_dram)", "v(dqs_c_dram)"])
    edges = lane.write_samples(wave, plan)
    got = (measure.sample(wave["time"], wave["v(dq0_dram)"], edges) > 0.7 * vddq).astype(int)
    lag = lane.compare(sent, got, plan).lag
    eye_plot(wave["time"], wave["v(dq0_dram)"], sent, lane.write_launch(edges, lag), 0.7 * vddq,
             f"Write eye, DQ0 at the DRAM pin (transistor lane, schematic, {args.corner})\n{made}",
             out / f"eye_write_{args.corner}.png", plan.settle_bits)
    wave = measure.read_wrdata(run / "read.txt", ["v(dq0_core)", "v(vref)"])
    sent = prbs.prbs7(plan.bits, lane.SEEDS["dq0"])
    eye_plot(wave["time"], wave["v(dq0_core)"], sent, lane.T0, float(np.mean(wave["v(vref)"][len(wave["time"]) // 2:])),
             f"Read eye, DQ0 at the slicer input (transistor lane, schematic, {args.corner})\n{made}",
             out / f"eye_read_{args.corner}.png", plan.settle_bits)
    print(f"wrote {out}/eye_write_{args.corner}.png and eye_read_{args.corner}.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

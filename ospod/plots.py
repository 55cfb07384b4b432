"""Eye plots of a lane run (generator of docs/plots/eye_write_tt.png and docs/plots/eye_read_tt.png).

    python -m ospod.plots --run FOLDER [--name "what made the run"] [--out docs/plots]

FOLDER is a lane run folder (the sign-off run's build/signoff/ospod/spec/lane/tt, or build/lane/tt), holding
write.txt, read.txt and the run's record (lane.json, or lane_write.json and lane_read.json where the corner bench
ran the two directions apart: the corner, codes and plan) as ospod.lane.run wrote them. Each plot overlays two-UI slices of the node's waveform,
centred on the eye that ospod.measure.eye finds, from the settle time on. Source: the transistor lane on the
schematic, with the cells that the decks' netlists hold as extractions named (ospod.spice.deck_source: under
sign-off, the drawn leg array); the run is named in the title.
"""

import argparse
import json
import pathlib
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import lane, measure, prbs, spice  # noqa: E402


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
    ax.set_title(title, fontsize=7)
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
    parser.add_argument("--out", default=str(lane.ROOT / "docs" / "plots"))
    args = parser.parse_args(argv)
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    names = [lane.record_name(d) for d in (("write", "read"), ("write",))]
    found = [run / name for name in names if (run / name).exists()]
    if not found:
        raise SystemExit(f"plots: {run} holds no {' or '.join(names)} (the record ospod.lane.run writes)")
    record = json.loads(found[0].read_text())      # written by ospod.lane.run beside the waveforms
    plan = lane.Plan(**record["plan"])
    corner, vddq = record["corner"], record["vddq"]
    made = args.name or str(run)
    source = {d: spice.deck_source(run / f"{d}.sp") for d in ("write", "read")}
    sent = prbs.prbs7(plan.bits, lane.SEEDS["dq0"])
    wave = measure.read_wrdata(run / "write.txt", ["v(dq0_dram)", "v(dqs_t_dram)", "v(dqs_c_dram)"])
    edges = lane.write_samples(wave, plan)
    vref_dq = lane.VREF_DQ_FRACTION * vddq
    got = (measure.sample(wave["time"], wave["v(dq0_dram)"], edges) > vref_dq).astype(int)
    lag = lane.compare(sent, got, plan).lag
    eye_plot(wave["time"], wave["v(dq0_dram)"], sent, lane.write_launch(edges, lag), vref_dq,
             f"Write eye, DQ0 at the DRAM pin, {corner}, transistor lane, {made}\n" + textwrap.fill(source["write"], 90),
             out / f"eye_write_{corner}.png", plan.settle_bits)
    wave = measure.read_wrdata(run / "read.txt", ["v(dq0_rx)", "v(vref)"])
    _, vref = lane.vref_window(wave["time"], wave["v(vref)"], lane.T0 + plan.settle_bits * lane.UI)
    eye_plot(wave["time"], wave["v(dq0_rx)"], sent, lane.T0, vref,
             f"Read eye, DQ0 at the slicer input, {corner}, transistor lane, {made}\n" + textwrap.fill(source["read"], 90),
             out / f"eye_read_{corner}.png", plan.settle_bits)
    print(f"wrote {out}/eye_write_{corner}.png and eye_read_{corner}.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

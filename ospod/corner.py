"""The corner benches: the blocks measured at the corner, the model built from them, the logic run on it,
and (second bench) the transistor lane run with the codes that the logic found.

    python -m ospod.corner model [--corner tt] [--out DIR]     sign-off bench `model`: model.* figures
    python -m ospod.corner lane  [--corner tt] [--out DIR]     sign-off bench `lane`: the model stage again,
                                                              then the lane; lane.* figures and the agreement
    python -m ospod.corner case  [--corner tt] [--out DIR]     the model stage, and its model written to
                                                              tests/cases/model_CORNER.json (make model-cases)
    python -m ospod.corner plots --run DIR [--name tt]          the bathtub and training-map plots of a run

The model stage, in order (each bench in its own run folder under DIR):
 1. the block benches of ospod.char at the corner in force: one leg's RON against code at 0.2, 0.5 and
    0.8 VDDQ both sides (legs.measure), the ZQ replica and its comparator (ospod.char.zq.measure), the Vref DAC's levels
    (rx.vref), the untrimmed slicer offset from sign-off's own 16 mismatch samples of the row slicer_offset
    (rx.slicer_offset: its deck and its sample headers, seeds 1..16), the delay line's delay against code
    (dly.measure);
 2. the ZQ codes that the logic's chopped search finds on those tables (Model.zq_search), at which
    the step benches run: the read path's rising and falling step responses at the slicer input, its DC
    levels and the strobe's insertion delay (pulse.read, two runs side by side), and (the stage `case`
    only) the write path's at the DRAM pin (pulse.write), each with the driver's codes and legs it ran at (the model
    scales the swing from them to the codes in force, Model.at_codes). The sign-off benches `model` and `lane` build
    the read-only model (its write section null, with the reason): no row rests on the write path's model, and its
    step bench was about 2 CPU-minutes a stage; `make model-cases` builds the whole model, which the logic bench's
    write checks use. Steps 1 and 2 share two workers side by side (the read step bench's two runs take one
    worker and run together, so up to three ngspice runs at once): the step benches start as soon as the ZQ and
    Vref benches are in;
 3. the model (DIR/model.json), then the logic (ospod.rtl.find_codes) on it: the ZQ codes, Vref and DQS
    delay. If the logic's ZQ codes differ from those of step 2, the step benches run again at the logic's
    codes and the logic again on the new model; a second difference is an error;
 4. the figures: the codes, the logic's failure flags, the peak-distortion eye at the trained codes
    (Model.pda_eye), its budget (Model.budget: the slicer offset's mean in the threshold, its 3 sigma in the
    budget) and the timing margin at 1e-12 (Model.margin_ui_1e12, an estimate, with DJ = 30 ps pk-pk and an
    assumed RJ sigma, printed as rj_sigma_ps);
 5. (model bench only) idle and its exit at the trained codes: the receive side's static blocks on transistors
    in idle and after the exit (ospod.char.idle: idle_power_uw, idle_rx_on_power_uw, the Vref DAC's wake-up) and
    the model's word clocks from the exit request to the first error-free word (idle_exit_word_clocks,
    Model.idle_exit_word_clocks with the logic's exit timing, ospod.rtl.IDLE_READY_CLOCKS).
The lane bench starts with the ZQ replica and one leg measured at the corner (ospod.ron.zq_model) and the
logic's ZQ calibration on them (ospod.ron.logic_codes): the write direction needs no other code, so its
transistor deck starts on those codes at once, beside the model stage (steps 1 to 4 again, in the bench's own run folder;
the replica's and the leg's tables of the first step are not measured twice; the bench `model` simulates its own
model stage: benches share no results). The model stage's
logic (ospod_byte's whole sequence) must find the same ZQ codes as the first step's ZQ calibration alone
(else an error); the read direction then runs on its Vref and delay codes, the idle deck at those codes beside it
(for the idle exit with the first burst's start). The lane stage prints both directions' figures, with
pda_height_error_pct and pda_width_error_pct = |model - transistors| / transistors x 100 on the same eye
definition (the model's Model.pda_eye against the lane's read_eye_height_mv and read_eye_width_ui), the
agreement rows' figures, and beside them the signed errors pda_height_signed_error_pct and
pda_width_signed_error_pct = (model - transistors) / transistors x 100, pda_height_minus_lane_mv and
pda_width_minus_lane_ui: a positive one is a peak-distortion eye above the transistor eye, a bound that does not
hold, which the rows' absolute value hides.

Figures are printed `name = number` (sign-off reads them as model.NAME or lane.NAME). Under `signoff` the
command works in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (through ospod.char.run_deck and
ospod.lane). Every stage simulates each deck that it uses. Any failed simulation, a missing part
(a characterisation module, the logic's runner) or a logic run that could not train exits non-zero.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import sys
import time

import numpy as np

from . import measure, model as om, prbs, spice

ROOT = spice.ROOT
# the untrimmed slicer offset: sign-off's 16 mismatch samples of the row slicer_offset (its deck, one slicer a run,
# sample N with seed N: ospod.char.rx.slicer_offset), so the budget takes the figure that sign-off judges
SLICER_SEEDS = tuple(range(1, 17))
WORKERS = 2                              # block and step benches side by side (pulse.read runs two at once)


class CornerError(RuntimeError):
    """A stage of the corner bench could not run or gave no usable result."""


def _part(name):
    """Import a part that another file provides; a missing one is an error, never a skip."""
    import importlib
    try:
        return importlib.import_module(f"ospod.{name}")
    except ImportError as error:
        raise CornerError(f"the part ospod.{name} is missing ({error}): the corner bench cannot run without it") from None


def _dict(value, what, keys):
    if not isinstance(value, dict):
        raise CornerError(f"{what} returned {type(value).__name__}, not a dict")
    missing = [key for key in keys if key not in value]
    if missing:
        raise CornerError(f"{what} returned no {', '.join(missing)}")
    return value


def _checked(found):
    _dict(found["legs"], "char.legs.measure", ["vq_frac", "pd_ohm", "pu_ohm"])
    _dict(found["zq"], "char.zq.measure", list(om.ZQ_FIELDS))
    _dict(found["vref"], "char.rx.vref", ["v"])
    _dict(found["slicer"], "char.rx.slicer_offset", ["offsets_v", "mean_v", "sigma_v"])
    _dict(found["dly"], "char.dly.measure", ["codes", "rise_s", "fall_s"])
    return found


def characterise(folder, vddq, measured=None, with_write=True):
    """Steps 1 and 2, two workers side by side: the block benches, and the pulse benches as soon as the
    ZQ replica's tables and the Vref levels are in (they set the pulse benches' codes). The longest bench
    (the delay line's) goes first. measured: {"zq", "legs"} that this bench has already simulated at this
    corner (the lane bench's first step), taken as they are instead of run again. with_write False leaves the
    write path's step bench out (write None): the sign-off benches, whose rows rest on the read path alone.
    Returns (blocks, read, write, (pdcal, pucal))."""
    legs, zqr, rx, dly, pulse = (_part("char.legs"), _part("char.zq"), _part("char.rx"), _part("char.dly"),
                                 _part("char.pulse"))
    measured = measured or {}

    def given_or(pool, name, bench):
        if name not in measured:
            return pool.submit(bench, folder / "blocks" / name)
        done = concurrent.futures.Future()
        done.set_result(measured[name])
        return done
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {"dly": pool.submit(dly.measure, folder / "blocks" / "dly"),
                "zq": given_or(pool, "zq", zqr.measure),
                "vref": pool.submit(rx.vref, folder / "blocks" / "vref"),
                "legs": given_or(pool, "legs", legs.measure)}
        zq = _dict(jobs["zq"].result(), "char.zq.measure", list(om.ZQ_FIELDS))
        vref = _dict(jobs["vref"].result(), "char.rx.vref", ["v"])
        codes = om.zq_codes(zq, vddq)          # the search on the replica's tables, before the logic has run
        bench_codes = lane_codes(codes[0], codes[1], middle_vref(vref["v"], vddq), 0)
        read = pool.submit(pulse.read, folder / "pulse1", bench_codes)
        write = pool.submit(pulse.write, folder / "pulse1", bench_codes) if with_write else None
        jobs["slicer"] = pool.submit(rx.slicer_offset, folder / "blocks" / "slicer", SLICER_SEEDS)
        blocks = _checked({name: job.result() for name, job in jobs.items()})
        return blocks, read.result(), write.result() if write else None, codes


def pulses(folder, codes, with_write=True):
    """The read and write pulse benches side by side at the given lane codes (a second attempt, see build)."""
    pulse = _part("char.pulse")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        read = pool.submit(pulse.read, folder, codes)
        write = pool.submit(pulse.write, folder, codes) if with_write else None
        return read.result(), write.result() if write else None


WRITE_OMITTED = ("the sign-off benches' model: no row rests on the write path's model, so its step bench is not run "
                 "(make model-cases builds it)")


def model_data(blocks, read, write, folder):
    corner = spice.corner_name()
    table = spice.corners()[corner]
    lane = _part("lane")
    _, vdd, vddq = lane.corner_table()
    return {"generator": f"python -m ospod.corner (ospod/corner.py): generated from block simulations at corner {corner}, "
                         f"run folder {folder}",
            "corner": corner, "vdd": vdd, "vddq": vddq, "temp": table["temp"], "ui_s": lane.UI,
            "legs": blocks["legs"], "zq": blocks["zq"], "vref": blocks["vref"], "slicer": blocks["slicer"],
            "dly": blocks["dly"], "read": read, "write": write} | ({} if write else {"write_omitted": WRITE_OMITTED})


def lane_codes(pdcal, pucal, vref, dly):
    """The lane's codes; vref and dly None for a write-only run (ospod.lane.Codes)."""
    lane = _part("lane")
    return lane.Codes(pdcal=int(pdcal), pucal=int(pucal), dly=None if dly is None else int(dly),
                      vref=None if vref is None else int(vref))


def middle_vref(vref_v, vddq):
    """The Vref code nearest 0.7 VDDQ (the middle of the POD swing): the pulse bench's Vref, for its kickback only."""
    return int(np.argmin(np.abs(np.asarray(vref_v) - 0.7 * vddq)))


def build(folder, log, measured=None, with_write=True):
    """The model stage (measured, with_write: see characterise): returns (Model, the logic's result dict, wall
    seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    _, _, vddq = _part("lane").corner_table()
    blocks, read, write, (pdcal, pucal) = characterise(folder, vddq, measured, with_write)
    log(f"blocks and pulses (at pdcal {pdcal}, pucal {pucal}) measured in {time.time() - started:.0f} s")
    rtl = _part("rtl")
    for attempt in (1, 2):
        if attempt == 2:
            read, write = pulses(folder / "pulse2", lane_codes(pdcal, pucal, middle_vref(blocks["vref"]["v"], vddq), 0),
                                 with_write)
        model = om.Model(model_data(blocks, read, write, folder))
        path = folder / "model.json"
        model.save(path)
        found = _dict(rtl.find_codes(str(path), str(folder / f"rtl{attempt}")), "rtl.find_codes",
                      ["pdcal", "pucal", "vref", "dly", "zq_fail", "train_fail"])
        log(f"the logic ran on the model ({time.time() - started:.0f} s)")
        if found["zq_fail"] or (_int(found["pdcal"]), _int(found["pucal"])) == (pdcal, pucal):
            (folder / "codes.json").write_text(json.dumps({k: _plain(v) for k, v in found.items()}, indent=1) + "\n")
            return model, found, time.time() - started
        log(f"the logic found pdcal {found['pdcal']}, pucal {found['pucal']}; the search on the tables {pdcal}, {pucal}: "
            "the pulse benches run again at the logic's codes")
        pdcal, pucal = int(found["pdcal"]), int(found["pucal"])
    raise CornerError(f"the logic's ZQ codes moved again ({found['pdcal']}, {found['pucal']}) on the model built at its "
                      "own codes: calibration on the model is not stable")


def cpu_seconds():
    """CPU seconds of this process and every child it waited for (ngspice, the logic's simulator)."""
    import resource
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _int(value):
    """A code from the logic's result; -1 for none (a failed calibration leaves a side without a code)."""
    return -1 if value is None else int(value)


def _plain(value):
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating,)):
        return float(value)
    return value


def model_figures(model, found):
    """The model bench's figures at the logic's codes."""
    figures = {"pdcal": _int(found["pdcal"]), "pucal": _int(found["pucal"]), "vref_code": _int(found["vref"]),
               "dly_code": _int(found["dly"]), "zq_fail": int(bool(found["zq_fail"])), "train_fail": int(bool(found["train_fail"]))}
    if "clipped" in found:      # for the record: the training's passing window reached the end of a code range
        figures["train_clipped"] = int(bool(found["clipped"]))
    # for the record: the delay line's calibration (half a UI in codes, measured against the quarter clock
    # phases) and whether the trained delay is a whole failing region's centre plus or minus it
    for name, key in (("dlycal_h_codes", "h_codes"), ("dlycal_fail", "dlycal_fail"), ("train_centred_fail", "centred_fail")):
        if key in found:
            figures[name] = int(found[key])
    if figures["zq_fail"] or figures["train_fail"]:
        return figures, None
    vref_code, dly_code = figures["vref_code"], figures["dly_code"]
    eye = model.pda_eye(vref_code, dly_code)
    budget = model.budget(vref_code, dly_code)
    figures |= {"pda_height_mv": eye.height_v * 1e3, "pda_width_ui": eye.width_ui,
                "budget_height_mv": budget.height_v * 1e3, "budget_width_ui": budget.width_ui,
                "margin_ui_1e12": model.margin_ui_1e12(vref_code, dly_code), "rj_sigma_ps": om.RJ_SIGMA_S * 1e12,
                # for the record: where the strobe sits, the budget's terms, the write path's eye
                "pda_strobe_after_early_edge_ps": eye.left_s * 1e12, "pda_strobe_before_late_edge_ps": eye.right_s * 1e12,
                "vref_mv": model.vref(vref_code) * 1e3, "slicer_offset_bound_mv": model.offset_bound_v() * 1e3,
                "slicer_offset_mean_mv": budget.offset_mean_v * 1e3, "slicer_offset_spread_mv": budget.offset_spread_v * 1e3,
                "vref_step_mv": budget.vref_step_v * 1e3, "dly_step_ps": budget.dly_step_s * 1e12,
                "jitter_height_mv": budget.jitter_height_v * 1e3,
                "strobe_rise_ps": model.strobe_rise_s * 1e12, "strobe_fall_ps": model.strobe_fall_s * 1e12,
                "read_v0_mv": model.read.v0_v * 1e3, "read_v1_mv": model.read.v1_v * 1e3}
    if model.write is not None:
        write_height, write_width = model.write_pda()
        figures |= {"write_pda_height_mv": write_height * 1e3, "write_pda_width_ui": write_width}
    # for the record: each path's two step responses, how far they differ (what a single pulse response leaves
    # out), the slow tail left to the DC swing at their grid's end and its time constant (carried on beyond it), the
    # node's level map and what it leaves of the two responses' difference
    for path, steps in (("read", model.read), ("write", model.write)):
        if steps is None:
            continue
        figures |= {f"{path}_rise_fall_difference_mv": float(np.max(np.abs(steps.rise_v - steps.fall_v))) * 1e3,
                    f"{path}_tail_rise_mv": (steps.swing_v - float(steps.rise_v[-1])) * 1e3,
                    f"{path}_tail_fall_mv": (steps.swing_v - float(steps.fall_v[-1])) * 1e3,
                    f"{path}_tail_tau_ns": steps.tail_s * 1e9, f"{path}_level_map_c": steps.level_map_c,
                    f"{path}_level_map_residual_mv": steps.level_map_residual_v * 1e3}
    for side, code in (("pd", figures["pdcal"]), ("pu", figures["pucal"])):
        for frac in om.VQ_FRAC:
            figures[f"leg_{side}_{str(frac).replace('.', 'p')}_ohm"] = model.leg_ohm(side, frac, code)
    return figures, eye


def idle_wake(found, folder):
    """The idle deck at the logic's codes (ospod.char.idle.measure: the receive side's static blocks in idle and after
    the exit, the Vref DAC's wake-up): {"t_s", "vref_v", "idle_w", "on_w"}."""
    idle = _part("char.idle")
    return _dict(idle.measure(folder, found["vref"], found["dly"], _part("char").code_width("dqs_dly", "DLY"),
                              found["pdcal"], found["pucal"]),
                 "char.idle.measure", ("t_s", "vref_v", "idle_w", "on_w"))


def idle_figures(model, found, folder):
    """Idle and its exit at the logic's codes: the receive side's static blocks on transistors (ospod.char.idle:
    their power in idle and on, and the Vref DAC's wake-up) and the model's count of word clocks from the exit
    request to the first error-free word (Model.idle_exit_word_clocks, with the logic's exit timing from
    ospod.rtl). The Vref settling time to half a DAC step is printed for the record."""
    rtl = _part("rtl")
    wake = idle_wake(found, folder)
    vref_code, dly_code = _int(found["vref"]), _int(found["dly"])
    exit_ = model.idle_exit_word_clocks(wake["t_s"], wake["vref_v"], vref_code, dly_code,
                                        rtl.IDLE_READY_CLOCKS, rtl.VREF_EN_CLOCKS)
    t, v = np.asarray(wake["t_s"]), np.asarray(wake["vref_v"])
    away = np.nonzero(np.abs(v - v[-1]) > model.vref_step_v(vref_code) / 2)[0]
    settle = t[away[-1] + 1] if len(away) else 0.0
    return {"idle_exit_word_clocks": exit_["word_clocks"], "idle_exit_vref_clocks": exit_["vref_clocks"],
            "idle_exit_ready_clocks": rtl.IDLE_READY_CLOCKS,
            "idle_vref_band_lo_mv": exit_["band_lo_v"] * 1e3, "idle_vref_band_hi_mv": exit_["band_hi_v"] * 1e3,
            "idle_vref_from_mv": v[0] * 1e3, "idle_vref_settle_half_step_ns": settle * 1e9,
            "idle_power_uw": wake["idle_w"] * 1e6, "idle_rx_on_power_uw": wake["on_w"] * 1e6}


START_SETTLED_S = 60e-9     # the lane's read run: the strobe path and the Vref taken as settled from here on


def exit_start_figures(model, found, wake, read_txt):
    """The idle exit with the first burst's start counted (Model.idle_exit_start), for the lane bench: the Vref DAC's
    wake-up from the idle deck at the trained codes (wake: idle_wake's, which the lane bench runs beside its read
    deck; the bench `model` simulates the same deck itself), and from the lane's read run (read_txt), whose strobe starts from its
    operating point: the strobe path's drift (ospod.measure.start_drift of dqsd's rising edges against the DRAM's
    rising DQS_T, the first at bit 2, against the model's delay at the trained code) and the Vref's slow part
    (ospod.measure.period_means over each strobe period), both against their means from START_SETTLED_S after the
    first edge on. The gate is taken to open, and the first burst to start, at the logic's mission
    (ospod.rtl.IDLE_READY_CLOCKS). Prints the count, the Vref margin left at the first error-free word with and without
    the start, and the worst drift and kick."""
    rtl, measure, lane = _part("rtl"), _part("measure"), _part("lane")
    wave = measure.read_wrdata(read_txt, ["v(vref)", "v(dqsd)"])
    vref_code, dly_code = _int(found["vref"]), _int(found["dly"])
    first, period = lane.T0 + 2 * lane.UI, 2 * lane.UI
    settled = first + START_SETTLED_S
    drift = measure.start_drift(wave["time"], wave["v(dqsd)"], model.vdd / 2, first, period,
                                model.sample_times(dly_code)[0], settled)
    middles, kick = measure.period_means(wave["time"], wave["v(vref)"], first, period, settled)
    got = model.idle_exit_start(wake["t_s"], wake["vref_v"], vref_code, dly_code, rtl.IDLE_READY_CLOCKS,
                                rtl.VREF_EN_CLOCKS, (drift.launch_s - first, drift.drift_s), (middles - first, kick))
    return {"idle_exit_start_word_clocks": got["word_clocks"], "idle_exit_margin_mv": got["margin_v"] * 1e3,
            "idle_exit_plain_margin_mv": got["plain_margin_v"] * 1e3,
            "idle_exit_strobe_drift_ps": got["worst_shift_s"] * 1e12, "idle_exit_kick_mv": got["worst_kick_v"] * 1e3,
            "idle_exit_strobe_rejected_edges": drift.rejected}


def _figure_lines(figures):
    """Print every finite figure `name = number`; then, if any was not finite, fail naming them."""
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    for name, value in figures.items():
        if name not in bad:
            print(f"{name} = {value:.6g}", flush=True)
    if bad:
        raise CornerError(f"figures that are not numbers: {', '.join(f'{n} = {figures[n]!r}' for n in bad)}")


def zq_first(folder, log):
    """The lane bench's first step: the ZQ replica and one leg measured at the corner (ospod.ron.zq_model) and
    the logic's ZQ calibration on them (ospod.ron.logic_codes, ospod_zq_cal on Icarus). The write direction
    needs no other code, so it starts on these while the model stage runs. Returns (pdcal, pucal, {"zq", "legs"}:
    the replica's and the leg's tables, which the model stage then takes instead of simulating them again)."""
    ron = _part("ron")
    started = time.time()
    model_json, zq, table = ron.zq_model(folder)
    found = ron.logic_codes(model_json, folder / "rtl")
    if found["zq_fail"]:
        raise CornerError(f"the logic flagged its ZQ calibration as failed on the replica (codes kept "
                          f"{found['pdcal']}, {found['pucal']}): the lane has no calibrated codes to run with")
    log(f"ZQ replica and the logic's calibration: pdcal {found['pdcal']}, pucal {found['pucal']} "
        f"({time.time() - started:.0f} s); the write direction starts on them")
    return found["pdcal"], found["pucal"], {"zq": zq, "legs": table}


def stage(which, folder):
    log = lambda text: print(f"# {text}", file=sys.stderr, flush=True)   # noqa: E731
    if which != "lane":
        # the sign-off bench `model` builds the read-only model (its rows rest on the read path); `case` the whole
        model, found, seconds = build(folder / "model", log, with_write=which == "case")
        figures, eye = model_figures(model, found)
        if which == "case":
            write_case(folder / "model" / "model.json", found)
        elif eye is not None:
            started = time.time()
            figures |= idle_figures(model, found, folder / "idle")
            log(f"idle and its exit on transistors ({time.time() - started:.0f} s)")
        _figure_lines(figures | {"stage_wall_s": seconds, "stage_cpu_s": cpu_seconds()})
        if figures["zq_fail"] or figures["train_fail"]:
            raise CornerError(f"the logic flagged a failure on the model (zq_fail {figures['zq_fail']}, "
                              f"train_fail {figures['train_fail']}): no eye to measure at its codes")
        return 0
    lane = _part("lane")
    pdcal, pucal, measured = zq_first(folder / "zq", log)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        write = pool.submit(lane.run, folder / "lane", lane_codes(pdcal, pucal, None, None), None, ("write",))
        model, found, _ = build(folder / "model", log, measured, with_write=False)
        figures, eye = model_figures(model, found)
        if eye is None:
            raise CornerError(f"the logic flagged a failure on the model (zq_fail {figures['zq_fail']}, "
                              f"train_fail {figures['train_fail']}): the lane has no trained codes to run with")
        if (figures["pdcal"], figures["pucal"]) != (pdcal, pucal):
            raise CornerError(f"the logic found pdcal {figures['pdcal']}, pucal {figures['pucal']} on the model but "
                              f"{pdcal}, {pucal} on the replica's own run: the write direction ran on other codes")
        codes = lane_codes(pdcal, pucal, found["vref"], found["dly"])
        log(f"lane with {codes}")
        wake = pool.submit(idle_wake, found, folder / "idle")      # the idle deck beside the read deck
        result = lane.run(folder / "lane", codes, None, ("read",))
        result |= exit_start_figures(model, found, wake.result(), folder / "lane" / "read.txt")
        log("the idle exit with the first burst's start")
        result |= write.result()
    for key in ("read_eye_height_mv", "read_eye_width_ui"):
        if key not in result:
            raise CornerError(f"the lane printed no {key}")
    height, width = result["read_eye_height_mv"] / 1e3, result["read_eye_width_ui"]
    result |= {"pda_height_mv": eye.height_v * 1e3, "pda_width_ui": eye.width_ui,
               "pdcal": codes.pdcal, "pucal": codes.pucal, "vref_code": codes.vref, "dly_code": codes.dly}
    closed = []
    # |model - transistors| / transistors (the agreement rows' figures); beside them the signed errors, (model -
    # transistors) / transistors and model - transistors: a peak-distortion eye above the transistor eye (> 0) is a
    # bound that does not hold, which the rows' absolute value hides. A closed lane eye (height <= 0, width 0)
    # leaves a ratio undefined.
    result["pda_height_minus_lane_mv"] = (eye.height_v - height) * 1e3
    result["pda_width_minus_lane_ui"] = eye.width_ui - width
    if height != 0:
        result["pda_height_error_pct"] = abs(eye.height_v - height) / abs(height) * 100
        result["pda_height_signed_error_pct"] = (eye.height_v - height) / abs(height) * 100
    if height <= 0:
        closed.append(f"height {height * 1e3:.1f} mV")
    if width > 0:
        result["pda_width_error_pct"] = abs(eye.width_ui - width) / width * 100
        result["pda_width_signed_error_pct"] = (eye.width_ui - width) / width * 100
    else:
        closed.append(f"width {width:.3f} UI, so no width agreement")
    if closed:
        # The simulations ran, so their figures stand: the eye's distances that a closed eye leaves undefined
        # (not numbers) are left out, and the missing ratio leaves its row unmeasured, which fails it.
        undefined = [name for name, value in result.items() if not np.isfinite(value)]
        print(f"# the lane's read eye is closed at the logic's codes ({'; '.join(closed)}); left out as undefined: "
              f"{', '.join(undefined) or 'nothing'}", file=sys.stderr, flush=True)
        result = {name: value for name, value in result.items() if name not in undefined}
    _figure_lines(result)
    return 0


def write_case(model_json, found):
    """tests/cases/model_CORNER.json: the model of this run, its generator line saying how it was made."""
    import datetime
    import subprocess
    corner = spice.corner_name()
    data = json.loads(pathlib.Path(model_json).read_text())
    try:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True).stdout.strip()
    except OSError:
        sha, dirty = "unknown", ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    data["generator"] = (f"make model-cases: python -m ospod.corner case --corner {corner} (ospod/corner.py); generated "
                         f"from block simulations at corner {corner}, {when}, commit {sha or 'unknown'}"
                         f"{' with uncommitted changes' if dirty else ''}; the logic found pdcal {found['pdcal']}, "
                         f"pucal {found['pucal']}, vref {found['vref']}, dly {found['dly']} on it")
    out = ROOT / "tests" / "cases" / f"model_{corner}.json"
    out.write_text(om.dumps(data))
    print(f"# wrote {out}", file=sys.stderr)


# ---------------------------------------------------------------- plots


def train_map(model, seeds=(0x7F,)):
    """Pass (1) or fail (0) of every (Vref code, delay code) on the model: a PRBS7 period through
    Model.slicer_bits, error-free at the best lag (the logic's checker locks onto any lag)."""
    bits = prbs.prbs7(prbs.PERIOD, seeds[0])
    passed = np.zeros((len(model.vref_v), model.dly_codes), dtype=int)
    for v in range(len(model.vref_v)):
        for d in range(model.dly_codes):
            got = model.slicer_bits(bits, v, d)
            passed[v, d] = int(any(np.array_equal(np.roll(bits, -lag), got) for lag in range(prbs.PERIOD)))
    return passed


def plots(run, name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run = pathlib.Path(run)
    model = om.Model.load(run / "model" / "model.json")
    codes = json.loads((run / "model" / "codes.json").read_text())
    vref_code, dly_code = int(codes["vref"]), int(codes["dly"])
    try:
        shown = run.resolve().relative_to(ROOT)
    except ValueError:
        shown = run
    source = (f"source: {shown}/model/model.json, the model built by ospod.corner from block simulations at corner "
              f"{model.corner};\ncodes found by the logic (ospod.rtl) on it; drawn by python -m ospod.corner plots --run {shown}")
    x, ber, margin = model.bathtub(vref_code, dly_code)
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.semilogy(x / model.ui_s, np.maximum(ber, 1e-18))
    ax.axhline(om.BER_TARGET, color="grey", ls="--")
    ax.set_xlabel("sampling offset from the trained strobe (UI)")
    ax.set_ylabel("BER (estimate)")
    ax.set_ylim(1e-18, 1)
    ax.set_title(f"bathtub, {model.corner}: margin at 1e-12 {margin:.3f} UI (estimate)\n"
                 f"DJ {om.DJ_PP_S * 1e12:.0f} ps pk-pk, RJ sigma {om.RJ_SIGMA_S * 1e12:.0f} ps (assumed)", fontsize=9)
    fig.text(0.01, 0.01, source, fontsize=5.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out / f"bathtub_{name}.png", dpi=90)
    plt.close(fig)
    passed = train_map(model)
    fig, ax = plt.subplots(figsize=(6, 4.5))
    ax.imshow(passed, origin="lower", aspect="auto", cmap="Greens", vmin=0, vmax=1.5,
              extent=(-0.5, model.dly_codes - 0.5, -0.5, len(model.vref_v) - 0.5))
    ax.plot([dly_code], [vref_code], "r+", ms=14, mew=2, label=f"logic's centre: Vref {vref_code}, delay {dly_code}")
    ax.set_xlabel("DQS delay code")
    ax.set_ylabel("Vref code")
    ax.legend(loc="upper right", fontsize=8)
    ax.set_title(f"training pass map on the model, {model.corner} (green: a PRBS7 period error-free)", fontsize=9)
    fig.text(0.01, 0.01, source, fontsize=5.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out / f"train_map_{name}.png", dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("stage", choices=("model", "lane", "case", "plots"))
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/corner/STAGE/CORNER)")
    parser.add_argument("--run", help="plots: the run folder of a model or lane stage")
    parser.add_argument("--plot-dir", help="plots: the folder to write to (default docs/plots)")
    parser.add_argument("--name", default="tt", help="plots: the name in the file names (docs/plots/bathtub_NAME.png)")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    if args.stage == "plots":
        if not args.run:
            parser.error("plots needs --run")
        plots(args.run, args.name, pathlib.Path(args.plot_dir) if args.plot_dir else ROOT / "docs" / "plots")
        return 0
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "corner" / args.stage / spice.corner_name())
    return stage(args.stage, folder.resolve())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, om.ModelError, measure.MeasureError, ValueError, KeyError, TypeError, OSError) as error:
        print(f"corner: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

"""Tests of the lane's burst read deck with the gate retimer (ospod.lane_gate, lane.Bursts): the DRAM's bursts, the
deck's wiring, the gate's placement and schedule against ospod.rtl's twin, and the judge on synthetic waveforms with
known answers (each judged figure broken once; missing and garbled inputs refused)."""

import numpy as np
import pytest

from ospod import lane, lane_gate as lg, measure, rtl

UI, TCK = lane.UI, lane.TCK
VDD = 1.2
DT = 2e-12
CODES = lane.Codes(pdcal=4, pucal=5, dly=25, vref=33)
BITS2 = {"dq0": [[1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 1]],
         "dq1": [[0, 0, 1, 0, 1, 1, 0, 1], [1, 1, 0, 0, 0, 1, 1, 0]]}


def bursts2(**more):
    return lane.Bursts(first_s=(5e-9, 20e-9), bits=BITS2, **more)


# ---------------------------------------------------------------- the DRAM's bursts


def test_bursts_drive_preamble_burst_postamble_then_release():
    b = bursts2()
    assert b.windows()[0] == pytest.approx((5e-9 - TCK, 5e-9, 5e-9 + 7 * UI, 5e-9 + 8 * UI))
    t = np.arange(0, 30e-9, 1e-12)
    oe = np.interp(t, *b.enable())
    at = lambda wave, when: float(np.interp(when, t, wave))          # noqa: E731
    # the enable: off before the preamble, on from its start to the postamble's end, off in the gap
    assert at(oe, 5e-9 - TCK - 0.2e-9) == 0 and at(oe, 5e-9 - TCK + 0.2e-9) == 1
    assert at(oe, 5e-9 + 8 * UI - 0.2e-9) == 1 and at(oe, 5e-9 + 8 * UI + 0.2e-9) == 0
    assert at(oe, 12e-9) == 0 and at(oe, 20e-9) == 1
    dqs_t = np.interp(t, *b.source("dqs_t", 1.2))
    dqs_c = np.interp(t, *b.source("dqs_c", 1.2))
    # DQS_T low through the preamble, high over the even bits, low over the odd ones and the postamble
    assert at(dqs_t, 5e-9 - UI) == 0 and at(dqs_c, 5e-9 - UI) == 1.2
    for k in range(8):
        assert at(dqs_t, 5e-9 + (k + 0.5) * UI) == (1.2 if k % 2 == 0 else 0)
        assert at(dqs_c, 5e-9 + (k + 0.5) * UI) == (0 if k % 2 == 0 else 1.2)
    assert at(dqs_t, 5e-9 + 8.5 * UI) == 0                           # four rising edges a burst, no fifth
    assert len(lane.measure.crossings(t, dqs_t - dqs_c, 0.0, "rise")) == 8
    dq0 = np.interp(t, *b.source("dq0", 1.2))
    assert [int(at(dq0, 20e-9 + (k + 0.5) * UI) > 0.6) for k in range(8)] == BITS2["dq0"][1]
    assert at(dq0, 5e-9 - UI) == 1.2 and at(dq0, 5e-9 + 8.5 * UI) == 1.2   # 1 outside the bits


@pytest.mark.parametrize("change", [{"first_s": (20e-9, 5e-9)}, {"first_s": (5e-9, 12e-9)}, {"first_s": (1e-9, 20e-9)},
                                    {"bits": {"dq0": BITS2["dq0"]}}, {"bits": {"dq0": BITS2["dq0"], "dq1": [[1] * 8]}},
                                    {"bits": {"dq0": BITS2["dq0"], "dq1": [[1] * 7, [0] * 8]}},
                                    {"bits": {"dq0": BITS2["dq0"], "dq1": [[2] * 8, [0] * 8]}}, {"length": 7}])
def test_bursts_refuse_what_cannot_be_sent(change):
    args = {"first_s": (5e-9, 20e-9), "bits": BITS2} | change
    with pytest.raises(ValueError):
        lane.Bursts(**args)


# ---------------------------------------------------------------- the deck


def test_burst_deck_takes_en_gate_and_rn_from_the_logic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    place = lg.placement("tt")
    plan = lg.schedule(place)
    text, sent, probes, bursts = lg.deck(tmp_path, CODES, place, plan, lg.burst_bits())
    rows = text.splitlines()
    rx = next(r for r in rows if r.startswith("Xdqsrx ")).split()
    assert rx[4:6] == ["en_rx", "gate_rx"]                          # EN, GATE (circuits/dqs_rx.sp's port order)
    assert not any(r.startswith(("Xgs ", "Xhi_rn ")) for r in rows)   # no tied RN, no sampler of the deck's own
    assert sum(r.startswith("Xdram_") and r.endswith("dram_oe 0 dram_drive_oe") for r in rows) == 4
    ret = next(r for r in rows if r.startswith("Xret ")).split()
    assert ret[7:10] == ["zero_ret", "zero_ret", "one_ret"]          # gate_ph 4 = PH2 PH1 PH0 = 1 0 0
    assert ret[11] == "gate_rx" and ret[10] == "dqsu"
    assert any(r.startswith("Xlog_divrn rn_r clk300 ") for r in rows) and any(r.startswith("Xlog_en en_rx ") for r in rows)
    assert "gate_retimer" in (tmp_path / next(p.name for p in tmp_path.glob("cells_*"))).read_text()
    ic = dict(e.split("=") for e in next(r for r in rows if r.startswith(".ic ")).split()[1:])
    assert float(ic["v(xsl_dq0_f.lqb)"]) == 0 and float(ic["v(xsl_dq1_f.lqb)"]) == 0   # both DQ parked at 1
    assert sent == lg.burst_bits() and "v(gate_rx)" in probes and "v(dqsr)" in probes
    assert f"position {place['pos']} = coarse 2, gate_ph 4" in text        # the comments say where and why


def test_placement_is_the_twins_at_the_bench_round_trip():
    """tt at board 0 (design note "Gate training", section "Since then"): position 20 (coarse 2, fine 4), the opening
    698 ps after the preamble's start and 969 ps before the first edge, the close 747 / 920 ps."""
    p = lg.placement("tt")
    assert (p["pos"], p["coarse"], p["fine"]) == (20, 2, 4)
    assert (p["twin_pre_ps"], p["twin_edge_ps"], p["twin_close_last_ps"], p["twin_close_post_ps"]) == (698, 969, 747, 920)
    assert p["rx_path_ps"] == 648 and p["rl_ps"] == rtl.RL_DRAM_PS + 648
    with pytest.raises(lg.LaneGateError):
        lg.placement("tt", model_path="/nonexistent/model_tt.json")


def test_schedule_places_the_registers_as_ospod_gate():
    p = lg.placement("tt")
    s = lg.schedule(p)
    assert [c - r for c, r in zip(s["launch"], s["rd_req"])] == [p["coarse"] + 2] * 3
    assert [b - a for a, b in zip(s["launch"], s["launch"][1:])] == [lg.OPEN_CYCLES + g for g in lg.GAPS_CYCLES]
    # div_rn: a cycle after dqs_gate rises to four after it falls; the preamble rl - rx_path after rd_req's edge
    assert s["div"][0] == (s["launch"][0] + 1, 5)
    lead = (p["rl_ps"] - p["rx_path_ps"]) * 1e-12
    assert s["first_s"][1] - TCK == pytest.approx(lg.gate_retimer.launch_time(s["rd_req"][1]) + lead)
    # the deck's GATE, as the twin's latency gives it (the logic bench's clocks, within a few ps), lies where the
    # twin puts it against the preamble at DQSU (the DRAM's preamble start + the model's strobe path)
    rt = rtl.gate_retimer("tt")
    gate = lg.gate_retimer.launch_time(s["launch"][0]) + rt.latency_ps(p["fine"]) * 1e-12
    pre_dqsu = s["first_s"][0] - TCK + p["rx_path_ps"] * 1e-12
    assert (gate - pre_dqsu) * 1e12 == pytest.approx(p["twin_pre_ps"], abs=5)
    assert s["first_s"][0] - TCK >= lg.FIRST_PREAMBLE_S and s["stop"] > s["first_s"][-1] + 8 * UI
    with pytest.raises(lg.LaneGateError):
        lg.schedule(p, gaps=(3, 6))
    with pytest.raises(lg.LaneGateError):
        lg.schedule(p, gaps=(4,))


# ---------------------------------------------------------------- the judge on known waveforms


def step(t, spans, high=VDD, low=0.0, edge=40e-12):
    """high over each (start, end) of spans, low elsewhere, with linear edges of `edge` centred on the times."""
    v = np.full_like(t, low)
    for a, b in spans:
        v += (high - low) * (np.clip((t - a) / edge + 0.5, 0, 1) - np.clip((t - b) / edge + 0.5, 0, 1))
    return v


def waves(b, gate_late=0.0, extra_pulse=False, runt=False, wrong_phase=False, gsamp_one=False, flip=None):
    """Waveforms of a clean run of the bursts b (the pins 0.4 ns after the DRAM's source, DQSU 0.25 ns after the pins,
    DQSD 1 ns after DQSR), each fault as named."""
    t = np.arange(0, 33e-9, DT)
    w = {"time": t}
    fly, rx, dly = 0.4e-9, 0.25e-9, 1.0e-9
    diff = np.zeros_like(t)
    highs, gates, rn, qs = [], [], [], {}
    for n, (pre, first, last, post) in enumerate(b.windows()):
        diff -= 0.7 * step(t, [(pre + fly, post + fly)], 1.0, edge=150e-12)
        ups = [(first + fly + 2 * k * UI, first + fly + (2 * k + 1) * UI) for k in range(4)]
        diff += 1.4 * step(t, ups, 1.0, edge=150e-12)
        highs += [(a + rx, c + rx) for a, c in ups]
        gates.append((pre + fly + 0.7e-9 + (gate_late if n == 1 else 0), last + fly + 0.45e-9))
        rn.append((pre - 3e-9, post + 4e-9))
    w["v(dqs_t_rx)"] = 0.84 + diff / 2
    w["v(dqs_c_rx)"] = 0.84 - diff / 2
    w["v(dqsu)"] = step(t, highs)
    dqsr = list(highs)
    if runt:
        a, c = dqsr[5]
        dqsr[5] = (a, a + 0.3 * UI)
    if extra_pulse:
        dqsr.append((15e-9, 15e-9 + UI))
    w["v(dqsr)"] = step(t, dqsr)
    w["v(gate_rx)"] = step(t, gates)
    w["v(gsamp)"] = step(t, [(gates[0][0] + 0.2e-9, gates[0][0] + 3e-9)] if gsamp_one else [])
    w["v(rn_r)"] = step(t, rn)
    w["v(en_rx)"] = np.full_like(t, VDD)
    w["v(dqs_gate)"] = np.zeros_like(t)
    w["v(clk300)"] = np.zeros_like(t)
    dqsd = [(a + dly, c + dly) for a, c in highs]
    w["v(dqsd)"] = step(t, dqsd)
    w["v(dqsdb)"] = VDD - w["v(dqsd)"]
    # the slicers: decision k of a burst (bit k + late) from its strobe edge k, held to the same slicer's next edge
    late = 2
    for dq in lane.SEEDS:
        for ph, first in (("r", 0), ("f", 1)):
            v = np.full_like(t, VDD)
            for n in range(len(b.first_s)):
                bus = list(b.bits[dq][n]) + [1] * late
                for k in range(first, 8, 2):
                    edge = dqsd[4 * n + k // 2][k % 2] + 0.1e-9
                    v = np.where(t >= edge, VDD * bus[k + late], v)
            w[f"v(s_{dq}_{ph})"] = v
    # the dividers: clk300f toggles at DQSD's rising edges, clk300r at its falling ones, four a burst (low after);
    # each des2 output takes the capture's bit at its edge (capture k of a burst: sent[k])
    spans = {"f": [], "r": []}
    events = []
    for n in range(len(b.first_s)):
        d = dqsd[4 * n:4 * n + 4]
        spans["f"] += [(d[0][0] + 0.2e-9, d[1][0] + 0.2e-9), (d[2][0] + 0.2e-9, d[3][0] + 0.2e-9)]
        spans["r"] += [(d[0][1] + 0.2e-9, d[1][1] + 0.2e-9), (d[2][1] + 0.2e-9, d[3][1] + 0.2e-9)]
        order = [(d[0][0], "f", "q0"), (d[0][1], "r", "q0"), (d[1][0], "f", "q1"), (d[1][1], "r", "q1"),
                 (d[2][0], "f", "q0"), (d[2][1], "r", "q0"), (d[3][0], "f", "q1"), (d[3][1], "r", "q1")]
        events += [(when + 0.35e-9, ph, q, n, k) for k, (when, ph, q) in enumerate(order)]
    if wrong_phase:
        first_f = spans["f"][2]                      # burst 1's fall divider starts high: its first edge a fall
        spans["f"][2] = (first_f[0] - 3e-9, first_f[1])
    for ph in ("r", "f"):
        w[f"v(clk300{ph})"] = step(t, spans[ph])
    for dq in lane.SEEDS:
        for ph in ("r", "f"):
            for q in ("q0", "q1"):
                v = np.zeros_like(t)
                for when, p2, q2, n, k in events:
                    if (p2, q2) == (ph, q):
                        bit = b.bits[dq][n][k] ^ int(flip == (dq, n, k))
                        v = np.where(t >= when, VDD * bit, v)
                w[f"v({q}_{dq}_{ph})"] = v
    return w


def test_judge_passes_a_clean_run_with_its_margins():
    b = bursts2()
    j = lg.judge(waves(b), b, VDD)
    assert j["all_pass"] and j["errors"] == 0 and j["bits"] == 32 and j["dqsr_outside"] == 0
    r = j["bursts"][0]
    # GATE 0.7 ns after the preamble reached the pins (which is 0.4 ns after the source's start, the pins' -swing/2
    # crossing about half the 150-ps edge later); 1.667 - 0.7 ns before the pins' first edge, 0.25 ns more to DQSU's
    assert r["open_after_pre_ps"] == pytest.approx(700, abs=5)
    assert r["open_before_pins_edge_ps"] == pytest.approx(TCK * 1e12 - 700, abs=5)
    assert r["open_before_dqsu_edge_ps"] - r["open_before_pins_edge_ps"] == pytest.approx(250, abs=3)
    assert r["close_after_pins_fall_ps"] == pytest.approx(450, abs=5)
    assert r["close_before_post_ps"] == pytest.approx(UI * 1e12 - 450, abs=5)
    assert r["dqsr_pulses"] == 4 and r["dqsr_width_ui"][0] == pytest.approx(1.0, abs=0.01)
    assert r["div_known_phase"] and r["div_reset_before"] and r["gsamp"] == 0
    assert r["read"]["dq1"] == BITS2["dq1"][0] and j["shift"]["dq0"] == (0, 0) and j["dqsu_outside"] == 0
    # the slicers' decisions, made two UI late in these waveforms: the bits two UI on
    assert r["decided"]["dq0"] == BITS2["dq0"][0][2:] + [1, 1] and j["decided_shift"] == {"dq0": (2, 0), "dq1": (2, 0)}


@pytest.mark.parametrize("fault, broken", [
    ({"gate_late": 1.2e-9}, lambda r: not r["bursts"][1]["gate_in_preamble"]),    # GATE after the first edge
    ({"extra_pulse": True}, lambda r: r["dqsr_outside"] == 1),                     # a pulse from the parked strobe
    ({"runt": True}, lambda r: not r["bursts"][1]["dqsr_whole"]),                  # a runt in the second burst
    ({"wrong_phase": True}, lambda r: not r["bursts"][1]["div_known_phase"]),
    ({"gsamp_one": True}, lambda r: r["bursts"][0]["gsamp"] == 1),
    ({"flip": ("dq1", 1, 6)}, lambda r: r["bursts"][1]["errors"] == {"dq0": 0, "dq1": 1} and r["errors"] == 1)])
def test_judge_fails_each_broken_figure(fault, broken):
    b = bursts2()
    j = lg.judge(waves(b, **fault), b, VDD)
    assert broken(j) and not j["all_pass"]


def test_best_shift_finds_the_bits_read_later():
    sent = [[1, 0, 1, 1, 0, 0, 1, 0], [0, 0, 0, 1, 1, 0, 0, 0]]
    assert lg.best_shift(sent, sent) == (0, 0)
    assert lg.best_shift([s[2:] + [1, 1] for s in sent], sent) == (2, 0)   # two UI late: the parked level at the end
    assert lg.best_shift([[1] + s[:7] for s in sent], sent) == (-1, 0)
    # one burst alone may fit another shift by chance (the second at -3: 111 00011); both together fit +2 only
    assert lg.best_shift([sent[1][2:] + [1, 1]], [sent[1]])[1] == 0
    assert lg.best_shift([[1 - b for b in s] for s in sent], sent)[1] > 0


def test_judge_refuses_missing_or_garbled_input():
    b = bursts2()
    w = waves(b)
    for damage in ("drop", "nan"):
        bad = dict(w)
        if damage == "drop":
            del bad["v(gate_rx)"]
        else:
            bad["v(dqsr)"] = w["v(dqsr)"].copy()
            bad["v(dqsr)"][100] = np.nan
        with pytest.raises(measure.MeasureError):
            lg.judge(bad, b, VDD)
    no_gate = dict(w, **{"v(gate_rx)": np.zeros_like(w["time"])})
    with pytest.raises(lg.LaneGateError, match="GATE rose 0"):
        lg.judge(no_gate, b, VDD)
    flat = dict(w, **{"v(dqs_t_rx)": np.full_like(w["time"], 0.84), "v(dqs_c_rx)": np.full_like(w["time"], 0.84)})
    with pytest.raises(lg.LaneGateError, match="no strobe"):
        lg.judge(flat, b, VDD)
    with pytest.raises(lg.LaneGateError):
        lg.judge(w, "bursts", VDD)


def test_clock_insertion_is_the_clocks_delay_after_its_nominal_edges():
    t = np.arange(0, 12e-9, DT)
    late = 148.6e-12
    clk = np.zeros_like(t)
    for k in range(4):
        a = lg.gate_retimer.launch_time(k) + late
        clk = clk + step(t, [(a, a + lg.T300 / 2)])
    assert lg.clock_insertion(t, clk, VDD) == pytest.approx(late, abs=0.5e-12)
    with pytest.raises(lg.LaneGateError):
        lg.clock_insertion(t, np.zeros_like(t), VDD)                  # no edge
    bent = clk + step(t, [(lg.gate_retimer.launch_time(2) - 0.5e-9, lg.gate_retimer.launch_time(2) - 0.3e-9)])
    with pytest.raises(lg.LaneGateError):
        lg.clock_insertion(t, np.clip(bent, 0, VDD), VDD)             # an extra edge near one nominal instant
    p = lg.placement("tt")
    s0, s1 = lg.schedule(p), lg.schedule(p, insertion_s=late)
    assert np.allclose(np.array(s1["first_s"]) - np.array(s0["first_s"]), late)   # the DRAM follows rd_req's edge
    assert s1["launch"] == s0["launch"] and s1["div"] == s0["div"]


def test_the_dram_drivers_enable_keeps_the_bench_models_40_ohm():
    from ospod import model as om
    text = (lane.ROOT / "bench" / "dram.sp").read_text()
    body = text.split(".subckt dram_drive_oe PIN SRC OE VSS")[1].split(".ends")[0]
    assert f"I=V(OE,VSS)*V(PIN,SRC)/{om.DRAM_DRIVE_OHM:g}" in body and "Cpin PIN VSS 1.4p" in body

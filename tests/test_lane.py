"""The lane bench's own measurements on synthetic waveforms with known answers (no ngspice needed):
the DRAM write receiver, the read path's des2 reassembly, bit alignment and the energy window."""

import numpy as np
import pytest

from ospod import lane, measure, prbs

UI, TCK = lane.UI, lane.TCK
PLAN = lane.Plan()
STEP = 5e-12


def grid():
    return np.arange(0, PLAN.stop, STEP)


def nrz_wave(t, bits, t_first, period, low, high, edge=60e-12):
    times, levels = lane.nrz(bits, t_first, period, 1.0, edge=edge)
    return low + (high - low) * np.interp(t, times, levels)


def write_wave(delay_ui, strobe_shift_ui=0.5, invert=None, flip=None):
    """DRAM-pin waveforms: each DQ launched delay_ui after T0, DQS edges strobe_shift_ui into each bit."""
    t = grid()
    wave = {"time": t}
    sent = {}
    for dq, seed in lane.SEEDS.items():
        bits = prbs.prbs7(PLAN.bits, seed)
        sent[dq] = bits
        shown = bits.copy()
        if invert == dq:
            shown = 1 - shown
        if flip is not None and dq == "dq0":
            shown[flip] ^= 1
        wave[f"v({dq}_dram)"] = nrz_wave(t, shown, lane.T0 + delay_ui * UI, UI, 0.48, 1.2)
    strobe = (np.arange(PLAN.bits + 4) % 2).astype(int)
    start = lane.T0 + (delay_ui + strobe_shift_ui) * UI
    wave["v(dqs_t_dram)"] = nrz_wave(t, strobe, start, UI, 0.48, 1.2)
    wave["v(dqs_c_dram)"] = nrz_wave(t, 1 - strobe, start, UI, 0.48, 1.2)
    return wave, sent


def test_write_receiver_clean():
    wave, sent = write_wave(7.3)
    found = lane.judge_write(wave, sent, PLAN, 1.2)
    assert found["write_errors"] == 0
    assert found["write_bits"] >= 2 * prbs.PERIOD
    # The first sample after settling falls in bit 24 - 7 (launched 7.3 UI late), so the lag is 17 or 18.
    assert found["write_dq0_lag"] in (17, 18)
    assert found["write_eye_height_mv"] == pytest.approx(720, rel=0.01)


def test_write_receiver_counts_one_flipped_bit():
    wave, sent = write_wave(7.3, flip=100)
    assert lane.judge_write(wave, sent, PLAN, 1.2)["write_errors"] == 1


def test_write_receiver_inverted_stream_fails_half():
    wave, sent = write_wave(7.3, invert="dq1")
    found = lane.judge_write(wave, sent, PLAN, 1.2)
    assert found["write_errors"] > 0.3 * found["write_bits"] / 2   # about half of the inverted pin's bits


def test_write_receiver_strobe_on_the_data_edge_gives_errors():
    # A strobe that lands on the data transitions (no 90-degree shift) must not pass.
    wave, sent = write_wave(7.3, strobe_shift_ui=0.0)
    found = lane.judge_write(wave, sent, PLAN, 1.2)
    assert found["write_errors"] > 0


def read_wave(flip=None, swap_groups=False):
    """des2 outputs as the read path makes them: rise-slicer bits (even UI) on the rise group, odd on the fall group."""
    t = grid()
    wave = {"time": t, "v(vref)": np.full_like(t, 0.84)}
    sent = {}
    latency = 0.3 * UI
    strobe_rise = lane.T0 + 0.5 * UI     # the delayed strobe samples the middle of bit 0 (a rising edge)
    # clk300r edges at the delayed strobe's falling edges (odd UI), clk300f at its rising edges (even UI).
    rise_edges = strobe_rise + UI + 2 * UI * np.arange(PLAN.bits)
    fall_edges = strobe_rise + 2 * UI + 2 * UI * np.arange(PLAN.bits)
    # The delayed strobe: rising at strobe_rise, toggling every UI (its edges at the bits' centres).
    wave["v(dqsd)"] = nrz_wave(t, 1 - np.arange(PLAN.bits + 2) % 2, strobe_rise - UI, UI, 0, 1.2, edge=40e-12)
    for name, edges in (("r", rise_edges), ("f", fall_edges)):
        # Low before edges[0], then toggling at each edge: level k holds from edges[0] + (k - 1) * 2 UI.
        times, levels = lane.nrz(np.arange(len(edges) + 1) % 2, edges[0] - 2 * UI, 2 * UI, 1.2, edge=40e-12)
        wave[f"v(clk300{name})"] = np.interp(t, times, levels)
    for dq, seed in lane.SEEDS.items():
        bits = prbs.prbs7(PLAN.bits, seed)
        sent[dq] = bits
        shown = bits.copy()
        if flip is not None and dq == "dq1":
            shown[flip] ^= 1
        wave[f"v({dq}_core)"] = nrz_wave(t, bits, lane.T0, UI, 0.48, 1.2)
        # Rise slicer: bits 0, 2, 4, ...; its des2 takes them alternately on clk300r rising (q0) and falling (q1).
        for group, first, edges in (("r", 0, rise_edges), ("f", 1, fall_edges)):
            mine = shown[first::2]
            q0, q1 = mine[0::2], mine[1::2]
            q0_edges, q1_edges = edges[0::2], edges[1::2]
            wave[f"v(q0_{dq}_{group})"] = nrz_wave(t, q0, q0_edges[0] + latency, 4 * UI, 0, 1.2)
            wave[f"v(q1_{dq}_{group})"] = nrz_wave(t, q1, q1_edges[0] + latency, 4 * UI, 0, 1.2)
    if swap_groups:
        for dq in lane.SEEDS:
            for q in ("q0", "q1"):
                wave[f"v({q}_{dq}_r)"], wave[f"v({q}_{dq}_f)"] = wave[f"v({q}_{dq}_f)"], wave[f"v({q}_{dq}_r)"]
    return wave, sent


def test_read_reassembly_clean(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    wave, sent = read_wave()
    found = lane.judge_read(wave, sent, PLAN)
    assert found["read_errors"] == 0
    assert found["read_bits"] >= 2 * prbs.PERIOD
    assert found["read_eye_height_mv"] == pytest.approx(720, rel=0.01)
    assert found["read_eye_width_ui"] > 0.9
    assert found["read_dq0_strobe_offset_ps"] == pytest.approx(0, abs=2)   # the strobe is at the eye centre


def test_read_reassembly_counts_one_flipped_bit(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    wave, sent = read_wave(flip=101)
    assert lane.judge_read(wave, sent, PLAN)["read_errors"] == 1


def test_read_reassembly_swapped_slicer_groups_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    wave, sent = read_wave(swap_groups=True)
    assert lane.judge_read(wave, sent, PLAN)["read_errors"] > 10


def test_compare_finds_the_lag_and_counts():
    launched = prbs.prbs7(192, 0x7F)
    got = launched[30:180].copy()
    assert lane.compare(launched, got, PLAN).lag == 30
    got[5] ^= 1
    found = lane.compare(launched, got, PLAN)
    assert (found.lag, found.errors, found.bits) == (30, 1, 150)


def test_compare_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        lane.compare(prbs.prbs7(192), np.array([0, 1, 2] * 60), PLAN)
    with pytest.raises(measure.MeasureError):
        lane.compare(prbs.prbs7(192), np.array([], dtype=int), PLAN)


def test_nrz_corners_and_codes():
    times, levels = lane.nrz([0, 1, 1, 0], 1e-9, 1e-9, 1.2, edge=100e-12)
    assert times == pytest.approx([0, 1.95e-9, 2.05e-9, 3.95e-9, 4.05e-9], abs=1e-15)
    assert levels == [0, 0, 1.2, 1.2, 0]
    assert lane.bits_of(6, 4) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        lane.bits_of(16, 4)


def test_write_energy_counts_each_supply_once_with_its_sign(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    t = grid()
    wave = {"time": t}
    # DQ slices: 10 mA from VDDQ and 2 mA from VDD and 6 mA from the far termination; strobe slice: 8 mA in all.
    for dq in lane.SEEDS:
        wave[f"i(vdd_{dq})"] = np.full_like(t, -2e-3)
        wave[f"i(vddq_{dq})"] = np.full_like(t, -10e-3)
        wave[f"i(vtt_{dq})"] = np.full_like(t, -6e-3)
    wave["i(vdd_dqs)"] = np.full_like(t, -4e-3)
    wave["i(vddq_dqs)"] = np.full_like(t, -4e-3)
    wave["i(vtt_dqs_t)"] = np.zeros_like(t)
    wave["i(vtt_dqs_c)"] = np.zeros_like(t)
    found = lane.write_energy(wave, PLAN)
    # 18 mA at 1.2 V for one UI per bit: 18e-3 * 1.2 * UI; the strobe slice 8 mA * 1.2 V * UI / 8.
    assert found["write_energy_dq_pj_per_bit"] == pytest.approx(18e-3 * 1.2 * UI * 1e12, rel=1e-6, abs=0)
    assert found["write_energy_strobe_share_pj_per_bit"] == pytest.approx(8e-3 * 1.2 * UI / 8 * 1e12, rel=1e-6, abs=0)
    wave["i(vtt_dq0)"] = -wave["i(vtt_dq0)"]     # a termination current with the wrong sign is refused
    with pytest.raises(measure.MeasureError):
        lane.write_energy(wave, PLAN)


def test_strobe_offset_sign_and_size():
    t = grid()
    centre = lane.T0 + 2.5 * UI
    for shift in (+40e-12, -65e-12):
        # A strobe whose edges (both) lie `shift` after each eye centre.
        strobe = nrz_wave(t, np.arange(PLAN.bits) % 2, centre + shift - 0.0 * UI, UI, 0, 1.2, edge=40e-12)
        found = lane.strobe_offset(t, strobe, 0.6, centre, lane.T0 + 10 * UI)
        assert found == pytest.approx(shift, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        lane.strobe_offset(t, np.zeros_like(t), 0.6, centre, lane.T0)

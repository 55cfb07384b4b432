# How the blocks, the model, the logic and the lane connect

This page fixes the joints between the parts of ospod, so that each part can be built and tested on
its own. Units are SI everywhere in the code (s, V, A, ohm); figures printed for sign-off carry their
unit in the name (`_ps`, `_mv`, `_ohm`).

## Ports that change in this issue (the blocks page and the README's block table follow)

| block | ports | change |
|---|---|---|
| dqs_rx | DQS_T DQS_C IBIAS EN GATE DQSR DQSU VDD VSS | EN (high = receiver on, the tail current) opens the receiver for a read; off, DQSR and DQSU hold low. GATE (static CMOS, from the logic's retimer) is the timed strobe gate: a latch of it, open only while the strobe is low, gates DQSR, so DQSR starts only at a strobe rise and ends only at a fall (a GATE change while the strobe is high takes effect at its fall; on an undriven strobe the latch holds until the strobe is driven low). DQSU is the receiver's output before the gate, for one kit flip-flop's D (the gate-training sampler) |
| clkdiv2 | CK CKB RN Q QB VDD VSS | RN added (active low, static CMOS): low holds Q low and QB high at either static level of CK, through reset devices in series with CK or CKB (only the latch that is opaque is forced); after RN rises the first CK rising edge gives Q's first rise. Write-side instances tie it high; the read dividers' RN is the logic's div_rn (the lane's read deck ties it high with a kit sg13g2_tiehi) |
| dqs_dly | IN DLY0 .. DLY5 OUT OUTB IBIAS VDD VSS | six code bits (64 codes, three binary and three thermometer-coded); the width n is read from the `.subckt` line (`ospod.char.code_width`), never assumed |
| zq_replica | ZQ PUCAL0..3 PDCAL0..3 PHASE CLK CMP VDD VDDQ VSS | new: PHASE 0 = pull-down against the bench 240 ohm on ZQ, 1 = pull-up against the replica pull-down (two pull-down replicas, design note "zq: the pull-up can't be matched against the pull-down on the ZQ pin") |
| pod_predrv | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3, the 70 leg gates, VDD VDDQ VSS | VDDQ added: the 35 pull-up gate drivers sit on VDDQ (split supplies) |
| vref_dac | CODE0..5 EN VREF VDDQ VSS | EN added (idle): high = the ladder's foot to VSS on; low opens the ladder (no current; VREF rises to VDDQ). From ospod_byte's `vref_en` |
| zq_replica | ZQ PUCAL0..3 PDCAL0..3 PHASE EN CLK CMP VDD VDDQ VSS | EN added: high = calibrating (ospod_zq_cal's busy flag, ospod_byte's `zq_en`); low holds the ZQ branch's main FET off, so that the pin's 240 ohm draws no current outside a calibration |
| ospod_byte | ... `idle_req` in, `vref_en`, `zq_en`, `dbi_nib[3:0]` out | the idle request pin (clk75 domain, registered), the two enables above, and the DBI_n lane's nibble (a ninth ser4 and driver, like a DQ's; 1111 unless a write inverts a beat) |
| zq_replica | ZQ ZM PUCAL0..3 PDCAL0..3 PHASE SWAP EN CLK CMP VDD VDDQ VSS | ZQ is now the ZQ pin's core side (the pin's pad_esd is outside the block, in front of it); ZM (node M, the pull-up replica's pad side) is brought out for the replica's bench and left open in the byte; EN gates every leg gate of both branches and the ladder's foot switch; SWAP added: 1 = the comparator's inputs exchanged and its output taken from the other latch side, so CMP keeps its sense while the comparator's own offset enters with the opposite sign (the chopped search); from ospod_byte's `zq_swap`. ZM (node M) is for the replica's own bench and open in the byte; ZQ is the pad's core side |
| ospod_byte | ... `zq_swap` out; `pu_en`, `pd_en`, `dqs_drive`, `pdcal`, `pucal` as before, with new timing | zq_swap to zq_replica SWAP (ospod_zq_cal's swap). The read termination (LEGS.ODT on `pu_en`) is on only while the strobe gate (`dqs_en`) is open; a write's enables and `dqs_drive` run to two word clocks after it ends; otherwise every leg is off. `pdcal` and `pucal` are registers that change only in a cycle with every enable off, and every enable is off in the cycle after (docs/registers.md) |
| ospod_byte | ... `rx_dbi[3:0]` in | the DBI_n pin's des2 bits, in a DQ's layout (rise Q0, rise Q1 on `rck_r`; fall Q0, fall Q1 on `rck_f`): a ninth receive slice, a copy of a DQ slice on the same strobe and dividers; the read FIFO's ninth lane, read DBI (CTRL.RD_DBI). The SDC constrains them as `rx_bits` |
| dqs_rx | DQS_T DQS_C IBIAS EN GATE DQSR DQSU VDD VSS | EN is now the receiver's bias enable (ospod_byte's `dqs_en`: on from a word clock before a read to after its gate closes, off in idle); GATE is the timed strobe gate (ospod_gate's `dqs_gate`, retimed on gate_ph's quarter phase of 600 MHz); DQSR = the receiver's output AND a latch of GATE transparent only while that output is low (the gate opens or closes only while the strobe is low: no runt pulse); DQSU is the output before the gate, for the gate-training sampler |
| clkdiv2 | CK CKB RN Q QB VDD VSS | RN (active low) added: held in reset Q is low; the read dividers' RN is ospod_byte's `div_rn` (after release, with the strobe low at the gate's opening, the fall divider (CK = DQSD) rises at the first DQSD rising edge and the rise divider (CK = DQSDB) at the first falling edge); the write side's dividers tie RN high |
| ospod_byte | ... `rd_req`, `dqs_gate`, `gate_ph[2:0]`, `div_rn` out, `gsamp` in | rd_req (clk75): the byte's reads, a burst of as many words as it is high; dqs_gate (clk300) and gate_ph (clk75): the strobe gate and its fine phase, to the analog retimer (kit flip-flops sg13g2_dfrbpq_1 on ck0/90/180/270 of the two 600 MHz cycles of a clk300 cycle and a kit multiplexer: dqs_rx GATE); div_rn (clk300): the read dividers' reset; gsamp: a kit flip-flop clocked by GATE's rising edge with D = DQSU (asynchronous: two-flop synchroniser inside). The read termination and dqs_rx EN follow `dqs_en`, now on from a clock before rd_req to the gate's close (rtl/ospod_gate.sv) |
| ospod_byte | ... `wl_ph[1:0]`, `wl_dly[DLY_BITS-1:0]` out; `tx_nib`, `dbi_nib`, `dqs_nib`, `dqs_drive` with new timing | write leveling (design note "Write leveling: the write strobe placed against the DRAM's clock"): wl_ph selects which of CK0 / CK90 / CK180 / CK270 clocks the write ser4s (the strobe's a quarter later), wl_dly the code of the write delay lines (dqs_dly, two instances: the DQ clock and the strobe's) on the selected clock; both static, changed with no write burst and no write strobe on the bus. tx_nib and dbi_nib come from ospod_tx_slip's registers, one clk300 period later than before, slipped by the WL setting's whole UIs; dqs_nib is 4'b0101, or 4'b1010 with an odd slip; dqs_drive is also on while write leveling runs |

The phase detector of the delay-line calibration (logic, ospod_byte's input `pd[3:0]`): four kit
flip-flops (sg13g2_dfrbpq_1) take the delay line's OUT (DQSD) on the rising edges of the 600 MHz quarter
phases, bit k on ck(k x 90): pd[0] on ck0, pd[1] on ck90, pd[2] on ck180, pd[3] on ck270, each with its own
two-flop synchroniser on clk75 inside ospod_byte. The four flip-flops and their clocks are in the
transistor bench benches/dlycal_pd.sp (`make dlycal`, ospod.char.dlycal: H on transistors against the model,
not a sign-off bench); the lane's read deck holds their D pins as load (clocks held); the logic bench answers
`pd` from the model (below). Four phases, not two:
with ck0 and ck90 alone the quarter-period distance is free of the strobe's duty error only at some
phases (design note "Training: half a UI in delay codes from the quarter clock phases").

The ZQ comparator's sense, for both phases and both SWAP states: **CMP = 1 means the replica under
calibration is above its target resistance, so its code must go up** (more calibration FETs on). In
numbers, with the comparator's threshold in each SWAP state, `cmp_offset_v` (SWAP = 0) and
`cmp_offset_swap_v` (SWAP = 1): in PHASE 0 CMP = 1 when V(ZQ node) - VDDQ/2 > threshold; in PHASE 1 (its
inputs swapped inside the block) CMP = 1 when VDDQ/2 - V(middle node) > threshold. Each threshold is the
reference's built-in offset (VL, VH about VDDQ/2: the same in both SWAP states) plus the comparator's own
offset, which SWAP reverses: the mean of the two is the reference's part, half their difference the
comparator's own. CMP is valid after the CLK rising edge that the logic gives it (a StrongARM decision), and
the logic waits for the replica node to settle after each code change (and each SWAP change) before it clocks
the comparator. ospod_zq_cal searches each side once in each SWAP state and takes the code between
(ospod_zq_cal's header; design note "zq: the chopped search").

## Characterisation (ospod/char/)

`ospod.char.run_deck(folder, name, body, cells)` runs one deck under the corner's header and netlist
(sign-off's own under signoff). Each block module returns a dict of plain numbers:

| module | function | returns |
|---|---|---|
| ospod.char.legs | `measure(folder)` | `{"vq_frac": [0.2, 0.5, 0.8], "pd_ohm": [[16] x 3], "pu_ohm": [[16] x 3]}`: one leg's resistance at VDQ = frac x VDDQ for codes 0..15 (leg 6 of each side of the leg array pod_legs, the rest of the array off; under sign-off its extraction) |
| ospod.char.zq | `measure(folder)` | `{"rzq_ohm": float, "pd_ohm": [16], "pu_ohm": [16], "cmp_offset_v": float, "cmp_offset_swap_v": float, "cmp_sigma_v": float, "settle_s": float, ...}`: zq_replica behind the ZQ pin's pad_esd and the board's 240 ohm, at its balance point: the legs' tables (DC), each SWAP state's threshold by a binary search of tries as the logic makes them (settled, one CLK edge), the comparator's sigma from a 16-comparator mismatch deck of zq_cmp, the settling from EN's rise and the largest code steps; also the codes of the chopped search on these (pdcal, pucal) and each order's (swap_codes) for the record |
| ospod.char.rx | `vref(folder)` | `{"v": [64]}`: VREF at each code |
| ospod.char.rx | `slicer_offset(folder, seeds)` | `{"offsets_v": [...], "mean_v": float, "sigma_v": float}`: untrimmed, sign-off's own deck of the row slicer_offset (benches/slicer_offset.sp) once a seed under sign-off's header of that mismatch sample (`ospod.char.sample_header`); the corner bench gives seeds 1..16, sign-off's 16 samples |
| ospod.char.dly | `measure(folder)` | `{"codes": n, "rise_s": [n], "fall_s": [n]}`: dqs_dly alone, IN 50 % to OUT 50 %, both edges |
| ospod.char.pulse | `read(folder, codes)`, `write(folder, codes)` | each path's two step responses (a 0-to-1 edge after zeros, a 1-to-0 edge after ones), its DC zero and one levels, and (read) the strobe path's insertion delay (see below and ospod.model) |

## The model (ospod/model.py)

`ospod.corner.build(folder, log)` runs the characterisation above at the corner in force, builds the
`ospod.model.Model` and runs the logic on it (returning the model, the logic's result and the wall seconds);
`Model.save(path)` / `Model.load(path)` write and read the model as JSON (`model.json`):

```
{"generator": ..., "corner": "tt", "vdd": 1.2, "vddq": 1.2, "temp": 27, "ui_s": 8.3333e-10,
 "legs": {...ospod.char.legs.measure...}, "zq": {...ospod.char.zq.measure...},
 "vref": {"v": [...]}, "slicer": {...}, "dly": {...},
 "read": {...step responses at the slicer input, DC levels, strobe insertion...}, "write": {...}}
```

`corner` (a name) and `temp` (degC) are required: a model without them is refused (the logic's periodic ZQ
drift starts from `temp`, and a model of a corner of the limits file must give that corner's temperature).
`write` is required too; a read-only model (the sign-off benches `model` and `lane`, whose rows rest on the read
path) has `"write": null` and a `"write_omitted"` reason beside it, and refuses any use of the write path
(`make model-cases` writes the whole model for the logic bench). The `read` and `write` sections:

| key | unit | meaning |
|---|---|---|
| `t0_s`, `dt_s` | s | the responses' grid, t = t0_s + k dt_s after the edge's launch (read: the DRAM source's 50 % point; write: DQ0's rising crossing of VDD/2 at ser4's Q, for both edges) |
| `rise_v` | V | s_r(t) = v(t) - v0 after a 0-to-1 edge, every bit before it a zero (0 before the grid) |
| `fall_v` | V | s_f(t) = v1 - v(t) after a 1-to-0 edge, every bit before it a one (the same grid and length) |
| `v0_v`, `v1_v` | V | the DC zero and one levels: the node at its bench's operating point with every bit a zero, a one |
| `tail_tau_s` | s | the slow tail's time constant: beyond the grid both responses go on from their mean at its end to v1 - v0 as an exponential of it (0: no tail, the mean ends within 1 mV of v1 - v0) |
| `pdcal`, `pucal`, `legs` | - | the driver's codes (0..15) and legs (read: the ODT pull-up legs; write: the legs a side) the steps were measured at, from the lane codes ospod.char.pulse ran (required): Model.at_codes scales the swing from them |
| `strobe_rise_s`, `strobe_fall_s` | s | read only: the slicer clocks' VDD/2 crossings after a rising and a falling DQS_T at the DRAM, delay code 0 |
| `tail_rise_v`, `tail_fall_v`, `rise_fall_difference_v`, `kickback_pp_v`, `window_ui`, `fall_skew_s`, `node`, `reference` | | for the record, not read: the slow tail left to the DC swing at the grid's end, the largest difference of the two responses, the part of the slicers' kickback that follows the level (taken off by the read bench), the window, the write edges' skew at ser4 |

A stream is the sum of its edges in the node's state x (0 at v0, 1 at v1): x(t) = sum_n (r_n rise(t - n UI) - f_n
fall(t - n UI)), r_n = 1 for a 1 after a 0 and f_n = 1 for a 0 after a 1, and v = v0 + (v1 - v0) G^-1(x) through
the node's level map G(y) = y + c y (1 - y) (c fitted by the model from the two responses); the model's rise and
fall are the two responses' states for 3 UI after the edge and their mean from then on (ospod/model.py's
docstring, "The waveform from two step responses").

The logic bench closes its loops through these methods, and nothing else of the model:

- `Model.zq_cmp(phase, pdcal, pucal, swap) -> int`: the comparator's answer (sense as above), from the
  replica RON at 0.5 VDDQ and the threshold of the SWAP state (`swap` has no default).
  `Model.zq_search()` is the logic's chopped search on it.
- `Model.at_codes(pdcal, pucal, write_legs, odt_legs, legs=None) -> Model`: the model with its read and write
  step responses at the driver's codes and legs in force: the read's swing scaled by the divider of the DRAM's
  40 ohm drive against the ODT's pull-up legs at PUCAL, the write's by the driver's pull-down legs at PDCAL
  against the DRAM's 60 ohm termination, each leg's RON from the leg tables (of `legs`, a model whose tables are
  in force, default this one), against the codes and legs the steps were measured at (the read and write
  sections' `pdcal`, `pucal`, `legs`, required): both responses and the swing scaled by k about the one level
  (v0' = v1 - k (v1 - v0)), the level map and the tail kept, so every stream's waveform is v1 - k (v1 - v); the
  equations are in ospod/model.py's docstring. The bench takes the slicers' decisions and the write receiver's
  on the model at the codes on the ports.
- `Model.write_bits(bits) -> array of 0/1`: what the DRAM's write receiver decides for a periodic stream, each
  bit at the write eye's widest instant against VrefDQ = 0.7 VDDQ.
- `Model.slicer_bits(bits, vref_code, dly_code) -> array of 0/1`: what the two slicers of one DQ decide
  for the bit stream `bits` (bit n launched by the DRAM at n UI, the strobe edge-aligned with it),
  sampled on the model's read waveform at the delayed strobe (insertion + dly(code), rise edges for even
  bits, fall edges for odd) against vref(code) plus the slicers' mean offset (counted there once; the budget
  takes the offset's 3 sigma about that threshold). Element n is the decision made at
  the strobe edge launched with bit n, which (the strobe path spans a few UI) holds a later bit, as the
  hardware does; the logic's alignment finds which.
- `Model.dlycal_bits(dly_code, phase_s) -> (pd0, pd90, pd180, pd270)`: the phase detector's bits at a delay
  code while the DRAM's strobe toggles at 600 MHz, phase_s (s) being the time from a rising edge of ck0 to
  the DRAM's launch of a rising strobe edge: OUT rises at phase_s + the even slicer's instant and falls at
  phase_s + UI + the odd slicer's instant (`sample_times`), and bit k is OUT at k x T/4 (T = 2 UI).
  `ospod.model.DLYCAL_PHASE_S` (0 s) is the phase the corner bench assumes: the lane's read deck has no ck0
  tied to the DRAM's strobe (a stated assumption; over 16 phases the calibration's H2 / 2 moves by at most
  a code in the corner models, see the design note named above).

The `read` and `write` parts of the JSON (step responses, their time grid, the DC levels, the strobe's
insertion on both edges, and the driver's codes and legs each was measured at) are in the table above and in
ospod/model.py's docstring. The committed corner cases are `make model-cases`'s (each file's generator line says
when and on which sources).

## The logic's runner (ospod/rtl.py)

`ospod.rtl.find_codes(model_json, folder) -> dict` runs ospod_byte on Icarus under cocotb with the
model in the loop, and returns `{"pdcal", "pucal", "vref", "dly", "zq_fail", "train_fail", ...}` as the
RTL found them, with `pd_ab` and `pu_ab` (each side's codes in SWAP order 0 and 1, register ZQ_CHOP) and
ZQ_STATUS's flags (`zq_pending`, `zq_long_ok`, `zq_short`, `zq_refused`, `zq_flat`, `zq_at_end`, `zq_apart`). The phase detector's bits come from `Model.dlycal_bits` at `phase_s` (an optional third
argument, default `ospod.model.DLYCAL_PHASE_S`). Fields of the delay-line calibration and the centring:
`h_codes` (H, half a UI in delay codes, H4 / 4 rounded to the nearest code, (H4 + 2) / 4 rounded down; 0 when the calibration failed), `h2_codes`
(H4 / 2 to the nearest code, (H4 + 1) / 2 rounded down), `h4` (H in quarter codes, round(4 S / n) over the n kept distances of sum S: what the
centring uses; read from inside ospod_train, no register holds it), `dlycal_done`, `dlycal_fail`, `pd_changes`, `centred_fail` (the trained delay is a whole failing
run's centre plus or minus H) and `centring` (a string: `"window"`, `"failing_region"`, `"clipped"`, or
`"none"` when training failed); `clipped_dly` is set only in the `"clipped"` case, and `dly_window` is the run
the centre was taken from (the failing run for `"failing_region"`). `python -m ospod.rtl bench` is the
self-checking logic bench (sign-off bench `logic`).

## The lane (ospod/lane.py)

`ospod.lane.Codes(pdcal, pucal, dly, vref, write_legs=6, odt_legs=4)` are the lane's static codes (the
trained ones have no default: they come from the logic);
`ospod.lane.run(folder, codes, plan) -> {figure: value}` runs write and read on transistors and
returns the lane figures. The read eye is measured at the slicer input against the trained Vref:
`v(dq_core) - v(vref)` at each sampling instant of the delayed strobe, each instant given the bit its
slicer decided (the rise slicer takes the even or the odd bits, as the received stream's alignment shows;
the fall slicer the others); its height is the inner eye over those instants, its width the span around
them over which every bit stays on its side of Vref.
The model's peak-distortion eye (`Model.pda_eye`) uses the same definition (both slicers' instants moved
by the whole number of UI that puts the rise slicer's instant in the bit it lies in), so the agreement rows
compare like with like.

## The corner benches (ospod/corner.py)

One script: `python -m ospod.corner model` characterises every block at the corner, builds the model,
runs the RTL on it and prints `model.*` (the codes found, the peak-distortion eye and its budget, the
margin estimate); `python -m ospod.corner lane` does the same and goes on to the transistor lane with
those codes, printing `lane.*` with `pda_height_error_pct` and `pda_width_error_pct` (|model - transistors| /
transistors, the agreement rows' figures) and beside them the signed `pda_height_signed_error_pct`,
`pda_width_signed_error_pct`, `pda_height_minus_lane_mv` and `pda_width_minus_lane_ui` (model - transistors:
positive where the peak-distortion eye lies above the transistor eye, a bound that does not hold). Each bench runs in
its own folder and simulates every deck it uses (benches share no results), so the two benches' model stages at a
corner are simulated twice.

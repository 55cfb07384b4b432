# How the blocks, the model, the logic and the lane connect

This page fixes the joints between the parts of ospod, so that each part can be built and tested on
its own. Units are SI everywhere in the code (s, V, A, ohm); figures printed for sign-off carry their
unit in the name (`_ps`, `_mv`, `_ohm`).

## Ports that change in this issue (the blocks page and the README's block table follow)

| block | ports | change |
|---|---|---|
| dqs_rx | DQS_T DQS_C IBIAS EN DQSR VDD VSS | EN (high = receiver on) is the strobe gate the logic opens for a read; off, DQSR holds low |
| dqs_dly | IN DLY0 .. DLY5 OUT OUTB IBIAS VDD VSS | six code bits (64 codes, three binary and three thermometer-coded); the width n is read from the `.subckt` line (`ospod.char.code_width`), never assumed |
| zq_replica | ZQ PUCAL0..3 PDCAL0..3 PHASE CLK CMP VDD VDDQ VSS | new: PHASE 0 = pull-down against the bench 240 ohm on ZQ, 1 = pull-up against the replica pull-down (two pull-down replicas, design note "zq: the pull-up can't be matched against the pull-down on the ZQ pin") |
| pod_predrv | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3, the 70 leg gates, VDD VDDQ VSS | VDDQ added: the 35 pull-up gate drivers sit on VDDQ (split supplies) |
| vref_dac | CODE0..5 EN VREF VDDQ VSS | EN added (idle): high = the ladder's foot to VSS on; low opens the ladder (no current; VREF rises to VDDQ). From ospod_byte's `vref_en` |
| zq_replica | ZQ PUCAL0..3 PDCAL0..3 PHASE EN CLK CMP VDD VDDQ VSS | EN added: high = calibrating (ospod_zq_cal's busy flag, ospod_byte's `zq_en`); low holds the ZQ branch's main FET off, so that the pin's 240 ohm draws no current outside a calibration |
| ospod_byte | ... `idle_req` in, `vref_en`, `zq_en`, `dbi_nib[3:0]` out | the idle request pin (clk75 domain, registered), the two enables above, and the DBI_n lane's nibble (a ninth ser4 and driver, like a DQ's; 1111 unless a write inverts a beat) |

The phase detector of the delay-line calibration (logic, ospod_byte's input `pd[3:0]`): four kit
flip-flops (sg13g2_dfrbpq_1) take the delay line's OUT (DQSD) on the rising edges of the 600 MHz quarter
phases, bit k on ck(k x 90): pd[0] on ck0, pd[1] on ck90, pd[2] on ck180, pd[3] on ck270, each with its own
two-flop synchroniser on clk75 inside ospod_byte. The four flip-flops and their clocks are in the
transistor bench benches/dlycal_pd.sp (`make dlycal`, ospod.char.dlycal: H on transistors against the model,
not a sign-off bench); the lane's read deck holds their D pins as load (clocks held); the logic bench answers
`pd` from the model (below). Four phases, not two:
with ck0 and ck90 alone the quarter-period distance is free of the strobe's duty error only at some
phases (design note "Training: half a UI in delay codes from the quarter clock phases").

The ZQ comparator's sense, for both phases: **CMP = 1 means the replica under calibration is above its
target resistance, so its code must go up** (more calibration FETs on). In numbers, with the
comparator's input offset `cmp_offset_v`: in PHASE 0 CMP = 1 when V(ZQ node) - VDDQ/2 > offset; in PHASE 1
(its inputs swapped inside the block) CMP = 1 when VDDQ/2 - V(middle node) > offset. CMP is valid after the CLK
rising edge that the logic gives it (a StrongARM decision), and the logic waits for the replica node to
settle after each code change before it clocks the comparator.

## Characterisation (ospod/char/)

`ospod.char.run_deck(folder, name, body, cells)` runs one deck under the corner's header and netlist
(sign-off's own under signoff). Each block module returns a dict of plain numbers:

| module | function | returns |
|---|---|---|
| ospod.char.legs | `measure(folder)` | `{"vq_frac": [0.2, 0.5, 0.8], "pd_ohm": [[16] x 3], "pu_ohm": [[16] x 3]}`: one leg's resistance at VDQ = frac x VDDQ for codes 0..15 (leg 6 of each side of the leg array pod_legs, the rest of the array off; under sign-off its extraction) |
| ospod.char.legs | `zq(folder)` | `{"rzq_ohm": 240.0, "pd_ohm": [16], "pu_ohm": [16], "cmp_offset_v": float, "settle_s": float}`: the replica in zq_replica, at its balance point |
| ospod.char.rx | `vref(folder)` | `{"v": [64]}`: VREF at each code |
| ospod.char.rx | `slicer_offset(folder, seeds)` | `{"offsets_v": [...], "mean_v": float, "sigma_v": float}`: untrimmed, a short fixed-seed mismatch run |
| ospod.char.dly | `measure(folder)` | `{"codes": n, "rise_s": [n], "fall_s": [n]}`: dqs_dly alone, IN 50 % to OUT 50 %, both edges |
| ospod.char.pulse | `read(folder, codes)`, `write(folder, codes)` | single-bit pulse responses and the strobe path's insertion delay (see ospod.model) |

## The model (ospod/model.py)

`ospod.model.build(folder)` runs the characterisation above at the corner in force and returns a
`Model`; `Model.save(path)` / `Model.load(path)` write and read it as JSON (`model.json`):

```
{"generator": ..., "corner": "tt", "vdd": 1.2, "vddq": 1.2, "temp": 27, "ui_s": 8.3333e-10,
 "legs": {...ospod.char.legs.measure...}, "zq": {...ospod.char.legs.zq...},
 "vref": {"v": [...]}, "slicer": {...}, "dly": {...},
 "read": {...pulse response at the slicer input, strobe insertion...}, "write": {...}}
```

The logic bench closes its loops through three methods, and nothing else of the model:

- `Model.zq_cmp(phase, pdcal, pucal) -> int`: the comparator's answer (sense as above), from the
  replica RON at 0.5 VDDQ and the comparator offset.
- `Model.slicer_bits(bits, vref_code, dly_code) -> array of 0/1`: what the two slicers of one DQ decide
  for the bit stream `bits` (bit n launched by the DRAM at n UI, the strobe edge-aligned with it),
  sampled on the model's read waveform at the delayed strobe (insertion + dly(code), rise edges for even
  bits, fall edges for odd) against vref(code) plus the slicer offset. Element n is the decision made at
  the strobe edge launched with bit n, which (the strobe path spans a few UI) holds a later bit, as the
  hardware does; the logic's alignment finds which.
- `Model.dlycal_bits(dly_code, phase_s) -> (pd0, pd90, pd180, pd270)`: the phase detector's bits at a delay
  code while the DRAM's strobe toggles at 600 MHz, phase_s (s) being the time from a rising edge of ck0 to
  the DRAM's launch of a rising strobe edge: OUT rises at phase_s + the even slicer's instant and falls at
  phase_s + UI + the odd slicer's instant (`sample_times`), and bit k is OUT at k x T/4 (T = 2 UI).
  `ospod.model.DLYCAL_PHASE_S` (0 s) is the phase the corner bench assumes: the lane's read deck has no ck0
  tied to the DRAM's strobe (a stated assumption; over 16 phases the calibration's H2 / 2 moves by at most
  a code in the corner models, see the design note named above).

The `read` and `write` parts of the JSON (pulse responses, their time grids, the zero and one levels, the
strobe's insertion on both edges) are described in ospod/model.py's docstring.

## The logic's runner (ospod/rtl.py)

`ospod.rtl.find_codes(model_json, folder) -> dict` runs ospod_byte on Icarus under cocotb with the
model in the loop, and returns `{"pdcal", "pucal", "vref", "dly", "zq_fail", "train_fail", ...}` as the
RTL found them. The phase detector's bits come from `Model.dlycal_bits` at `phase_s` (an optional third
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
those codes, printing `lane.*` with `pda_height_error_pct` and `pda_width_error_pct`. Benches share no
results and nothing is cached.

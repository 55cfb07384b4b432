# ospod

ospod is the data-byte slice of a DDR4-style DRAM interface for an SoC on IHP SG13G2: eight DQ pins and a
differential strobe at 1.2 Gb/s per pin in pseudo-open-drain (POD) signalling, VDD = VDDQ = 1.2 V +/-5 %,
0 to 95 degC, with an idle state that keeps every trained code. Its circuits are hand-written SPICE on the
kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors; its logic is SystemVerilog for
sg13g2_stdcell; its model and scripts are Python with numpy and scipy. The point is energy per bit, counted
with the DC current that the far-end POD termination burns on every zero. ngspice carries the strobe and two
DQ bits as transistors through pads, channel and the DRAM bench model; the logic and the model carry eight.

**State:** the whole specification is built. The lane trains itself and carries PRBS7 error-free at every
corner on the codes that the logic found on the model, on a continuous stream; on BL8 read bursts with the strobe
gate from the retimer (`make lane-gate`, by hand on the schematics) the gate opens in every preamble but a burst's
first two or three bits are lost, because the strobe's insertion (about 2.5 ns) has no matching delay on the data:
the read path's largest open design failure (pending, read-burst-bits); on the write side the nibbles cross from clk300 into the levelled serialisers' clock CKD through a write FIFO (ospod_tx_fifo, a latency fixed at its start whatever CKD's phase; design note "Write path: the nibbles cross from clk300 into the levelled serialiser clock with no scheme", section "Repaired"). Six blocks are drawn, each signed off alone by its own
configuration, and every bench of the specification that holds one simulates its extraction: the leg array
(`signoff/pod_legs.toml`, repaired for its contacts' current, double guard rings and dummy resistors), the ZQ replica
(`signoff/zq_replica.toml`, double guard rings round its legs as the array's), the pad with its ESD and the receivers' secondary protection (`signoff/pad_esd.toml`,
the project's own extraction of the kit's ESD devices), the read slicer (`signoff/slicer.toml`), the pre-driver
(`signoff/pod_predrv.toml`, its bench holding the drawn pad) and the strobe delay line (`signoff/dqs_dly.toml`); dqs_rx, vref_dac, ser4, clkdiv2 and
des2 are still schematics with estimated wire loads. The ZQ loop calibrates the drawn legs from the drawn replica
with a chopped search that cancels the comparator's own offset, and draws 4 to 9 nA outside a calibration; idle
keeps every trained code, and its exit is back to error-free data in 18 word clocks (limit 32); a periodic short
ZQ calibration tracks drift, applied between bursts; the logic goes through the kit's stock OpenROAD flow, routed
with no violation, setup and hold met; the datasheet is generated from sign-off's own output (`docs/datasheet.md`).
**Run CI 239816f** (a clean clone, eight cores; section Results): SIGNOFF PASS on every configuration (ospod,
pod_legs, zq_replica, pad_esd, slicer, pod_predrv and dqs_dly) in **32.8 minutes** and 245 CPU-minutes, within CI's
aim of 45 on eight cores; held to two cores, run CI T2 98dd9ec (the same decks): SIGNOFF PASS on every
configuration in **115.5 minutes** and 227 CPU-minutes, **over the aim of 110** (pending, ci-budget); run CI T2
239816f (not finished when this session's time ran out: at 119 minutes (07:00 UTC) 1020 tests had passed and the six drawn blocks' configurations had ended SIGNOFF PASS, and ospod's sign-off was in its logic bench at fast (tt and slow passed, their check text run CI 239816f's but four 0.1 ps strobe offsets at tt), with its faults still to run: over the aim of 110 and, on this session's speed, over the 120 at which CI stops). The logic bench now gives each case its own seeds for tb_byte's
draws: a case's checks had hung on the cases run before it, and so on the cores (design note "Logic bench: a case's
draws depended on the cases before it"). Beyond the specification: write data-bus inversion (its write energy on random data estimated from
the lane's energy a UI), read data-bus inversion, a half-speed mode (600 Mb/s, retrained, error-free on the
transistor lane at tt, slow and fast; the logic bench at half rate), the read FIFO from the strobe's domain into
the logic's clock, the idle exit's margin with the first burst's start counted, write leveling and, after it, write
training (the whole clocks of the fly-by skew, from a burst written and read back), and the strobe gate found by
training against the DRAM's preamble, with the read dividers reset between reads and a receiver gate that opens
and closes only while the strobe is low; the gate's retimer and sampler of kit cells simulated on transistors at
every corner, and the logic bench playing their measured latency (4.4 to 4.8 ns more than its earlier model) with
the logic's windows reworked for it, and the lane's read deck in a burst variant holding them (`make lane-gate`). Everything open
is listed below and in `signoff/pending`.

## Block diagram

```
 write  16-bit words (75 MHz) -> [ospod_tx_gearbox] -> nibbles (300 MHz) -> [ospod_tx_slip]
        -> [ospod_tx_fifo: clk300 into CKD, a latency fixed at its start] -> [kit flip-flops on CKD]
        -> [ser4: 4:2 on CKD 300 MHz (clkdiv2), 2:1 on CK 600 MHz] -> [pod_driver: pod_predrv + pod_legs
        (7 pod_leg_pu + 7 pod_leg_pd, drawn), 6 legs = 40 ohm] -> [pad_esd] -> channel (40 ohm, 3 dB at 600 MHz)
        -> DRAM end (60 ohm to VDDQ, 1.4 pF; write receiver on DQS)
 DQS    1010 (kit tie cells) -> [ser4 on CK90/CK270 (own clkdiv2)] -> Q/QB -> [pod_driver] x2 -> DQS_T/DQS_C
 read   DRAM (40 ohm, edge-aligned DQS) -> channel -> [pad_esd] -> pull-up legs as 60 ohm ODT (4 legs)
        -> [slicer x2: rise / fall of the delayed strobe, against vref_dac] -> [des2 x2] -> 4 x 300 Mb/s
        on the read dividers' clocks -> [ospod_rx_fifo: into clk300 at a fixed latency from the gate]
        -> [ospod_rx_gearbox: alignment found by training] -> 16-bit words (75 MHz)
 strobe DQS_T/DQS_C -> [dqs_rx, EN on, GATE latched] -> [dqs_dly, 6-bit code] -> OUT / OUTB -> slicer clocks,
        [clkdiv2, RN = div_rn] x2 -> des2 clocks
 ZQ     [zq_replica: replica pull-down and pull-up legs, rppd reference, StrongARM comparator, SWAP] + bench
        240 ohm on ZQ -> [ospod_zq_cal: chopped search] -> PDCAL / PUCAL (applied on a quiet bus)
 logic  [ospod_byte: ospod_ctrl (reset -> ZQ -> training -> framing -> mission), ospod_regs, ospod_train,
        ospod_prbs7 checkers, the gearboxes]
 bench  quadrature 600 MHz clocks (sines squared by kit inverters), two 50 uA bias currents, the DRAM end
        and channel models, the bench 240 ohm (not IP)
```

## How the lane trains itself (one script, `ospod/corner.py`)

1. **Blocks at the corner** (`ospod/char/`, each a short transistor bench through sign-off's own header
   and netlist): one leg's RON against code at 0.2, 0.5 and 0.8 VDDQ, both sides (leg 6 of the leg array:
   under sign-off its extraction, strap and wiring included); the ZQ replica (under sign-off its extraction) and
   its comparator's thresholds in both input orders, with the comparator's offset sigma from a 16-comparator
   mismatch deck; the Vref DAC's 64 levels; the strobe delay line's 64 codes, both edges; the untrimmed
   slicer offset from sign-off's own 16 mismatch samples of the row slicer_offset (its deck and seeds 1..16,
   run again: the figure sign-off judges); each path's rising and falling step responses from a pin at its DC
   level, with the DC zero and one levels (the read path's at the slicer input, with the strobe's insertion
   delay; the write path's at the DRAM pin, in `make model-cases` only: the sign-off benches build the read-only
   model, since no row rests on the write path's model) and the driver's codes and legs they were measured at.
2. **The model** (`ospod/model.py`): those figures as a JSON file; the ZQ comparator's answer in both SWAP
   states and the slicers' and the write receiver's decisions for the logic, on a waveform summed from the
   stream's edges in the node's state and seen through the node's level map (each edge its own response for
   3 UI, the two's mean after, the channel's slow tail carried on to the DC levels), its swing scaled about the
   one level by the DC divider of the driver's codes in force (`Model.at_codes`); the peak-distortion
   eye, its budget (the untrimmed slicer offset's 3 sigma about the slicers' threshold, which holds its mean,
   a Vref step, a delay step, 30 ps pk-pk jitter) and a dual-Dirac bathtub.
3. **The logic on the model** (`ospod/rtl.py`): `ospod_byte` on Icarus under cocotb, the comparator,
   slicers and phase detector answered by the model, from reset through ZQ (four tries a side in each of two
   comparator input orders, the code between; pull-down
   then pull-up), read training and framing. Training first measures half a UI in delay codes against the
   600 MHz quarter phases (four kit flip-flops sample the delayed strobe on ck0, ck90, ck180, ck270), then
   sweeps delay, Vref and delay again: the centre of a passing window inside the range, or else a whole
   failing region's centre plus or minus half a UI (the range exceeds a UI, so one of the two is always
   there).
4. **The transistor lane** (`ospod/lane.py`) on the codes the logic found: write and read, PRBS7, two DQ
   and the strobe through pads and channel; the read eye at the slicers' instants against the trained Vref;
   the model's eye on the same definition gives the agreement rows, and the signed errors beside them
   (`lane.pda_height_signed_error_pct`, `lane.pda_width_signed_error_pct`: positive where the model's eye lies
   above the transistor eye, a bound that does not hold).

Sign-off bench `model` runs steps 1-3 and prints `model.*`; bench `lane` runs 1-4 again (benches share no
results) and prints `lane.*`: it first measures the ZQ replica and runs the logic's ZQ calibration on it, starts
the write direction on those codes at once, and runs the read direction once the model stage's logic (which
must find the same ZQ codes) has trained Vref and delay. The joints are written down in `docs/interfaces.md`.

## Results

**Run CI 239816f** (2026-12-23 04:25 to 04:58 UTC, `.ci/run` on a clean clone with `../shared` beside it and an empty
HOME, this 8-core machine, nothing else running): 1020 tests passed; every configuration SIGNOFF PASS; every row's
figure at every corner the same as run CI 98dd9ec's but zq_replica's off current and mismatch at the fifth digit
(run CI T2 98dd9ec's to the digit); the logic bench's check text at every corner run CI 98dd9ec's line for line;
**32.8 minutes** and 245 CPU-minutes, peak 1.6 GB; the project's ngspice 163 CPU-minutes against 157 on the same
decks, the flow's route 1,349 CPU-s against 1,217 (the machine slower in this session). Held to two cores
(`taskset -c 0,1`, run CI T2 239816f, from 05:01 UTC, the other six cores idle): not finished when this session's time ran out: at 119 minutes (07:00 UTC) 1020 tests had passed and the six drawn blocks' configurations had ended SIGNOFF PASS, and ospod's sign-off was in its logic bench at fast (tt and slow passed, their check text run CI 239816f's but four 0.1 ps strobe offsets at tt), with its faults still to run: over the aim of 110 and, on this session's speed, over the 120 at which CI stops (pending, ci-budget). The commit gives each of the logic bench's cases its own seeds for tb_byte's draws (design note
"Logic bench: a case's draws depended on the cases before it"); no deck changed.

**Run CI 98dd9ec** (2026-12-22 23:07 to 23:39 UTC, `.ci/run` on a clean clone with `../shared` beside it and an empty
HOME, this 8-core machine, nothing else running): 1020 tests passed; every configuration SIGNOFF PASS; every row's
figure at every corner the same as run CI 66b85ce's but the flow's slacks (global routing holding back 80 % of
Metal2 and 60 % of Metal3: +0.110 ns setup at slow, +0.046 ns hold at fast, 21,152 cells) and zq_replica's off
current and mismatch at the fifth digit (sign-off's extraction numbered the replica's net pieces otherwise in this
run; run CI T2 98dd9ec's are run CI 66b85ce's to the digit); **32.1 minutes** and 238 CPU-minutes, peak 1.6 GB.
Held to two cores (`taskset -c 0,1`, run CI T2 98dd9ec, 23:41 to 01:37 UTC, the other six cores idle): SIGNOFF PASS
on every configuration, the same figures, 1020 tests, **115.5 minutes** and 227 CPU-minutes, peak 1.2 GB: **over
the aim of 110** and under CI's stop at 120 (pending, ci-budget). The project's ngspice runs took 148 CPU-minutes
(164 in run CI T2 66b85ce on the same decks: a lane bench's write deck 570-724 CPU-s against 639-793), the flow's
route 1,233 CPU-s (1,739), the rest of the run 79 CPU-minutes (87.5); ospod's spec stage 113 minutes of wall time,
the tests 64.8 minutes at nice 5 (design note "Lane: CPU time a corner ...", last section).

**Run CI 66b85ce** (2026-12-22 20:12 to 20:44 UTC, a clean clone, eight cores): 1020 tests passed; every
configuration SIGNOFF PASS; **31.3 minutes** and 232 CPU-minutes. Held to two cores (run CI T2 66b85ce, 18:04 to
20:11 UTC): SIGNOFF PASS on every configuration, **127.2 minutes** and 251.5 CPU-minutes, over the aim of 110 and
over CI's stop at 120.

**Run CI f5c8e2d** (2026-12-22 12:50 to 13:23 UTC, a clean clone, eight cores): 1014 tests passed; every
configuration SIGNOFF PASS; **32.6 minutes** and 233 CPU-minutes. Held to two cores (run CI T2 f5c8e2d, 13:25 to
15:25 UTC): SIGNOFF PASS on every configuration, **119.5 minutes** and 237 CPU-minutes.

**Run CI 45a2220** (2026-12-22 10:19 to 10:48 UTC, `.ci/run` on a clean clone with `../shared` beside it and an
empty HOME, this 8-core machine, nothing else running): 974 tests passed; `signoff run signoff/ospod.toml`: lock
passed, spec **30 of 30 items passed**, faults **3 of 3 passed**, **SIGNOFF PASS**; pod_legs, zq_replica, pad_esd,
slicer, pod_predrv and dqs_dly **SIGNOFF PASS**; the whole `.ci/run` took **28.9 minutes** and 205 CPU-minutes (user
and system time of .ci/run and all it started; peak 1.6 GB). Held to two cores (`taskset -c 0,1`, run CI T2 45a2220, 2026-12-22
08:27 to 10:14 UTC, the same commit, the other six cores idle): SIGNOFF PASS on every configuration, 974 tests,
**107.2 minutes** and 212 CPU-minutes, peak 1.2 GB, within the aim of 110. Against run CI 56b8ebc (35.5 minutes
and 257 CPU-minutes on eight cores) and run CI T2 7cd924c (142.2 and 270 on two) the leg array is simulated from
the project's extraction with each transistor's fingers merged (its wire resistance kept), the delay line's deck
sets its code without a reset, and the decks that hold wire resistance run on KLU (design note "Lane: CPU time a
corner ...", last section); run CI 54ef14f (07:42 to 08:14 UTC, eight cores, before KLU): 32.1 minutes and 231
CPU-minutes. The merged array moved the lane's figures a little (the table below: 280 / 282 / 280 write bits
against 276 / 278 / 276, the read eye 0.1-0.2 mV lower, the ron rows' pull-up 0.05-0.10 % lower); every row met as
before. The drawn
blocks' own rows, extracted, tt / slow / fast:

| configuration | row | figure | limit | verdict |
|---|---|---|---|---|
| pad_esd | pad_capacitance | 137.5 / 139.9 / 136.1 fF | <= 200 fF | met |
| pad_esd | pad_series_resistance | 0.0714 ohm | <= 2 ohm | met |
| slicer | slicer_drawn_offset_mismatch | -17.89 / +18.12 mV (32 samples at tt, mean -/+ 3 sigma) | +/-30 mV | met |
| slicer | slicer_drawn_offset_systematic | +0.32 / +0.27 / +0.32 mV | +/-3 mV | met |
| pod_predrv | predrv_slew_rise / predrv_slew_fall | 5.87 / 3.43 / 10.99 and 5.93 / 2.86 / 10.04 V/ns (the drawn pad in the bench) | >= 2.5 V/ns | met |
| pod_predrv | predrv_duty_distortion | 15.2 / 9.9 / 10.4 ps | <= 25 ps | met |
| pod_predrv | predrv_shoot_through | 1.554 / 1.290 / 1.845 % (1.794 % at fast without the pad, 2.317 % before the repair) | <= 2 % | met (the fourth recorded attempt, design note "pod_predrv: ...", last section) |
| pod_legs | legs_ron_pd_0p5 / legs_ron_pu_0p5 | 244.2 / 248.4 / 248.9 and 254.2 / 240.4 / 254.0 ohm | 216-264 ohm | met |
| zq_replica | zqrep_pd_0p5 / zqrep_pu_0p5 | 244.0 / 239.9 / 248.8 and 239.7 / 233.0 / 253.8 ohm | 216-264 ohm | met |
| zq_replica | zqrep mismatch (16 samples at tt, mean -/+ 3 sigma) | pull-down 240.1-246.8, pull-up 238.8-241.4 ohm | 216-264 ohm | met |
| zq_replica | zqrep_off_current | 0.0038 / 0.0067 / 0.0090 uA | <= 5 uA | met |
| dqs_dly | dly_step / dly_range / dly_monotonic | 17.19 / 19.48 / 16.99 ps, 937.6 / 1033.7 / 907.8 ps, 0 / 0 / 0 | <= 26 ps, >= 625 ps, 0 | met |
| dqs_dly | dly_step_mismatch / dly_monotonic_mismatch (8 samples at slow) | 19.4-23.0 ps (one instance a transistor: new draws; 19.6-25.6 ps with one device a finger in run CI b806612), 0 in each | <= 26 ps, 0 | met |

Runs before it, on the way: run CI 7743ff0 (the logic's rework, before the pre-driver's repair) was stopped after 23
minutes to take the repair in. Run CI fa02c03 (the CI run on record of that commit) ended SIGNOFF FAIL on ospod with twelve rows at tt
unmeasured: the read step bench of the model stage stopped on its quiet gate, the two read pins 3.74 mV apart before
the edge, because the operating point left the slicers' latches metastable and the transient resolved them
differently on DQ0 and DQ1 (design note "Read deck: the slicers' latches at the operating point"; repaired in
557b52f). Run CI 557b52f (11:37-13:03 UTC, a clean clone, 85.9 minutes and 531 CPU-minutes, with a by-hand flow,
logic benches and a model stage of other work on the same machine for its first hour): every configuration SIGNOFF
PASS but pod_predrv, SIGNOFF OPEN (its shoot-through at fast, 2.317 %, then pending after three attempts). Run CI 199267b
(08:10-09:25 UTC, the four blocks just joined): SIGNOFF FAIL on ospod, dqs_dly and pod_predrv, 74.8 minutes: the
drawn delay line's deck ran past the project runner's wall-clock limit and sign-off's time-outs with 25 runs sharing
the cores, and two layout rebuilds collided in the kit's PCell library (both repaired the same day). The last clean
pass with only two blocks drawn, run CI 19d7d01 (03:22 UTC), took 50.6 minutes and 270 CPU-minutes; run CI 75af808
(2026-12-20) 46.7 minutes and 253; held to two cores (`taskset -c 0,1`), run CI T2 2ed3236 (2026-12-20, before any of
the four blocks was drawn) took 140.0 minutes and 267 CPU-minutes, over the 120 at which CI stops on a two-core
machine; run CI T2 55298dd (2026-12-21) was stopped after 134.5 minutes. Run CI 5f7250b (2026-12-21 23:55 to
2026-12-22 00:49 UTC, the delay line and pre-driver simulated from the project's extraction with each transistor's
parallel fingers one instance, write centring and the quarter-phase select added): every configuration SIGNOFF
PASS, 53.2 minutes and 302 CPU-minutes.

Every figure is from transistors or from the model, as the source column says, simulated in ngspice at the
locked corners: tt (tt, 1.2 V, 27 degC), slow (ss, 1.14 V, 95 degC, wcs passives), fast (ff, 1.26 V, 0 degC,
bcs passives). **Extracted** means that a bench simulates a drawn block from its extraction: the leg array
(pod_legs, the project's extraction: Magic's with each transistor's fingers joined into one instance) and the ZQ
replica with their wire resistance, the pad (pad_esd, the project's own extraction with its
PAD net's resistance), the pre-driver, the slicer and the strobe delay line with their capacitance. Every bench that
holds a drawn block simulates it so, and every other block (dqs_rx, vref_dac, ser4, clkdiv2, des2) from its
schematic with estimated wire loads, which is why sign-off labels those rows "met on the schematic" (pending line
undrawn-blocks). The lane launches 156 PRBS7 bits a pin and compares the bits after 24 settling UI; a short run
proves no low error rate. The model's figures are estimates: its bathtub assumes 30 ps peak-to-peak deterministic
jitter (dual Dirac) and a random jitter of 3 ps rms (assumed, not sized from .noise). Figures from run CI 45a2220
(the same in run CI T2 45a2220, run CI 54ef14f, run CI f5c8e2d, run CI T2 f5c8e2d, run CI 66b85ce, run CI T2
66b85ce, run CI 98dd9ec, run CI T2 98dd9ec and run CI 239816f, but the logic bench's, which are
run CI 66b85ce's and those of the three runs since, and the flow's, which are run CI 98dd9ec's and run CI 239816f's):

| row | limit | figure (tt / slow / fast unless said) | source | status |
|---|---|---|---|---|
| prbs_tt_write_errors | 0 | 0 errors in 280 bits (DQ0 + DQ1) at tt | lane: transistors, the drawn blocks extracted | met |
| prbs_tt_read_errors | 0 | 0 errors in 268 bits at tt | lane | met |
| prbs_write_errors | 0 | 0 / 0 / 0 (280 / 282 / 280 bits) | lane | met, on the codes the logic found |
| prbs_read_errors | 0 | 0 / 0 / 0 (268 / 268 / 268 bits) | lane (the array's pull-up legs as ODT) | met, on the codes the logic found |
| prbs_write_bits | >= 254 | 280 (least of 280 / 282 / 280) | lane | met |
| prbs_read_bits | >= 254 | 268 (least of the three) | lane | met |
| ron_pd_0p2 / 0p5 / 0p8 | 144-264 / 216-264 / 216-336 ohm | 213.4 / 244.1 / 306.1 (tt), 213.5 / 240.0 / 298.2 (slow), 217.6 / 248.9 / 307.5 (fast) | bench `ron`: leg 6 of the extracted array at the logic's code on the extracted replica's model | met after extraction |
| ron_pu_0p2 / 0p5 / 0p8 | 216-336 / 216-264 / 144-264 ohm | 271.8 / 239.6 / 222.0 (tt), 258.4 / 233.0 / 219.3 (slow), 296.0 / 253.8 / 229.9 (fast) | bench `ron` | met after extraction |
| ron_mismatch | +/-10 % | -1.87 / -2.92 / +2.02 % | bench `ron` | met after extraction |
| slew_rise / slew_fall | >= 2.5 V/ns | 5.87 / 5.93 (tt), 3.25 / 2.86 (slow), 10.99 / 10.04 (fast) | bench `slew`: pod_driver (the extracted pre-driver and array) through the extracted pad into 25 ohm | met after extraction |
| dqs_delay_step | <= 26 ps | 17.19 / 19.48 / 16.99 ps | bench `dqsdly`, the extracted delay line | met after extraction |
| dqs_delay_range | >= 625 ps | 937.6 / 1033.7 / 907.8 ps | bench `dqsdly` | met after extraction |
| dqs_delay_monotonic | 0 | 0 / 0 / 0 | bench `dqsdly` | met after extraction |
| read_eye_height | >= 250 mV | 482.7 / 439.3 / 520.5 mV | lane, at the trained Vref | met |
| read_eye_width | >= 0.55 UI | 0.931 / 0.895 / 0.944 UI | lane, at the trained Vref | met |
| write_energy | <= 21 pJ/bit | 9.56 pJ/bit at tt: 7.38 the DQ slice with its far termination, 2.18 an eighth of the strobe and clock slice (8.49 slow, 10.52 fast, for the record); write leveling's clock path, which the lane's deck does not hold, adds 0.26 pJ/bit at tt (`make lane-wl`, by hand: 9.82; datasheet, section Energy per bit) | lane | met |
| idle_exit | <= 32 word clocks | 18 / 18 / 18 (the logic's exit binds; the Vref DAC alone 4 / 5 / 4) | model, the Vref DAC's wake-up from its transistor bench at the corner (ospod.char.idle) | met |
| model_eye_height_agreement | <= 20 % | 6.8 / 7.1 / 6.9 % (model 449.7 / 408.0 / 484.4 mV against 482.7 / 439.3 / 520.5: the model's eye below the lane's, a bound that holds) | model against lane | met |
| model_eye_width_agreement | <= 20 % | 3.2 / 1.2 / 3.2 % (model 0.901 / 0.884 / 0.913 UI against 0.931 / 0.895 / 0.944) | model against lane | met |
| slicer_offset | +/-30 mV, mean -/+ 3 sigma, 16 samples | -20.05 / +20.84 mV at tt | bench `slicer`, the extracted slicer, 16 fixed-seed mismatch samples | met after extraction |
| logic_bench_failures | 0 | 0 / 0 / 0 | logic bench on each corner's model (71 / 57 / 60 cases) | met |
| logic_bench_checks | >= 1 | 785 / 566 / 689 (listed misses 2 / 4 / 0) | logic bench | met |
| flow_setup_slack | >= 0 ns | +0.110 ns (slow library; fast +0.827) | the routed logic with the read and write FIFOs (21,152 cells), timed at the kit's slow and fast Liberty one at a time, 5 % derate (bench `flow`) | met |
| flow_hold_slack | >= 0 ns | +0.046 ns (fast; slow +0.209) | bench `flow` | met |
| flow_violations | 0 | 0 (and 0 max-slew, 0 max-capacitance violations) | bench `flow` | met |
| dq_pin_capacitance (stretch) | <= 2.1 pF | 0.845 / 0.856 / 0.838 pF (driver hi-Z, pad and ESD) | bench `cpin`, the extracted pad, pre-driver and array | met after extraction |
| timing_margin_1e12 (stretch) | >= 0.25 UI | 0.762 / 0.745 / 0.777 UI | model estimate: DJ 30 ps pk-pk (dual Dirac), RJ sigma 3 ps assumed | met, as an estimate |

Codes the logic found on the model, per corner (run CI 45a2220, the codes as in run CI 750fa48; the same in `model` and `lane`):

| corner | PDCAL | PUCAL | VREF | DLY | H (half a UI, codes) | how the delay was centred | strobe from the eye centre: lane DQ0 (rise, fall) / lane DQ1 |
|---|---|---|---|---|---|---|---|
| tt | 5 | 6 | 33 | 56 | 28 | a whole failing region's centre + or - H (the passing window reached the code range's end) | -3.8 (+6.5, -14.2) / -3.4 ps |
| slow | 11 | 12 | 34 | 55 | 25 | a whole failing region's centre + or - H (the same) | -19.7 (+8.0, -46.6) / -20.4 ps |
| fast | 2 | 2 | 33 | 29 | 29 | the clipped passing window's centre (no whole failing region in the range) | -10.9 (-3.0, -19.4) / -12.2 ps |

A delay step is 17.1 / 16.7 / 16.6 ps at the trained codes: the strobe sits 0.2 / 1.2 / 0.7 steps before the
transistor eye's centre on DQ0. The two slicer phases' own offsets differ by 16 to 55 ps (at slow the odd-bit
slicers sample 46.6 ps early and the even-bit ones 8.0 ps late): one delay code places the strobe between them. The
drawn delay line's code 0 is 226 to 440 ps longer than its schematic's (its wiring), so the trained codes moved
from 26 / 38 / 49 (run CI 19d7d01, the schematic line).

**The pre-driver, drawn** (design note "pod_predrv: one stack a leg, no break-before-make, the drawing, and what its
extraction needed"). One data and one enable device a leg for its five gates (312 transistors, 424 before; 587
extracted by Magic, one a finger, 312 again in the project's extraction); two strips about the leg array whose outputs end on the array's gate pins, with a double
guard ring toward the array. signoff/pod_predrv.toml (the extracted pre-driver driving the extracted array, seven
legs through the drawn pad's extraction into 25 ohm to VDDQ/2): SIGNOFF PASS in run CI 7cd924c, worst slew 2.86
V/ns (falling, slow), dcd 15.2 ps (tt), shoot-through 1.85 % (fast); without the pad (run CI 750fa48) 2.95 V/ns,
15.6 ps and 1.79 %. The shoot-through read 2.317 % at fast on the repaired leg array (1.76 % on
the array before its repairs) until the pull-down branch's last inverter was made stronger, so that the pull-down
leaves before the pull-up arrives (I4D's PMOS 60 -> 88.2 um: the fourth recorded attempt; the ospod slew rows at slow
fell from 4.09 / 2.95 to 3.25 / 2.86 V/ns, `signoff sim signoff/ospod.toml slew --corner slow` by hand). Break-before-make
is not built (pending: predrv-break-before-make).

**The ZQ loop, drawn** (design notes "zq_replica: the replica's layout, what its first runs of the kit's checks found, and what the drawn legs add", "zq: the chopped
search (the comparator's own offset cancelled by design)", "zq: mismatch moved the tt codes by one step; the reference's taps set apart"). The replica's three legs
are the array's leg drawing with a strap stub (1.96 ohm of wiring to the port, between the array's one- and
two-pitch legs), the reference ladder and the comparator zq_cmp drawn beside them; every benched figure of the ZQ
loop now runs on that extraction (signoff/ospod.toml lists its layout: the model's replica tables, the lane's ZQ
step, the ron and slew benches, the idle deck). PDCAL and PUCAL come from ospod_zq_cal's chopped search: each side
searched in four tries with the comparator's inputs in one order and exchanged, the code between, so that the
comparator's own offset (about 2.9 mV drawn at tt, sigma 5.1 mV over 16 comparators) cancels. The array's leg
after ZQ at 0.5 VDDQ, against run CI b42df22 (replica on its schematic legs, the former leg sizes):

| corner | pull-down now (codes) | pull-down in CI b42df22 | pull-up now | pull-up in CI b42df22 |
|---|---|---|---|---|
| tt | 244.1 ohm (5) | 244.7 | 239.8 ohm (6) | 239.0 |
| slow | 240.0 ohm (11) | 242.5 | 233.1 ohm (12) | 240.3 |
| fast | 248.9 ohm (2) | 256.6 | 254.0 ohm (2) | 255.9 |

**The strobe delay line, drawn** (design notes "dqs_dly: the drawn delay line", "dqs_dly: the first drawing's loads
put 88 fF on each stage node", "dqs_dly: at slow, the first segment on an empty pair stepped by up to 30 ps
(extracted)"). layout/dqs_dly.py draws the six stages, the 126 unit loads (each a column: its transmission gate
under its own 1.15 x 1.15 um MIM, resized over the kit's 1.30 um^2 minimum), the decoder, the bias and its decoupling;
each thermometer segment is now spread over the three pairs. signoff/dqs_dly.toml judges the extraction alone:
**SIGNOFF PASS** (run CI 750fa48; lock, drc, lvs, pex, the five rows, the layout
fault dqs_dly_crossed_enables caught by lvs). Extracted: step max 17.19 / 19.48 / 16.99 ps and range 937.6 /
1033.7 / 907.8 ps at tt / slow / fast, monotonic; over the 8 mismatch samples at slow the step max 19.6-25.6 ps
(worst 0.44 ps under the 26 ps row: a thin margin), all monotonic. The drawing's wiring lengthens code 0 by 226-440
ps (1808 / 2443 / 1440 ps). About 23 CPU-minutes for the configuration's 11 runs (run CI T2 45a2220; 98 before the
fingers were merged and the deck lost its resets).

The fast corner's legs came back 8.2 (pull-down) and 1.9 ohm (pull-up) toward 240, and every code lies inside
2..13 (at fast 2 / 2, where CI b42df22 ended at 1 / 1). The pull-up at fast stays 14 ohm above 240: a pull-up step
there is about 22 ohm (design note "driver: the legs' code range over supply, temperature and process"). Outside a
calibration (EN low) every replica leg gate and the ladder's foot switch are off: 4 to 9 nA with the codes kept
(the replica drew about 2.9 mA before). Write legs (6, 40 ohm) and read ODT (4 pull-up legs, 60 ohm) are register
settings, not trained; the ODT is on only while the byte reads, and the driver's codes change only on a quiet bus
(design note "Driver codes changed mid-burst, and a read termination that was never off").

**Idle and its exit** (run CI 750fa48; bench `model`; design note "Idle: what is switched off, what the exit costs,
and three faults found while building it"). In idle every driver leg is off (the pins on the DRAM's own
termination), the strobe receiver's tail, the Vref DAC's ladder and the whole ZQ replica are off (EN low: every leg
gate and the ladder's foot switch), every code is kept, and the strobe delay line's bias stays on (its 0.6 us
start-up is longer than an exit may take). The idle deck now holds the replica with its kept codes, the ZQ pin's
pad and the board's 240 ohm (it tied every ZQ code to 0 before, which hid the 2.9 mA that the kept codes drew
through the replica then: design note "zq: the replica drew current outside calibration through its kept codes"):

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| idle_exit_word_clocks (limit 32) | 18 | 18 | 18 | model: the later of the logic's 18 (EXIT_WAIT 16 + 2) and the Vref DAC's own count |
| the Vref DAC alone: first error-free word after the request | 4 | 5 | 4 | model on the DAC's transistor wake-up (an estimate: DJ 30 ps pk-pk, RJ 3 ps rms assumed) |
| VREF within half a step of its final value (ns after the enable) | 277 | 353 | 216 | transistors (ospod.char.idle) |
| idle power of the receive side's static blocks (uW) | 211 | 188 | 226 | transistors: vref_dac, dqs_rx, dqs_dly, the extracted zq_replica with its kept codes, and the two 50 uA bias currents (282 / 246 / 313 in run CI b42df22, with the ladder's 59 uA on) |
| the same with the enables on, no strobe (uW) | 826 | 691 | 925 | transistors |
| the exit with the first burst's start counted (`lane`: idle_exit_start_word_clocks) | 18 | 18 | 18 | model (Model.idle_exit_start): the strobe path's drift after its start and the Vref's slow part under the first burst's kickback, from the transistor lane's read run (its strobe starts from the operating point) |
| Vref margin left at that first error-free word, start counted / not (mV; `lane`: idle_exit_margin_mv, idle_exit_plain_margin_mv) | 193.7 / 192.3 | 163.4 / 160.0 | 208.0 / 205.8 | model, on the same band (an estimate: DJ 30 ps pk-pk, RJ 3 ps rms assumed) |
| the strobe path at its first edge against its settled delay (ps; idle_exit_strobe_drift_ps) / the Vref's largest slow dip under the first burst (mV; idle_exit_kick_mv) | +13.1 / -0.91 | +19.1 / -0.83 | +12.5 / -0.94 | transistors (the lane's read run, the drawn delay line: its first edge comes later than its settled delay; -16.4 / -22.0 / -16.9 ps on its schematic in run CI 19d7d01) |

Not counted in idle power: the drivers' leakage, the logic and the clocks. The periodic short ZQ calibration
runs every ZQ_INTERVAL x 1024 word clocks of mission (3.5 ms at reset); the logic bench drives the replica
through 0 to 95 degC of drift at each corner while the bus carries read and write bursts, and checks that each
code steps by at most one, is applied between bursts, and that every burst is error-free.

**The logic's layout** (run CI 7cd924c: `make flow` in the build step on four threads, then the bench `flow`; design
note "The logic's OpenROAD flow"): ospod_byte with the read FIFO, the gate training, write training and write
centring through the kit's stock ORFS flow (platform ihp-sg13g2), repaired at the kit's slow (1.08 V, 125 degC) and
fast (1.32 V, -40 degC) libraries, which bound the specification's corners. Four clocks (clk75, clk300 and the read
dividers' rck_r, rck_f); 20,260 cells and 353,549 um^2 after route (19,397 and 340,293 before write centring); the
flow took 21.8 minutes and 31.4 CPU-minutes beside the whole sign-off and the tests (synthesis 47 s, floorplan 23 s,
place 225 s, clock tree 100 s, route 823 s, final report 93 s; 43.1 minutes in run CI 5f7250b, where it shared the
cores at equal priority with every bench); the judge, one corner at a time with the routed RC
scaled by 1.11 and 0.89 and the 5 % derate: setup +0.121 ns at slow, +0.829 ns at fast; hold +0.199 / +0.045 ns; 0
routing, 0 max-slew and 0 max-capacitance violations (worst slack over limit 0.331 and 0.573 at slow). With the
write FIFO (ckd the fifth clock; `make flow FLOW_THREADS=3` and the judge by hand on 2026-12-22, not a CI run):
21,039 cells and 372,799 um^2, setup +0.130 / +0.832 ns and hold +0.186 / +0.041 ns at slow / fast, 0 routing,
max-slew and max-capacitance violations, 14.4 minutes and 33 CPU-minutes on three threads. With global routing holding back
80 % of Metal2 and 60 % of Metal3 (60 % / 40 % before; design note "The logic's OpenROAD flow", failure 4), run CI
98dd9ec: 21,152 cells and 374,993 um^2, setup +0.110 / +0.827 ns and hold +0.209 / +0.046 ns at slow / fast, 0
routing, max-slew and max-capacitance violations; the route stage 1,217 CPU-s on four threads (1,162 against 1,467
on one thread by hand). The worst setup path is the rx gearbox's burst search (hunt_q to word300); the read
FIFO's crossing, its entries to the read register, had 0.185 ns left of its 1.3 ns in run CI 3782797. The judge fails a corner
with no clock, untimed logic or an infinite slack (design note "Logic review: Verilator's warnings, and a flow judge
that passed an untimed design").

**Beyond the specification** (its later work):
- Half-speed mode, 600 Mb/s per pin (every clock halved, no circuit changed; `make half-speed CORNER=...`):
  retrained on the model built at that rate, then the transistor lane on the codes found. **On the drawn blocks'
  extractions** (`make half-speed CORNER=tt|slow|fast FROM=...` with FROM the lane bench's folder of run CI
  750fa48, whose netlist and header it takes; run by hand on 2026-12-21, 16:37-18:08 UTC, on commit 7401d50's
  sources, the three corners side by side with other work on the machine; 91 / 93 / 95 CPU-minutes, 87 / 88 / 90
  minutes wall), at tt / slow / fast: ZQ 5 / 6, 11 / 12, 2 / 2; Vref 31 / 34 / 32; delay 31 / 47 / 32 (the
  delay-line calibration flags itself failed at each, half a UI being about 53 codes against its largest kept
  distance of 32, and training centres by the window rule; the window is clipped at the line's ends, the line's
  range being about half a UI here); write 0 errors in 280 bits at each (eye 623.5 / 592.4 / 651.1 mV, 0.929 /
  0.892 / 0.945 UI), read 0 errors in 266 bits at each (581.4 / 383.9 / 535.8 mV, 0.963 / 0.973 / 0.972 UI; the
  strobe +43 / -549 / -376 ps from the eye's centre: the clipped window's middle); write energy 17.0 / 15.3 /
  18.7 pJ/bit; the model's read eye 4.0 / 7.9 / 4.8 % (height) and 1.1 / 1.5 / 0.9 % (width) under the lane's;
  the idle exit 18 word clocks at each. The logic bench at half rate on those models (`make logic-half
  CORNER=...`, every tb_byte clock twice as slow, on the logic reworked for the gate retimer's latency): 32 checks at
  each corner, 4 failed (the bench's DRAM at CL = 11 of its clocks: a repair of the half-rate bench, the design
  note's section). The 4 that fail are the half rate's limits, as in every
  half-rate run before: the calibration flags itself failed (dlycal_h, dlycal_h_vs_model ask for a kept distance)
  and the clipped window's middle is not the eye's centre (train_dly_eye_centre, train_dly_best_code: at tt the
  strobe 43.7 ps late of the centre, whose nearest code is 28); reset to mission, every mission word PRBS7 and in
  its DQ's place, the gate found and opening in the preamble, the checkers error-free. A short run proves no low
  error rate. The table, and the earlier runs on the schematics (2026-12-19 and -20): design note "Half-speed mode".
- Write data-bus inversion (CTRL.WR_DBI, the logic bench's case `dbi`): a ninth lane DBI_n, at most four of
  nine pins low in any beat; on random words the low pins a data bit fall from 0.5 to 0.41 (0.509 to 0.408 on
  the bench's words) and the changes a data bit rise from 0.50 to 0.52 (the ninth pin's own). The write energy a
  data bit with DBI, a model estimate from the transistor lane's energy a UI: the lane bench fits each DQ slice's
  energy in every UI to its bit's level and change (ospod.lane.bit_energies, DQ0 and DQ1 together; on run CI T2
  3782797's write waveforms, by hand: a 1 2.42 / 2.42 / 2.69 pJ, a 0 11.48 / 10.35 / 12.39 pJ, a change 0.19 /
  0.11 / 0.18 pJ more, at tt / slow / fast, 1.3-1.5 pJ of residual a UI), then on random data (ospod.lane.
  dbi_statistics, a fixed seed, 65,536 beats; the DBI_n pin taken to cost what a DQ pin does, its driver not in the
  lane) 9.06 / 8.30 / 9.83 pJ/bit without DBI (the lane measures 9.02 / 8.27 / 9.82 on PRBS7) and 8.53 / 7.87 / 9.27
  pJ/bit with it (lane.write_energy_dbi_random_pj_per_bit): the low pins save about 0.9 pJ a bit and the ninth
  pin's own UI costs 0.3 of it back.
- Read data-bus inversion (CTRL.RD_DBI, bit 7; the logic bench's case `rd_dbi`; design note "Read DBI: a ninth read
  lane, framed with DQ0"): the DBI_n pin's des2 bits (rx_dbi) cross the read FIFO as its ninth lane into a ninth rx
  gearbox, and in mission with RD_DBI set every beat whose DBI_n bit is 0 is inverted back in all eight DQ words.
  Training and framing read with the DRAM's read DBI off (the pin undriven, high on the read termination): the DBI
  lane takes DQ0's alignment select and frames on DQ0's bits, so bit j of every lane's word is one beat. The case
  sends, after mission, 24 word times (19 random from a fixed seed, 5 by hand: all 0, all 1, four 0 a beat, five 0
  a beat, j mod 9 zeros in beat j) through the DRAM's read DBI on words of each DQ's own (tb_byte's mission data
  tables, the decisions `Model.slicer_bits`' for the bits sent at the codes in force): with RD_DBI on every DQ's 24
  words are its user's in order at one word time on every DQ, with it off the wire's (137 of 384 beats inverted,
  visible in 176 of 192 words), no DQ's words in another's place, and a PRBS7 burst with DBI_n high passes with
  RD_DBI on: 8 of 8 checks at tt in the bench (`make logic CORNER=tt`, run by hand on 2026-12-21: 366 checks, 0
  failures), and the case alone on model_slow and model_fast, by hand, 8 of 8 each; the whole bench at slow and fast
  was not run with it. The planted miswire (tests/faults/dq_swap_rx_fifo.patch) fails `rd_dbi_dq_in_place` and
  `rd_dbi_on_user_words` (tests/test_dq_in_place.py). The DBI_n pin's receive slice is a DQ slice's copy and is not in
  the transistor lane (it holds DQ0 and DQ1); read DBI's energy saving is not estimated.
- Write leveling (ospod_wrlvl, ospod_tx_slip; design note "Write leveling: the write strobe placed against the
  DRAM's clock"): the write strobe and its DQ placed by whole UIs (a slip in the logic), a quarter phase of the 600
  MHz clock (`wl_ph`, an analog clock select) and a fine code (`wl_dly`, a second dqs_dly), from the DRAM's
  write-leveling feedback read through the read path; after ZQ at power-up and on CTRL.WRLVL; registers WL,
  WL_STATUS, WL_FOUND. The logic bench's case `wrlvl` levels skews of 0 to 1.5 clocks at every corner within one
  fine step of the DRAM's CK edge, and flags a stuck or noisy feedback; write leveling sees a skew only modulo one
  clock, and write training (ospod_wrtrain; design note "Write training"; WT_STATUS, WT_FOUND, WT_LAT) finds the
  whole clocks from a burst written and read back and adds them to the slip (0..15 UI): the same case trains every
  skew up to 2.2 clocks so that each DQ's write lands on the DRAM's expected word, and flags a readback that matches
  no offset and a skew of 7 clocks, beyond the slip (also at power-up, case `wt_beyond`). On transistors (`make wrlvl`,
  the strobe's path from the select to the DRAM end, schematics, run by hand at tt, slow and fast on commit
  d4dcff4's circuits) the quarter phases move the strobe within 0.8 ps of 416.75 ps a step at tt and fast and up to
  8.2 ps short at slow (2.3 ps within one run whose select steps through the four phases, `make wrlvl-switch`, where
  the strobe's divider keeps its count at every change), the fine codes within 3.6 ps of the models' dqs_dly
  tables. The two write delay lines at one code under mismatch (`make wl-dly-mismatch`, the drawn line's
  extraction, 16 fixed-seed samples, by hand at tt and slow on 2026-12-21; design note "Write leveling: the two
  write delay lines under mismatch"): the DQ-to-DQS centring error's mean -/+ 3 sigma is 72-89 ps at tt and 69-79
  ps at slow at the codes leveling uses, 10-13 % of the write eye's width. Write centring (ospod_wrtrain's third
  phase: the DQ line's own code `wl_dq_dly`, its offset from the strobe line's swept over -40..+39 codes against the
  DRAM's write eye; registers WC, WC_STATUS, WC_WIN, WC_CODES; same design note, section "Repaired") trains it out on
  the logic bench: a mismatch of +/-90 ps centred to within 6.0 ps at tt, slow and fast (cases `wrcentre`,
  `wc_narrow`); not shown on transistors under mismatch (pending, wl-dly-mismatch). The lane's write direction
  clocked through the leveling clock path (`make lane-wl`: both selects and write delay lines, the drawn
  blocks extracted, the setting leveling finds for 600 ps of skew, by hand at tt, slow and fast): 0 errors in
  282 / 282 / 286 bits, the write eye 540.5 / 502.6 / 569.4 mV and 0.829 / 0.736 / 0.873 UI (8-11 ps narrower
  than on the bench's phases), 9.82 / 8.74 / 10.85 pJ/bit (design note "Write leveling: the write strobe placed
  against the DRAM's clock", its last section). The quarter-phase select is the project's circuits/wl_sel.sp (four matched branches; `make
  wl-sel`; design note "Write leveling: the quarter-phase select", schematic, not drawn): path spread 0.07-0.14 ps
  and duty distortion -0.05 to +3.5 ps against the kit multiplexer's 1.6-2.8 and 15-44 ps that stood in before, but
  5.4-12.8 ps of spread (|mean| + 3 sigma) under mismatch against an aim of a few ps (pending, wl-select); `make
  wrlvl`, `wrlvl-switch` and `wl-dly-mismatch` hold it (tt: 79 ps worst centring bound before centring, 87 with the
  kit's). Not built: the write delay lines' clock buffers. Found by a reading of the write path's clocks: each
  nibble crossed from clk300 into its ser4's 300 MHz clock CKD, a divider of the levelled clock, with no crossing
  scheme; on transistors (`make wr-nibble`, the drawn line extracted, by hand at tt, slow and fast) two of the
  twenty pairs of leveling setting and divider phase at each corner left the ser4's nibble register under its
  Liberty need, and at slow and fast one of them lost the bit. Repaired by the write FIFO (ospod_tx_fifo, CKD the
  new clock input ckd: a latency fixed at each start, the reset or a write-leveling run, whatever CKD's phase, and a
  drift of more than a clk300 period either way held after it; write training counts its latency; the logic bench's
  case txfifo at each corner moves CKD over a whole clk300 period in eight phases and drifts it with no restart)
  (design note "Write path: the nibbles cross from clk300 into the levelled serialiser clock with no scheme",
  section "Repaired").
- The read FIFO (ospod_rx_fifo; design note "Read FIFO: the strobe's domain into clk300 at a fixed latency"): the
  des2 bits cross from the read dividers' clocks into clk300 at a latency fixed against the strobe gate's
  opening (READ_LAT 4), safe for a delay of 3.3 to 15.4 ns from dqs_gate's clk300 edge to a divider's first edge
  against 6.7 to 13.0 ns over the locked corners, the delay codes and the gate's fine phase with the retimer's
  latency as its transistor run measured it (design note "Gate retimer and sampler on transistors"); the SDC times
  the crossing (its data path within 1.3 ns), the logic bench measures D in every case with up to 300 ps of drift,
  and tests/test_rx_fifo.py holds the window's end (5 clk300 periods on the bench's clocks). The
  window that its first stage, kit flip-flops at each divider clock's rising edge, sees on the transistor lane:
  setup 1,352-1,506 ps and hold 142-272 ps over the corners (run CI ca5e4c1's read waveforms), against the kit
  flip-flop's 0.40 ns and 0.095 ns at the Liberty's slow end; those flip-flops are not in the transistor deck.
  The strobe gate is found by training (ospod_gate: a sweep of the gate's position against the sampled strobe,
  placed three fine steps before the first edge) and the read dividers are reset between openings (four clk300
  cycles after the gate's register falls, past the burst's last delayed edge), so the pairing is the
  same at every read; a burst's last four line bits, which no strobe edge writes into the FIFO, are read from the
  des2 outputs after the gate's close. On transistors, the lane's burst deck with GATE from the retimer (`make
  lane-gate`, by hand on the schematics) opens the gate in every preamble but reads 24-25 of a burst's 48 bits
  wrong: the strobe's insertion has no matching delay on the data (pending, read-burst-bits).


**The ZQ calibration cases, schematic against extracted** (`make cal-cases`, run by hand on 2026-12-20,
11:39-12:44 UTC, on commit 634b863's sources, beside a clean-clone CI run of that commit, which was stopped; the whole table in `docs/cal-cases.md`): 45
PVT cases (process tt, ss, ff, sf, fs; VDD = VDDQ = 1.14, 1.2, 1.26 V; 0, 27, 95 degC) and four split supplies
(VDD 1.14 / VDDQ 1.26 and 1.26 / 1.14 at ss 95 degC and ff 0 degC), the logic's codes on the replica's model at each
case (schematic: the replica's schematic and the schematic leg; extracted: the drawn replica and every leg of the
drawn array), each leg inside all three of its RON rows (0.2, 0.5, 0.8 VDDQ) with its code inside 2..13:

| side | schematic | extracted | split supplies (4): schematic / extracted | failing cases |
|---|---|---|---|---|
| pull-down | 45/45 | 45/45 | 3/4 / 4/4 | ff 0 degC, VDD 1.26 / VDDQ 1.14, schematic only: the RON inside its rows but the code 1, outside 2..13 (the schematic leg has no wiring; the drawn replica and array end at code 2) |
| pull-up | 45/45 | 45/45 | 4/4 / 4/4 | none |

The case ss 1.14 V 0 degC, which failed before (the replica's bench could not measure its comparator's threshold),
passes in both views: the comparator's tries are clocked as the logic's (design note "zq: the comparator's
threshold was measured under another clocking than the logic's")

**The ZQ loop under mismatch** (`make cal-mismatch`, run by hand on 2026-12-20 on commit 634b863's sources):
16 fixed-seed samples at tt under sign-off's sample headers, the drawn replica (its extraction, the
logic's chopped search try by try: ospod.zqrep's deck) and every leg of the drawn array at the codes it found, the
two in separate decks (their devices draw independently). Every sample landed on codes 5 / 6; the array's worst leg
at 0.5 VDDQ read pull-down 246.4 ohm mean, sigma 0.84 (243.9 to 248.9 at mean -/+ 3 sigma) and pull-up 239.2 ohm,
sigma 1.44 (234.9 to 243.5); no sample left a row (the table in `docs/cal-cases.md`).

What it costs (each ngspice run's CPU from its DECK.usage, `python -m ospod.cost build/signoff`; design note "Lane:
CPU time a corner, against an aim of about 12 CPU minutes", whose last section is this session's). Every bench
simulates every deck it uses: sign-off's benches share no results, and the cache of simulated decks that runs CI
ca5e4c1 to 19d7d01 used (ospod.reuse, about 50 CPU-minutes a run) was removed on 2026-12-21. .ci/run starts ospod's
sign-off at once beside the flow (on half the cores' threads), the tests and the drawn blocks' sign-offs; the bench
`flow` waits on the flow job's lock for the finished build. The logic bench runs its byte cases in two or three Icarus
runs side by side. Run CI 19d7d01 (two blocks drawn, the cache in use): 50.6 minutes and 270 CPU-minutes on eight
cores. Run CI b806612 (six blocks drawn, no cache, every run finishing): 79.3 minutes and 586 CPU-minutes; the
project's ngspice runs 468 CPU-minutes, of which the drawn delay line's 64-code deck about 230 in twenty runs.
Run CI 5f7250b (the delay line and the pre-driver simulated from the project's extraction, each transistor's
parallel fingers one instance with m, `make extract`: 237 instances for 494 fingers, 312 for 587; design note "CI
cost: one instance for a transistor's parallel fingers"): **53.2 minutes and 302 CPU-minutes** on eight cores; the
project's ngspice runs 205 CPU-minutes (a delay-line run about 3 CPU-minutes against 11, a lane bench 34-38
against 65-72, a model bench 11-12 against 23); the flow is then its longest job (about 47 minutes, its route a
thread's worth of CPU under the load), beside ospod's spec stage (48 minutes) and faults (4.5). Run CI 7cd924c (the
same work, its chains given the cores: ospod's benches other than the lane at nice 10, the tests at nice 5, the drawn
blocks' sign-offs on a third of the cores, the lane's idle deck beside its read deck): **40.4 minutes and 296
CPU-minutes** on eight cores, within the aim of 45 (the lane benches 24-26 minutes against 47, the flow 22 against
43); held to two cores, run CI T2 7cd924c: **142.2 minutes and 270 CPU-minutes**, over the aim of 110 and over the 120
at which CI stops, because the run's CPU alone is about 135 minutes on two cores (then pending, ci-budget; design note
"Lane: CPU time a corner ...", section "Priorities by the length of each chain"). Since that run the logic bench runs two Icarus runs a corner at the
least, for the 14 minutes of one idle core at the end of run CI T2 7cd924c. Run CI 45a2220 (the leg array's
fingers merged with its wire resistance kept, the delay line's deck without resets, KLU in the decks with wire
resistance): **28.9 minutes and 205 CPU-minutes** on eight cores; held to two cores, run CI T2 45a2220: **107.2
minutes and 212 CPU-minutes**, within the aim of 110; the project's ngspice runs 132 CPU-minutes on two cores (186
in run CI T2 7cd924c): a lane bench 22.7-23.8 (33.1-33.5), a model bench 6.5-6.6 (8.9-9.2), a delay-line run 1.9-2.2 (2.5-3.5).
The same decks later the same day took more CPU (run CI T2 f5c8e2d: 119.5 minutes and 237 CPU-minutes); with the write
FIFO and the logic bench stopping at its first failing case, run CI 66b85ce: **31.3 minutes and 232 CPU-minutes** on
eight cores, and run CI T2 66b85ce: **127.2 minutes and 251.5 CPU-minutes** on two, over the aim of 110 and over
CI's stop at 120 (the project's ngspice 164 CPU-minutes on the same decks as 132 earlier that day). With global
routing holding back 80 % of Metal2 and 60 % of Metal3 (the route stage a fifth shorter), run CI 98dd9ec: **32.1
minutes and 238 CPU-minutes** on eight cores, and run CI T2 98dd9ec: **115.5 minutes and 227 CPU-minutes** on two,
over the aim of 110 and under CI's stop at 120 (pending, ci-budget). The same decks in a slower session, with the
logic bench's seeds a case's own, run CI 239816f: **32.8 minutes and 245 CPU-minutes** on eight cores, and run CI T2
239816f on two: not finished when this session's time ran out: at 119 minutes (07:00 UTC) 1020 tests had passed and the six drawn blocks' configurations had ended SIGNOFF PASS, and ospod's sign-off was in its logic bench at fast (tt and slow passed, their check text run CI 239816f's but four 0.1 ps strobe offsets at tt), with its faults still to run: over the aim of 110 and, on this session's speed, over the 120 at which CI stops (pending, ci-budget; the settings measured in this session and not taken are in the CPU
note's last section).

The plots' eyes are the data's own eye at its best phase (ospod.measure.eye), not the row's eye at the
slicers' instants; the bathtub and training map are from `make model-cases` (the model stage by hand at tt on
2026-12-20 07:42 UTC, every block on its schematic: Vref 33, delay 25).

Plots (small PNGs, each naming its source and run): `docs/plots/channel_loss.png` (the channel model:
its equations and ngspice's .ac; `make channel`); `docs/plots/eye_write_{tt,slow,fast}.png` and
`docs/plots/eye_read_{tt,slow,fast}.png` (the transistor lane at each corner, the drawn blocks extracted, run CI
98dd9ec; `python -m ospod.plots --run FOLDER --name ...`); `docs/plots/bathtub_tt.png` and `docs/plots/train_map_tt.png` (the model at tt and the logic's centre
on its pass map; `make model-cases`); `docs/plots/layout_pod_legs.png` and `docs/plots/layout_zq_replica.png` (the
drawn leg array and ZQ replica from their GDS; `make layout-plot`). The datasheet (`docs/datasheet.md`, `make
datasheet RUN="run CI 239816f"` on that run's `build/signoff`) carries every row at each corner with its source.

![channel loss](docs/plots/channel_loss.png)
![write eye](docs/plots/eye_write_tt.png)
![read eye](docs/plots/eye_read_tt.png)
![training pass map](docs/plots/train_map_tt.png)
![bathtub](docs/plots/bathtub_tt.png)
![leg array layout](docs/plots/layout_pod_legs.png)
![ZQ replica layout](docs/plots/layout_zq_replica.png)

## Tools the project needs

- `signoff` (on this machine's PATH) is the project's sign-off: `signoff run signoff/ospod.toml` (the lane and
  every row of the specification), `signoff run signoff/pod_legs.toml` (the drawn leg array alone: DRC in
  the kit's KLayout deck, LVS and extraction with Magic and Netgen, the bench `legs`) and `signoff run
  signoff/zq_replica.toml` (the drawn ZQ replica alone: DRC, LVS, extraction, the bench `zqrep`). Its last
  line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN would mean that everything that
  failed is on the pending list (`signoff/pending`), and signs nothing off.
- ngspice 45 (with the kit's OSDI models), the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13
  (`iverilog`), Python 3.11 with venv. `make setup` makes `.venv` with numpy, scipy, matplotlib, cocotb and
  pytest from the package registry. All packages that the specification names are served; none was replaced.
- The kit's stock OpenROAD flow (ORFS under `$FLOW_HOME`, /opt/orfs/flow, platform ihp-sg13g2, with its yosys
  and OpenROAD) for the logic's layout (`make flow`) and `openroad` on the PATH for the bench `flow`'s judge.
- KLayout's Python module in `$PYTHON_EXE` (/opt/eda/bin/python3) with the kit's PCell library
  (`libs.tech/klayout/python/sg13g2_pycell_lib`) for the leg array's layout script and its plot.

## Commands

| command | what it does |
|---|---|
| `make test` | the project's own tests (the README's test command): measurements, channel model, model, characterisation parsers, logic runner, lane helpers, PRBS |
| `make lane` | the main job at the typical corner: the replica's ZQ and the write direction on its codes, beside the blocks, model and logic, then the read direction on the logic's codes (about 20 minutes on one corner); `make lane CORNER=slow` for another corner |
| `make signoff` | `signoff run signoff/ospod.toml`, every check at every corner |
| `make logic` | the logic's self-checking bench around the model (prints failures, checks and listed misses) |
| `make lint` | `verilator --lint-only -Wall` on rtl/ (top ospod_byte): clean, or it fails |
| `make model-cases` | the model stage at each corner, written to `tests/cases/model_{tt,slow,fast}.json` (the logic bench's inputs; generated) and the model's plots |
| `make lane-codes CORNER=tt PDCAL=5 PUCAL=6 DLY=26 VREF=33` | the transistor lane with codes given by hand (a design tool) |
| `make zq`, `make ron-all` | the ZQ replica's own bench; the ron and slew benches at every corner |
| `make driver-split`, `make vref-split` | the driver and the Vref DAC at split supplies (VDD 1.14 / VDDQ 1.26 and 1.26 / 1.14); results recorded in the design notes "driver: split supplies, an off pull-up leg's gate below its source" and "vref_dac: code gates driven from VDD had 6 mV of headroom at split supplies" |
| `make dlycal CORNER=tt` | training's phase detector on transistors (benches/dlycal_pd.sp: dqs_dly's OUT into four kit flip-flops on the quarter phases, all 64 codes) against the model's bits: H within a code at tt, slow and fast (about 9 CPU minutes a corner, with the delay line's bench beside it); recorded in the design note "Training: half a UI in delay codes from the quarter clock phases" |
| `make dqsdly-mc` | the strobe delay line with the kit's mismatch, eight fixed seeds (about 36 CPU minutes); recorded in dqs_dly's header and its design note |
| `make layout` | the drawn blocks' GDS, `build/gds/pod_legs.gds` (layout/pod_legs.py) and `build/gds/zq_replica.gds` (layout/zq_replica.py, its replica legs pod_legs.py's leg), the kit's PCells, never committed; `make layout-plot` renders `docs/plots/layout_pod_legs.png` and `docs/plots/layout_zq_replica.png` (layout/plot_layout.py) |
| `make cal-cases` | the ZQ calibration cases, schematic against extracted: 45 PVT cases (process tt/ss/ff/sf/fs, 1.14/1.2/1.26 V, 0/27/95 degC), the logic's codes on the replica's model and the leg at that code on the schematic and on every leg of the extracted array, against the three RON rows (about an hour of CPU on 6 workers); recorded in `docs/cal-cases.md` |
| `make leg-range` | the driver legs' code range: one leg of the schematic and of the extracted array at codes 0..15 over the 45 calibration cases and four split supplies, the ideal ZQ search's crossing of its target, the code it ends at, the step there and the RON against the three rows, and the code-15 current (`OFFSET=` for another reference offset; about 40 CPU minutes on 3 workers); recorded in the design note driver-leg-code-range |
| `make cal-mismatch` | the ZQ loop under mismatch: 16 fixed-seed samples at tt of the drawn replica (its extraction, the logic's chopped search try by try) and the drawn array (every leg at those codes), against the RON rows (about 3 CPU minutes a sample); recorded in `docs/cal-cases.md` |
| `python -m ospod.cost build/signoff` | what a sign-off run's ngspice runs cost, added up by folder from the DECK.usage line beside each log (the project runner's runs only) |
| `make channel` | regenerates `bench/channel.sp` and `docs/plots/channel_loss.png` |
| `make plots RUN=folder` | the eye plots from a lane run folder |
| `make lane-all` | the main job at every corner, one after another (a longer sweep) |
| `make flow` | the logic's layout through the kit's stock OpenROAD flow (ORFS under `$FLOW_HOME`, `flow/config.mk`, `flow/ospod_byte.sdc`) into `build/flow` (never committed); `make flow-judge` runs the sign-off bench `flow` on it by hand: the routed database timed at the kit's slow and fast Liberty one at a time with the 5 % derate, and the router's violations |
| `make datasheet RUN="run CI <hash>"` | regenerates `docs/datasheet.md` from sign-off's own output in `build/signoff` (its template `docs/datasheet.in.md`) |
| `make half-speed CORNER=tt [FROM=build/signoff/ospod/spec/lane/tt]` | the lane at 600 Mb/s per pin, every clock halved, retrained on the model built at that rate; with FROM on a sign-off run's lane netlist (the drawn blocks' extractions) and header (about 90 minutes wall and 92 CPU-minutes a corner on the extractions, three side by side; design note "Half-speed mode") |
| `make lane-gate CORNER=tt` | the lane's read deck with BL8 read bursts (preamble, postamble, the DRAM's drivers off between them) and the strobe gate from the gate retimer and the logic's flip-flops at the trained position, judged burst by burst (5 to 7 CPU minutes a corner, schematics; design note "Gate retimer and sampler on transistors") |
| `make wl-dly-mismatch CORNER=tt` | the two write delay lines (the DQ clock's and the strobe's) at the codes write leveling uses, 16 fixed-seed mismatch samples, the drawn line's extraction: the DQ-to-DQS centring error (about an hour of CPU a corner; design note "Write leveling: the two write delay lines under mismatch") |
| `make wl-sel CORNER=tt` | write leveling's quarter-phase select (circuits/wl_sel.sp) beside the kit multiplexer: each phase's delay, the four paths' spread, duty distortion, coupling, over 16 fixed-seed mismatch samples; results in build/wl-sel/CORNER/results.md |
| `make extract` | the project's extractions of the drawn delay line, pre-driver and leg array (`build/pex/dqs_dly.spice`, `build/pex/pod_predrv.spice`, `build/pex/pod_legs.spice`): sign-off's extraction (Magic) with each transistor's parallel fingers one instance with m, the array's with its wire resistance and each transistor's own pieces joined first (layout/merge_fingers.py; design note "CI cost: one instance for a transistor's parallel fingers"), which the configurations read (signoff/pod_legs.toml judges the array alone on Magic's own netlist) |
| `make modes CORNER=tt FROM=DIR` | the driver's modes after ZQ (drive 34.3 and 40 ohm of each side, ODT 120 / 60 / 40 ohm, hi-Z leakage) at 0.2 / 0.5 / 0.8 VDDQ through the pad, on the codes the logic finds on the replica (benches/driver_modes.sp, ospod/modes.py; about 1.5 CPU-minutes); with FROM a folder holding a sign-off run's header.spice and cells.spice (`signoff sim signoff/ospod.toml slew --corner tt` leaves them), on the drawn blocks' extractions; recorded in the datasheet's section "Modes of the driver" |
| `make wr-nibble CORNER=tt` | the write nibble's crossing from clk300 into the levelled serialiser clock on transistors (ospod/wrnib.py: the DQ's select, the drawn write delay line, its divider, a clk300 register toggling a nibble bit, the ser4's nibble register on CKD and CKDB) at the ten settings write leveling uses: each capture's place, setup and hold and whether its output follows (about 3 CPU-minutes; design note "Write path: the nibbles cross from clk300 into the levelled serialiser clock with no scheme") |
| `make lane-wl CORNER=tt PDCAL=5 PUCAL=6 [SKEW=600]` | the lane's write direction clocked through write leveling's clock path (the two selects and write delay lines, the dividers on them) at the setting leveling finds for SKEW ps of skew on the corner's model, on the drawn blocks' extractions (make layout extract first; about 12 CPU-minutes at tt; design note "Write leveling: the write strobe placed against the DRAM's clock", last section) |
| `make gate-retimer-cases` | regenerates `tests/cases/gate_retimer.json` (the logic bench's retimer figures) from the retimer bench's results at tt, slow and fast (`make gate-retimer CORNER=...` first, at each) |
| `make logic-half CORNER=slow` | the logic bench's full case at half rate (every tb_byte clock twice as slow) on the model that `make half-speed` built at that corner (about 40 s); recorded under "Beyond the specification" |

`.ci/run` installs what it uses, copies `../shared/lock` into the project, builds the drawn blocks' GDS (`make
layout`) and the project's extractions (`make extract`), then runs side by side `make test`, the logic's routed
layout (`make flow`, on half the cores' threads) and `signoff run` on each configuration in `signoff/`.

## Blocks and ports

All are SPICE subcircuits in `circuits/`, one block a file, with their topology, sizes and reasons in the
file's header; the conventions are in `docs/circuit-conventions.md`. Figures are from each block's own bench
on the schematic, run by hand on 2026-12-19 (the benches named in each header), unless the column says
sign-off.

| block | ports | function | figures (schematic, block bench) |
|---|---|---|---|
| clkdiv2 | CK CKB RN Q QB VDD VSS | 600 to 300 MHz, TG master-slave toggle with keepers; RN (active low) forces only the opaque latch, through devices in series with CK or CKB | CK to Q 149-163 ps at tt; starts dividing at the first edge at tt, slow, fast; RN held at CK low or high: Q low, QB high, 0.5-45 nA; the first CK rise after the release gives Q's first rise (benches/clkdiv2_rst.sp, 2026-12-21, tt / slow / fast) |
| ser4 | D0 D1 D2 D3 CK CKB CKD CKDB Q QB VDD VSS | 4:1 latch-mux tree: 4:2 on CKD, 2:1 on both CK edges | CK to Q 154 ps, UI width error 2.5 ps pk-pk at tt; 0 errors in 156 bits at tt, slow, fast |
| pod_leg_pd | DQ G CAL0 CAL1 CAL2 CAL3 VSS | rppd (w 9.2 u, l 4.11 u) in series with a 5.28 u main NMOS (4 x 1.32 u) and 1/2/4/8 fingers of 0.8 u calibration NMOS | `make leg-range` (2026-12-20, the ideal search on one leg): codes 5 / 11 / 2 at tt / slow / fast, 206.8-209.2 / 235.3-239.6 / 292.4-297.0 ohm at 0.2 / 0.5 / 0.8 VDDQ; on the drawn leg codes 6 / 12 / 2, steps 10.1 / 6.6 / 17.0 ohm; crossings 2.62-13.22 over 45 PVT cases and 4 split supplies (design note driver-leg-code-range) |
| pod_leg_pu | DQ G CAL0 CAL1 CAL2 CAL3 VDDQ VSS | mirror with a 9.6 u main PMOS (6 x 1.6 u) and 2.14 u calibration units (gates low = on); VSS is the resistor's substrate | `make leg-range`: codes 6 / 12 / 2, 254.6-289.9 / 229.4-248.2 / 215.7-224.4 ohm; mismatch to pull-down -0.68 / -2.48 / +3.60 %; on the drawn leg codes 7 / 13 / 2, steps 9.2 / 5.6 / 21.7 ohm; crossings 2.64-13.13 |
| pod_legs (drawn) | DQ, the 70 leg gates (PU0G PU0C0..PU6C3, PD0G..PD6C3), VDDQ VSS | the leg array: seven pod_leg_pu and seven pod_leg_pd on one DQ strap; drawn (`layout/pod_legs.py`, the kit's PCells): the legs on a 17 um comb symmetric about the pad end, DQ, VDDQ and VSS on 5 um TopMetal1 (75 mA against 56 mA) | layout: DRC clean, LVS match, 3375 um^2, 500 fF of wiring (DQ 54 fF), 0.18 ohm of strap between the nearest and farthest leg (signoff/pod_legs.toml); one leg at its searched code, extracted: see the rows legs_ron_* in Results |
| pod_predrv | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3, 70 leg gates, VDD VDDQ VSS | data tree and per-leg NAND3 / NOR3 gates folding data, enable and code; pull-up gate drivers on VDDQ | 424 transistors (584 before); D to pad 311 / 303 ps at tt; off pull-up leakage at VDD 1.14 / VDDQ 1.26 within 11 % of matched supplies |
| pod_driver (level above) | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3 DQ VDD VDDQ VSS | one pod_predrv and one pod_legs | seven legs into 25 ohm at the calibrated code, on the extracted array (run CI beb71cb): 7.33 / 9.19 V/ns tt, 6.13 / 6.96 slow, 9.35 / 11.83 fast; ODT 4 legs 58.7 / 59.1 / 62.6 ohm (the former leg sizes' schematic, 2026-12-19, not rerun) |
| pad_esd (drawn) | PAD RX VDDQ VSS | the kit's bondpad (80 um, TopMetal2) and 2 kV ESD diodes (diodevdd_2kv, diodevss_2kv) on PAD, where the driver's strap lands (the label CORE: sign-off's LVS takes no second port on one net); the receivers' branch RX behind an rppd (about 199 ohm) and two small diodes (dantenna, dpantenna), the secondary protection of the slicers' and dqs_rx's gates; the ZQ pin's RX unconnected; drawn by `layout/pad_esd.py`, extracted by `layout/pad_esd_extract.py` (the kit's KLayout deck for the ESD devices) | 137.5 / 139.9 / 136.1 fF at the bond pad and 0.071 ohm to the landing (signoff/pad_esd.toml, extracted); DQ pin capacitance with the driver hi-Z 0.759 / 0.768 / 0.752 pF (bench cpin by hand, 2026-12-21) |
| zq_replica (drawn) | ZQ ZM PUCAL0..3 PDCAL0..3 PHASE SWAP EN CLK CMP VDD VDDQ VSS | ZQ (the ZQ pin, on its pad_esd's PAD) to a replica pull-down; a second pull-down replica and a pull-up replica on node M (port ZM, for the bench); every leg gate gated by its branch enable (EN and PHASE), the rppd reference's taps VL = VDDQ/2 - 0.002 VDDQ and VH = VDDQ/2 + 0.0085 VDDQ with a foot switch, two levels of transmission gates (PHASE, then SWAP) into zq_cmp with a MIM on each input, its output taken from the other latch side with SWAP = 1 (CMP keeps its sense); drawn by `layout/zq_replica.py` with the array's leg | see Results (signoff/zq_replica.toml) |
| dqs_rx | DQS_T DQS_C IBIAS EN GATE DQSR DQSU VDD VSS | NMOS pair, tail gated by EN (the receiver's enable), two inverters, a transmission gate controlled by a latch of GATE that takes GATE only while the strobe is low (an early strobe-high detector and the path's own output close it), an undriven-strobe detector; DQSU the ungated output | 237 / 239 ps (tt), 306 / 315 (slow), 197 / 192 (fast), 49-73 ps more than without the gate (benches/dqsrx_tt.sp, 2026-12-21); EN low: DQSR below 0.2 uV, tail off; the gate sweeps: see the design note "dqs_rx: a strobe gate that cuts no runt pulse" (a few-ps aperture left, pending dqs-gate-aperture) |
| gate_retimer (kit cells) | DQS_GATE CLK300 CK0 CK90 CK180 CK270 PH0 PH1 PH2 DQSU GATE GSAMP VDD VSS | the strobe gate's retimer: dqs_gate on the next clk300 edge (S1), two chains of half-period transfers onto the eight quarter phases of 600 MHz, two sg13g2_mux4_1 and an sg13g2_mux2_2 on gate_ph (GATE, to dqs_rx); the gate-training sampler, a kit flop on GATE with D = DQSU (GSAMP) | GATE 4.68 / 4.89 / 4.54 ns after dqs_gate's launching edge at gate_ph 0 (tt / slow / fast), 410.5-418.3 ps a phase; setup margin at least 399 ps; the sampler turns with DQSU 96 / 138 / 70 ps before GATE (make gate-retimer, 2026-12-21; design note "Gate retimer and sampler on transistors"; the lane's read deck keeps GATE high, pending gate-retimer) |
| dqs_dly | IN DLY0..DLY5 OUT OUTB IBIAS VDD VSS | six current-starved stages in three pairs with switched cap_cmim loads; bits 0-2 binary, 3-5 thermometer (monotonic by construction); bias mirror 1.0 u / 0.5 u long; its bias lines on MIM and 1600 um^2 gate-oxide decoupling each (no start-up drift) | step at most 15.6 / 22.8 / 15.5 ps, range 935 / 1055 / 903 ps (more than 1 UI) at tt / slow / fast, monotonic (sign-off bench `dqsdly`, reltol 1e-3); delay drift after a static strobe 1-2 ps in 80 ns (was 19-22); OUT loaded with 60 fF, four phase-detector flip-flops' D pins among them; 8 mismatch seeds at tt: step at most 19.2 ps, range 901-945 ps, all monotonic |
| vref_dac | CODE0..CODE5 EN VREF VDDQ VSS | 150-unit rppd ladder with an NMOS foot switch (EN low in idle: no current), 64:1 transmission-gate tree on VDDQ levels, six VDD-to-VDDQ level shifters, 4 pF decoupling | 0.48 to 0.90 VDDQ in 8 mV steps; code 33 = 0.840 V at tt; 40.3 uA (48 uW; the header gave the bench's two DACs' 80.6 uA until 2026-12-19); the foot switch lifts a tap by at most 0.65 mV; wake-up from idle to half a step 223-361 ns over the corners; error at either split supply within 0.01 mV of matched supplies |
| slicer | INP INN CLK Q QB VDD VSS | StrongARM with an 8/0.4 u NMOS pair and an SR latch | untrimmed offset, 16 fixed-seed samples at tt: mean +0.62 mV, sigma 8.22 mV (sign-off bench `slicer`) |
| zq_cmp | INP INN CLK Q QB VDD VSS | the ZQ comparator: StrongARM, two inverters, NOR SR latch (no memory of its last answer); drawn inside zq_replica | offset sigma from the model stage's 16-comparator mismatch deck (ospod.char.zq) |
| des2 | D CLK Q0 Q1 VDD VSS | two TG master-slave flip-flops, Q0 on CLK rising, Q1 on falling | CLK to Q 168 / 199 ps at tt |

Ports against the blocks page: dqs_dly has IBIAS (its step is C x VDD / I from a bench current, so it holds
over corners) and six code bits; pod_leg_pu has VSS (its resistor's substrate); pod_predrv has VDDQ (its
pull-up gate drivers sit on VDDQ, so that VDD and VDDQ can move apart); zq_replica has two replica
pull-down legs (design note "zq: the pull-up can't be matched against the pull-down on the ZQ pin"), EN, SWAP
(the comparator's input order, for the chopped search), ZM (node M, for the replica's own bench; open in the byte),
and its ZQ is the ZQ pin's pad_esd PAD (the pad is outside the block; its RX unconnected); its comparator is a leaf of its
own, zq_cmp (INP INN CLK Q QB VDD VSS), drawn inside zq_replica;
vref_dac has EN (both for idle: design note "Idle: what is switched off, what the exit costs, and three faults
found while building it").

## Logic

The byte's logic is synthesisable SystemVerilog in `rtl/`, one module a file (`default_nettype none`,
asynchronous active-low resets, no latches), on the blocks page's names. Clocks: clk75 (word clock) and
clk300 (4x, one source, rising edges aligned); only the gearboxes, the slip, the write FIFO's write side, the strobe
gate's registers and the read FIFO's read side use clk300, and every clk75 <-> clk300 path is a plain
one-clk300-period path (3.33 ns). The read dividers' clocks rck_r and rck_f (the strobe's domain: two inputs that
the blocks page does not list, added with the read FIFO) clock only the read FIFO's write side; the crossing is
ordered by the FIFO's fixed read latency (design note "Read FIFO: the strobe's domain into clk300 at a fixed
latency"). CKD (input ckd, the nine write ser4s' 300 MHz clock: clkdiv2 on the DQ's levelled write clock, any phase
against clk300; an input that the blocks page does not list, added with the write FIFO) clocks only the write FIFO's
read side and output register, which drive tx_nib and dbi_nib; that crossing is ordered by the write FIFO's latency,
fixed at each start (the reset and each write-leveling run) and held against a drift of CKD of more than a clk300
period either way (design note "Write path: the nibbles cross from clk300 into the levelled serialiser clock with no
scheme", section "Repaired"). The register map is in `docs/registers.md`.

| module | function |
|---|---|
| ospod_tx_gearbox | 16-bit word at 75 MHz to four nibbles at 300 MHz for ser4; word bit 0 first, nibble bit 0 = D0 |
| ospod_rx_fifo | the read FIFO: the des2 bits taken on their own divider clock's rising edge (Q0 the earlier bit of each pair), four entries a divider, write pointers held at 0 with the dividers' reset; read in clk300 from the fourth cycle after the gate's opening to three after its close, one entry a cycle, the first entry (the last burst's bits) read as ones: safe for a strobe delay D from dqs_gate's edge to a divider's first edge of 0 to 13.3 ns less 1.3 ns of read path, against 2.0 to 8.0 ns over corners, delay codes and the gate's fine phase |
| ospod_rx_gearbox | the two des2s' four bits a 300 MHz cycle (from the read FIFO) to 16-bit words; an alignment select of 16 orders (each des2's Q0/Q1 order, and four pairings of the two des2s) found by training; the word start found from the start of a read burst |
| ospod_prbs7 | PRBS7 (x^7 + x^6 + 1, as ospod.prbs) word generator, and a self-synchronising checker with a lock flag and a saturating error count; a stream of zeros never locks |
| ospod_zq_cal | chopped binary search: each side (pull-down, then pull-up against it) searched over 16 codes in four tries with the comparator's inputs in one order (SWAP 0) and exchanged (SWAP 1), the side's code between the two, (a + b + 1) >> 1, so that the comparator's own offset cancels; settle wait, synchronised comparator, time-out; a side fails and loads no code when its code between is 0 or 15 (both orders at one end: open or shorted ZQ) or its two orders lie more than 8 codes apart (no comparator offset explains it), while one order at an end is kept; short calibration: each order's code steps by at most one within 0..15 where the answer changes between adjacent codes, and fails, loading nothing, on one answer at every try of an order's window or a side's code between at 0 or 15; refused without a successful long calibration since the last failure (ZQ_STATUS) |
| ospod_train | delay-line calibration against the quarter clock phases (four kit flip-flops on the delayed strobe; H = half a UI in codes, from every same-direction change of adjacent quarters, kept in quarter codes), then delay sweep at VREF_INIT, Vref sweep, delay sweep again; a point passes when every DQ is error-free over TRAIN_BITS at some alignment select; the centre of a passing run inside the range, else a whole failing run's centre +/- H (CENTRED_FAIL), else the clipped run's centre (CLIPPED); DLYCAL_FAIL falls back to the window rule; fail when nothing passes; time-out |
| ospod_regs | register block: codes readable and overridable (the override reaches the analog port; the driver's codes only on a quiet bus, every leg enable off the cycle before and after, ZQ_STATUS.PENDING while one waits), status and failure flags, the ZQ calibration's orders' codes (ZQ_CHOP) and status (ZQ_STATUS), time-out limits, settle cycles, bits per point, leg enables, the idle request with its exit delay (IDLE), the periodic ZQ interval (ZQ_INTERVAL), write and read DBI (CTRL.WR_DBI, CTRL.RD_DBI) |
| ospod_gate | the byte's reads (rd_req), the strobe gate (dqs_gate, rd_req delayed by the trained coarse delay; gate_ph its fine phase for the analog retimer), the read dividers' reset (div_rn) and the receiver's hold; gate training at the start of TRAIN (a sweep of the gate's position, eight one-word reads a position sampled by gsamp: the first all-ones position after three all-zeros ones is the strobe's first edge, the gate placed three fine steps before it; no edge: FAIL); registers GATE, GATE_LIMITS, GATE_STATUS |
| ospod_wrlvl | write leveling: a coarse sweep of quarter-phase positions (the slip's UIs and wl_ph) at fine code 0, then the fine code (wl_dly, the write-side dqs_dly) from the position before the first 0 -> 1 turn of the DRAM's feedback (16 samples a point, the vote of the eight DQ through the read path); the edge the first of three points reading 1; STUCK0, STUCK1, NO_TURN, NOISY flagged; registers WL, WL_STATUS, WL_FOUND |
| ospod_tx_slip | every write lane's nibbles (eight DQ and DBI_n) delayed by 0 to 7 UI (write leveling's slip), one clk300 period of latency at any slip |
| ospod_tx_fifo | the write FIFO: the nine write lanes' nibbles from clk300 into CKD, four entries; the read side started by a restart (the reset, a write-leveling run) released on clk300's falling edge through two flops on CKD, so that each nibble is read 1.5 to 2.5 clk300 periods after it was written whatever CKD's phase, and a drift of CKD after the start of -(3.7 ns + b) to +(4.9 ns - b) is held (b about 0.2-0.6 ns: the release's clock to output and the first flop's setup); its latency, whole clk300 periods set at the start, is counted by write training |
| ospod_ctrl | reset -> ZQ -> training (write leveling, gate training, read training) -> framing -> mission; FAIL on any flagged failure; IDLE from mission (every code kept; every leg off, the pins on the DRAM's own termination; the strobe gate, the Vref DAC and the ZQ branch off; exit: vref_en one clock after the request, mission EXIT_WAIT + 2 = 18 clocks after it); PZQ, a short ZQ calibration every ZQ_INTERVAL x 1024 clocks of mission (3.5 ms at reset) with the data undisturbed, its new codes applied between bursts; a failed one loads nothing, and the later ones are refused until a START |
| ospod_byte | the top: eight DQ and the strobe, analog-side and user-side ports; the idle_req pin; vref_en, zq_en and zq_swap to the analog; write DBI's ninth lane (dbi_nib); read DBI's ninth lane (rx_dbi, through the read FIFO and a ninth rx gearbox framed with DQ0; beats re-inverted in mission with CTRL.RD_DBI); the leg enables: a write's LEGS.WR to two clocks after it ends, the read termination LEGS.ODT only while the strobe gate is open (training, framing, mission reads), else every leg off (the pins float on the DRAM's own termination, no current lost) |

The logic bench (`make logic`, `python -m ospod.rtl bench`, sign-off bench `logic`) runs on Icarus Verilog
13 under cocotb 2.1 (cocotb's Python runner, no cocotb Makefile). It first checks ospod_train alone on pass
tables of known shape and ospod_zq_cal alone on comparator tables of known shape (the chopped search, the short
rule's steps, flat answers, the range's ends, the refusal), then closes the loops of ospod_byte around the
model: the ZQ comparator answers from `Model.zq_cmp` in both SWAP states, the slicers' decisions come from
`Model.slicer_bits` at the Vref and delay codes, PUCAL and the ODT legs on the ports (the model at the codes in
force, `Model.at_codes`), routed to the des2 outputs at the edges of the read dividers, which the bench drives
from the DRAM's strobe through the trained gate, the delay line and the dividers' reset (the DRAM answering each
read after the case's round trip, a board of 0 to 3 ns picked from a fixed seed per case, the strobe drifting by up
to 300 ps during a burst, so that every case crosses the read FIFO at its own strobe phase), the
write receiver's from `Model.write_bits` at PDCAL and the write legs, and the phase detector's four bits from
`Model.dlycal_bits` at the delay code on the port. In every case it checks that the driver's codes never change
with a leg enable on in the cycle before or after. Cases: every `tests/cases/model_*.json`, and from each an
open ZQ resistor and ZQ shorted to VDDQ (the long calibration fails and ZQ_SHORT in FAIL is refused; the
resistor opening in mission, at the end of the model's full case: the periodic and short calibrations; the
shorted one after a START's successful long calibration: the short calibrations; each ends flagged with the
codes unchanged), a pull-up too weak, the comparator's own offset moved by +3, -3, +5 and -5
sigma (the chopped codes within one code of the offset-free comparator's), by the least whole sigmas from 5 at
which the model's search keeps an order at an end (at 15 at slow, both signs: 6 sigma; at 0 at fast: -7 sigma; the
order kept there with success, and a ZQ_SHORT from there; design note "Logic bench: the offset cases aimed at a
code range's end missed it after the legs were resized") and by +20 sigma (the orders beyond the bound of
8 codes: APART), a closed eye (read swing scaled down
until no point passes), a ZQ time-out and a training time-out; on the first model also the registers (an
override waits for a quiet bus), the write path, short ZQ calibration (and its tracking of a one-code drift) and
a Vref DAC so narrow that every code passes, idle (entry by the register and by the pin, every leg off, every
code and register kept over 2000 clocks, the exit's timing and the new burst's words error-free after it), the
periodic calibration driven through the replica's and the legs' drift over 0 to 95 degC from the model's
temperature while the bus carries read and write bursts (each step at most one code, inside 1..14, within a
code of a long search, each new code applied between bursts, every burst error-free), write DBI against its
Python twin (`ospod.rtl.dbi_encode`), read DBI on words of each DQ's own (`rd_dbi`, above) and the read FIFO at the two ends of the strobe's spread, each drifting
outward by 300 ps (`fifo_early`, `fifo_late`: every mission word in place) and a read that the DRAM never answers
once training is over (`frame_timeout`: no DQ frames, the framing ends 1,040 cycles after it began with FRAME_FAIL
and the gate closed; with the time-out taken out of a copy of ospod_ctrl the case fails); at the fast corner's model the strobe at three more phases against ck0
(T/8, T/4, 3T/8) and a stuck phase detector. Sign-off runs the bench at each corner on that corner's
models alone (`model_CORNER.json` with its derived cases, and `model_synthetic` at tt; the registers and the
narrow Vref on each corner's first model, the phases at fast), so that the three corners together run every case
once; `make logic` runs every model, `make logic CORNER=slow` one corner's. Its checks include H against the delay line's own half UI where
it was measured, and the trained delay within one code of the model's eye centre. It prints `failures`,
`checks` and `misses`: a check marked as a design limit (so far only the offset cases' "within one code" at large
offsets, where the pull-up inherits the pull-down's rounding: design note "zq: the chopped search") is listed and
counted apart, not as a failure. Each of its Icarus runs stops after the first case that fails a check (the bench
then prints the cases not run; `python -m ospod.rtl bench --all` runs them): one failure fails the row, and under
the planted fault zq_cmp_sense the bench no longer runs every case at three corners (21 CPU-s at tt against about
600).
Alignment selects: with the read FIFO each des2 pair reaches clk300 with Q0 the earlier bit (the FIFO takes it at
its own clock's rising edge), and with the read dividers reset at every opening of the trained gate (ospod_gate's
div_rn) the pairing is d = 1 at every read: every case's select is 8 (run CI 3782797, before the reset, found all
four pairings' selects 0 / 4 / 8 / 12 over the cases). The aligner keeps all sixteen and training still searches
them (a few gates); tests/test_rtl.py holds all sixteen on the aligner's Python twin, and
tests/faults/gate_no_divider_reset.patch (the dividers never reset: their power-up phase) is caught by the bench's
alignment_select (tests/test_gate.py).
Gate training (ospod_gate, design note "Gate training: the strobe gate placed in the preamble"): tb_byte's DRAM
answers each rd_req after a round trip of 18.33 ns, a board of 0 to 3 ns and the corner's strobe path to DQSU, with
its preamble, bursts, postamble and an undriven receiver's seeded glitches, and the bench models dqs_rx's gate latch,
the retimer (its transistor run's latency per phase, edge and corner), the sampler (with its setup) and the reset
dividers edge by edge; every full case checks the edge found and the trained
position against the Python twin (ospod.rtl.gate_expected), every opening in the preamble and every close in the
postamble window, no undriven edge through the gate, and the read FIFO's D; each corner's model adds gate_board_min,
gate_board_max and gate_coarse_step (ten mission bursts), tt's gate_mixed (a mixed position at the edge) and
gate_override (no sweep), and the corner's first model gate_no_strobe and gate_stuck_sampler. Run by hand on 2026-12-21 on the gate's branch (`python -m ospod.rtl bench --corner C`, tt /
slow / fast): 0 failures, 550 / 422 / 533 checks, 62 / 50 / 53 cases, 3 / 5 / 1 listed misses (the offset cases' as
before, and gate_bursts_every_word_delivered at each corner: a burst's last four line bits, since read from the
des2 outputs after the gate's close, rtl/ospod_rx_fifo.sv), 425 / 410 / 477 s (two corners at a time on a shared
machine); with write leveling, read DBI and that repair together (by hand on 2026-12-21, `python -m ospod.rtl bench
--corner C` on tests/cases/model_*.json, the three corners, the flow and the tests side by side on eight cores): 0
failures, 650 / 479 / 594 checks, 4 / 5 / 1 listed misses (the offset cases' and wl_skew_beyond_range_flagged),
577 / 486 / 550 s; over the corner models' cases every opening at least 845 / 843 / 859 ps after
the preamble's start and 457 / 428 / 427 ps before the first edge, every close at least 706 / 586 / 680 ps after the
burst's last rising edge and 622 / 240 / 134 ps before the postamble's end (with the cases' drift of up to 300 ps),
D 2.36-6.56 / 2.92-7.40 / 2.02-6.56 ns.
The Vref DAC's settling: the bench takes a new Vref code's decisions only once the code has been held 16 ns (a
one-code step) or 361 ns (more: the largest of vref_dac's measured 357 ns from code 34 to 0 at tt and 223 to 361 ns
in its wake-up over the corners; steps at slow and fast were not measured), and ospod_train waits TRAIN_SETTLE
cycles after a point's change (16 at reset, 213 ns) and four times that at each sweep's first point, which follows
a jump of the swept code (853 ns at reset; the short cases' 8 give 107 and 427 ns). tests/test_train_settle.py:
TRAIN_SETTLE 8 trains as the model says, 2 (107 ns at a first point) is caught (the last delay sweep's first points
measured at Vref 63).
Each DQ in its own place: the framing finds a burst's start from the seed, so every DQ starts its bursts with the
same bits; the bench's DRAM starts DQ i's burst one word a DQ later (a longer preamble of ones), so that the eight
DQ carry different words at any one time, and each full case checks that every DQ's first word comes i words after
DQ0's (`mission_dq_in_place`). tests/test_dq_in_place.py plants a miswire (tests/faults/dq_swap_rx_fifo.patch,
DQ2's and DQ3's bits swapped at the read FIFO) on a copy of rtl/: every word is still PRBS7, and that check alone
fails. Distinct contents on each DQ: after mission, tb_byte's DRAM sends bursts from word tables per lane (the
case `rd_dbi`), whose random words show the same miswire by the words themselves (`rd_dbi_dq_in_place`); the
framing burst and training keep PRBS7 from the seed.
`make lint` runs `verilator --lint-only -Wall` on rtl/ and fails on any warning (tests/test_lint.py runs it).
In run CI 75af808 the bench at tt, slow and fast: 0 failures, 358 / 297 / 388 checks, 55 / 45 / 48 cases, 2 / 4 / 0
listed misses (model_synthetic's +5 and -5 sigma at tt; model_slow's +5, -5, +6 and -6 sigma), 237 / 239 / 263 s.
With the case `rd_dbi` added (one a corner), the bench at tt by hand on 2026-12-21: 0 failures, 366 checks, 56
cases, the same 2 listed misses, 207 s; slow and fast not run with it. With the write FIFO (its case txfifo at
each corner: CKD over a whole clk300 period in eight phases, then drifted with no restart; by hand on 2026-12-22,
two cores a corner beside the flow): 0 failures, 785 / 566 / 689 checks, 71 / 57 / 60 cases, 2 / 4 / 0 listed
misses, 6.5 / 5.0 / 6.1 minutes and 755 / 550 / 614 CPU-s at tt / slow / fast (design note "Write path: the
nibbles cross from clk300 into the levelled serialiser clock with no scheme", section "Repaired").
`ospod.rtl.find_codes(model_json, folder)` and `find_zq(model_json, folder)` give the codes the RTL finds
on a model (used by the corner, ron and slew benches).

Through the kit's stock OpenROAD flow: see "The logic's layout" in Results (cells, area, slacks, time).
Not built: deskew across DQ (each DQ has its own valid; the DBI_n lane takes DQ0's framing).

## What is bench, not IP

Quadrature 600 MHz clocks (sines squared by two kit inverters, the clock tree's last buffers), the two
50 uA bias currents, the PWL stimulus (nibbles into the kit flip-flops on the transmit side, standing for the
gearbox's output register; the DRAM's data and strobe on the receive side), the supplies, the channel
(`bench/channel.sp`, generated by `ospod/channel.py`), the DRAM end (`bench/dram.sp`: 40 ohm drive, 60 ohm
termination to its own VDDQ source, 1.4 pF), the DRAM's write receiver (in `ospod/lane.py`: it samples each
DQ pin at every crossing of DQS_T - DQS_C against a bench VrefDQ of 0.7 VDDQ) and the board's 240 ohm on
ZQ. The static codes and enables are tied to the slice's supply or ground in the lane deck, as the
register block's outputs would be; in the read deck the ODT legs' static gates come from kit tie cells
instead of their pre-drivers (the slicer input moves by at most 0.67 mV, design note "Lane: the static ODT pre-driver as tie cells").
Every IP block between them is transistors: no behavioural or ideal element stands in or between them,
apart from the estimated wire-load capacitors of the blocks that are not drawn (the drawn leg array,
pod_legs, is simulated from its extraction under sign-off) and the pad's estimated capacitance and wire
resistance, since the kit's bond pad model is empty. In the logic bench the analog side is the model, not transistors;
the transistor lane runs on the codes that bench's logic found.

The channel's 200 fF at each end are its own pad and ESD capacitance (package side); the controller's
`pad_esd` (drawn: the kit's ESD diodes and bond pad, 137.5 fF extracted at tt) and the driver's drains are on top of them,
which is the pessimistic reading.

## Design notes

Each design failure met on the way has a short note in `docs/design-notes/` with its cause and fix.

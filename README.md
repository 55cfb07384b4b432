# ospod

ospod is the data-byte slice of a DDR4-style DRAM interface for an SoC on IHP SG13G2: eight DQ pins and a
differential strobe at 1.2 Gb/s per pin in pseudo-open-drain (POD) signalling, VDD = VDDQ = 1.2 V +/-5 %,
0 to 95 degC, with an idle state that keeps every trained code. Its circuits are hand-written SPICE on the
kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors; its logic will be SystemVerilog on
sg13g2_stdcell; its model and scripts are Python with numpy and scipy. The point is energy per bit, counted
with the DC current that the far-end POD termination burns on every zero. ngspice carries the strobe and two
DQ bits as transistors through pads, channel and the DRAM bench model; the logic and the model carry eight.

**State (this issue):** the whole lane, every data-path block as first-cut transistors, carries PRBS7 through
pads and channel, write and read, error-free at the typical corner and, with the typical codes, at the slow
and fast corners too (a short run: 338 to 354 bits a direction). ZQ calibration, training, the logic, the
model and layout are not built yet; what is open is listed below and in `signoff/pending`.

## Block diagram

```
 write  nibbles -> [kit flip-flops on CKD] -> [ser4: 4:2 on CKD 300 MHz (clkdiv2), 2:1 on CK 600 MHz]
        -> [pod_driver: pod_predrv + 7 pod_leg_pu + 7 pod_leg_pd, 6 legs = 40 ohm] -> [pad_esd]
        -> channel (40 ohm, 3 dB at 600 MHz) -> DRAM end (60 ohm to VDDQ, 1.4 pF; write receiver on DQS)
 DQS    1010 (kit tie cells) -> [ser4 on CK90/CK270 (own clkdiv2)] -> Q/QB -> [pod_driver] x2 -> DQS_T/DQS_C
 read   DRAM (40 ohm, edge-aligned DQS) -> channel -> [pad_esd] -> [pod_driver as 60 ohm ODT: 4 pull-up legs]
        -> [slicer x2: rise / fall of the delayed strobe, against vref_dac] -> [des2 x2] -> 4 x 300 Mb/s
 strobe DQS_T/DQS_C -> [dqs_rx] -> [dqs_dly, code DLY] -> OUT / OUTB -> slicer clocks, [clkdiv2] x2 -> des2 clocks
 bench  quadrature 600 MHz clocks, two 50 uA bias currents, PWL stimulus, channel, DRAM end (not IP)
```

## Results

Run named **CI f30a8f2**: `.ci/run` on a clean clone of commit f30a8f2 with an empty HOME, 2026-12-18 23:58 UTC.
Its sign-off ended SIGNOFF FAIL only because a pending row (read errors) had come to cover nothing; with
that row removed, `.ci/run` on a clean clone of commit ba78aac (2026-12-19 00:33 UTC) printed the same lane
figures at every corner and ended **SIGNOFF OPEN** (everything that fails is on the pending list), exit 0:
**not signed off**; only SIGNOFF PASS is. The whole `.ci/run` took about 33 minutes on 8 cores.
Every lane figure is from transistor schematics (no layout exists yet), simulated in ngspice at the locked
corners: tt (tt, 1.2 V, 27 degC), slow (ss, 1.14 V, 95 degC, wcs passives), fast (ff, 1.26 V, 0 degC, bcs
passives). Bits are compared after 24 settling UI; a short run proves no low error rate.

| row | limit | figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| prbs_tt_write_errors | 0 | 0 errors in 348 bits (DQ0 + DQ1) | tt | schematic, lane | CI f30a8f2 | met |
| prbs_tt_read_errors | 0 | 0 errors in 340 bits | tt | schematic, lane | CI f30a8f2 | met |
| prbs_write_errors | 0 | 0 at tt, slow, fast (348, 354, 352 bits) | all | schematic, lane | CI f30a8f2 | met |
| prbs_read_errors | 0 | 0 at tt, slow, fast (340, 338, 338 bits) | all | schematic, lane | CI f30a8f2 | met, but with the typical delay code the strobe sits 403 ps (slow) and 325 ps (fast) from the eye centre, close to the data edges: no margin until training |
| prbs_write_bits | >= 254 | 348 (least of 348 / 354 / 352) | all | schematic, lane | CI f30a8f2 | met |
| prbs_read_bits | >= 254 | 338 (least of 340 / 338 / 338) | all | schematic, lane | CI f30a8f2 | met |
| ron_pd_0p2 / 0p5 / 0p8 | 144-264 / 216-264 / 216-336 ohm | 212.6 / 246.9 / 313.1 ohm at code 7 | tt | schematic, `benches/ron_leg.sp` by hand | block bench | pending: the row is after ZQ and extracted; no layout, no ZQ yet |
| ron_pu_0p2 / 0p5 / 0p8 | 216-336 / 216-264 / 144-264 ohm | 272.6 / 239.1 / 220.6 ohm at code 7 | tt | schematic, `benches/ron_leg.sp` by hand | block bench | pending: as above |
| ron_mismatch | +/-10 % | -3.2 % | tt | schematic, block bench | block bench | pending: as above |
| slew_rise / slew_fall | >= 2.5 V/ns | 6.0 / 8.2 V/ns (tt), 4.7 / 7.5 V/ns (slow) | tt, slow | schematic, `benches/slew_7leg.sp` by hand | block bench | pending: the row is extracted; no layout yet |
| dqs_delay_step | <= 26 ps | 23.1 / 24.9 / 21.7 ps | tt / slow / fast | schematic, `benches/dqsdly_tt.sp` by hand | block bench | pending: no dqsdly bench in the sign-off configuration yet |
| dqs_delay_range | >= 625 ps | 695 / 730 / 629 ps | tt / slow / fast | schematic, block bench | block bench | pending: as above |
| dqs_delay_monotonic | 0 | 0 | tt / slow / fast | schematic, block bench | block bench | pending: as above |
| read_eye_height | >= 250 mV | 512.7 mV (worst, fast); 552.7 tt, 592.6 slow | all | schematic, lane | CI f30a8f2 | met, with Vref fixed at code 33 (no Vref training yet; the height is the inner eye, which does not depend on Vref) |
| read_eye_width | >= 0.55 UI | 0.909 UI (worst, fast); 0.952 tt, 0.948 slow | all | schematic, lane | CI f30a8f2 | met, at the fixed Vref |
| write_energy | <= 21 pJ/bit | 9.08 pJ/bit: 7.05 the DQ slice with its far termination, 2.03 an eighth of the strobe and clock slice | tt | schematic, lane | CI f30a8f2 | met |
| idle_exit | <= 32 word clocks | none | | | | pending: the model and the idle logic are not built |
| model_eye_height_agreement | <= 20 % | none | | | | pending: the peak-distortion model is not built |
| model_eye_width_agreement | <= 20 % | none | | | | pending: as above |
| slicer_offset | +/-30 mV (mean -/+ 3 sigma, 16 samples) | -15.8 / +16.1 mV | tt | schematic, `benches/slicer_mc.sp` by hand, 16 fixed-seed samples | block bench | pending: no slicer bench in the sign-off configuration yet |
| logic_bench_failures, logic_bench_checks | 0, >= 1 | none | | | | pending: the logic is not written |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0 ns, >= 0 ns, 0 | none | | | | pending: the logic and its flow are not built |
| dq_pin_capacitance (stretch) | <= 2.1 pF | 0.72 pF (driver hi-Z, pad and ESD) | tt | schematic, `benches/cpin_dq.sp` by hand | block bench | not measured by sign-off (no cpin bench yet); the row is extracted |
| timing_margin_1e12 (stretch) | >= 0.25 UI | none | | | | not measured: the model is not built |

Also printed by the lane (for the record, not rows): write eye at the DRAM pin 545 / 426 / 630 mV and
0.91 / 0.76 / 0.96 UI at tt / slow / fast; write energy 6.96 pJ/bit at slow and 10.88 pJ/bit at fast;
the delayed strobe 7.8 ps before the eye centre at tt. Block-bench figures were run by hand on 2026-12-18
on the schematics as committed, except the strobe delay line's, which was run before its load cell took a
count parameter; codes 15, 16 and 17 run again after that change give the same delays (design note
"dqs_dly: binary load weights lost under the sign-off netlist").

Plots (small PNGs, each naming its source and run): `docs/plots/channel_loss.png` (the channel model:
its equations and ngspice's .ac; `make channel`), `docs/plots/eye_write_tt.png` and
`docs/plots/eye_read_tt.png` (the lane at tt, run CI f30a8f2; `make plots RUN=...`).

![channel loss](docs/plots/channel_loss.png)
![write eye](docs/plots/eye_write_tt.png)
![read eye](docs/plots/eye_read_tt.png)


## Tools the project needs

- `signoff` (on this machine's PATH) is the project's sign-off: `signoff run signoff/ospod.toml`. Its last
  line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list (`signoff/pending`); that is this project's state until every row is met.
- ngspice 45 (with the kit's OSDI models), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv.
  `make setup` makes `.venv` with numpy, scipy, matplotlib and pytest from the package registry. All
  packages that the specification names are served; none was replaced.

## Commands

| command | what it does |
|---|---|
| `make lane` | the main job: the lane at the typical corner, write and read, printing errors and bit counts (two ngspice runs side by side, about 26 minutes each on this machine); `make lane CORNER=slow` for another corner |
| `make test` | the project's own tests (measurements, channel model against an FFT of its S21, lane helpers, PRBS) |
| `make signoff` | `signoff run signoff/ospod.toml`, every check at every corner |
| `make channel` | regenerates `bench/channel.sp` and `docs/plots/channel_loss.png` |
| `make plots RUN=folder` | the eye plots from a lane run folder |
| `make lane-all` | the lane at every corner, one after another (a longer sweep) |

`.ci/run` installs what it uses, copies `../shared/lock` into the project, runs `make test` and
`signoff run` on each configuration in `signoff/`.

## Blocks and ports

All are SPICE subcircuits in `circuits/`, one block a file, with their topology, sizes and reasons in the
file's header; the conventions are in `docs/circuit-conventions.md`. Figures in this table are from each
block's own bench in `benches/` on the schematic, run by hand (not by sign-off) on 2026-12-18.

| block | ports | function | first-cut figures (schematic, block bench) |
|---|---|---|---|
| clkdiv2 | CK CKB Q QB VDD VSS | 600 to 300 MHz, TG master-slave toggle with keepers | CK to Q 149-163 ps at tt; starts dividing at the first edge at tt, slow, fast |
| ser4 | D0 D1 D2 D3 CK CKB CKD CKDB Q QB VDD VSS | 4:1 latch-mux tree: 4:2 on CKD, 2:1 on both CK edges | CK to Q 154 ps, UI width error 2.5 ps pk-pk at tt; 0 errors in 156 bits at tt, slow, fast |
| pod_leg_pd | DQ G CAL0 CAL1 CAL2 CAL3 VSS | rppd (w 18 u, l 8.3 u) in series with a 1.8 u NMOS and 1/2/4/8 u calibration NMOS | code 7 at tt: 212.6 / 246.9 / 313.1 ohm at 0.2 / 0.5 / 0.8 VDDQ |
| pod_leg_pu | DQ G CAL0 CAL1 CAL2 CAL3 VDDQ VSS | mirror with 4.5 u and 2.5/5/10/20 u PMOS (gates low = on); VSS is the resistor's substrate | code 7 at tt: 272.6 / 239.1 / 220.6 ohm; mismatch to pull-down -3.2 % at 0.5 VDDQ |
| pod_predrv | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3, 70 leg gates, VDD VSS | data tree and per-leg NAND2 / NOR2 gating with the static enables and codes | D input 3.6 fF; D to pad 326 / 321 ps at tt |
| pod_driver (level above) | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3 DQ VDD VDDQ VSS | one pod_predrv, seven pull-up and seven pull-down legs | seven legs into 25 ohm: 6.0 / 8.2 V/ns at tt, 4.7 / 7.5 V/ns at slow; ODT 119.6 / 59.8 / 39.9 ohm |
| pad_esd | PAD CORE VDDQ VSS | kit ESD diodes (diodevdd_2kv, diodevss_2kv), estimated 80 fF pad and 0.5 ohm | DQ pin capacitance with the driver hi-Z: 0.72 pF at tt |
| dqs_rx | DQS_T DQS_C IBIAS DQSR VDD VSS | NMOS pair, 200 uA tail from IBIAS, two inverters | 184 / 181 ps, duty-cycle distortion 2.2 ps at tt (ideal POD-level input) |
| dqs_dly | IN DLY0..DLY4 OUT OUTB IBIAS VDD VSS | four current-starved stages with switched cap_cmim loads, bias from IBIAS | step at most 23.1 / 24.9 / 21.7 ps, range 695 / 730 / 629 ps at tt / slow / fast, monotonic |
| vref_dac | CODE0..CODE5 VREF VDDQ VSS | 150-unit rppd ladder, 64:1 transmission-gate tree, 4 pF decoupling | 0.48 to 0.90 VDDQ in 8 mV steps; code 33 = 0.840 V; 81 uA |
| slicer | INP INN CLK Q QB VDD VSS | StrongARM with an 8/0.4 u NMOS pair and an SR latch | tcq 317 / 392 ps at 10 mV; untrimmed offset mean -/+ 3 sigma -15.8 / +16.1 mV (16 fixed-seed samples, tt) |
| des2 | D CLK Q0 Q1 VDD VSS | two TG master-slave flip-flops, Q0 on CLK rising, Q1 on falling | CLK to Q 168 / 199 ps at tt |

The data path has no block that the blocks page lists and the lane leaves out, except zq_replica (ZQ calibration,
next issue). The strobe delay line takes a bias pin (IBIAS), which the blocks page did not list: its step is
set by C x VDD / I with a bench current, so that it holds at every corner.


## Fixed codes (this issue)

The codes that the logic will find (next issue) are fixed inputs here, tied in the lane deck (`ospod/lane.py`, `Codes`):

| code | value | how it was chosen |
|---|---|---|
| PDCAL, PUCAL | 7, 7 | `benches/ron_leg.sp` at tt: the codes whose leg is closest to 240 ohm at 0.5 VDDQ (246.9 and 239.1 ohm); the slow and fast corners want 12/11 and 5/4, so the lane at those corners runs off-calibration until ZQ exists |
| write legs | 6 pull-up and 6 pull-down (40 ohm) | the specification's 40 ohm drive, matched to the 40 ohm trace |
| read ODT | 4 pull-up legs (60 ohm) | 0.72 V of swing against the DRAM's 40 ohm, against 0.6 V with 40 ohm ODT |
| DLY | 17 | a lane read at tt with code 18 put the delayed strobe 15 ps after the eye centre at the slicer input; the step is about 23 ps, so 17 is the nearest code; run CI f30a8f2 measured it 7.8 ps before the centre |
| VREF | 33 | `benches/vref_tt.sp` at tt: 0.840 V = 0.70 VDDQ, the middle of the 40 ohm against 60 ohm swing |
| DRAM VrefDQ (bench) | 0.7 VDDQ | the same middle, for the DRAM's write receiver |


## What is bench, not IP

Quadrature 600 MHz clocks (ideal PULSE sources, 40 ps edges), the 50 uA bias current, the PWL stimulus
(nibbles into the kit flip-flops on the transmit side; the DRAM's data and strobe on the receive side),
the supplies, the channel (`bench/channel.sp`, generated by `ospod/channel.py`), the DRAM end
(`bench/dram.sp`: 40 ohm drive, 60 ohm termination to its own VDDQ source, 1.4 pF) and the DRAM's write
receiver (in `ospod/lane.py`: it samples each DQ pin at every crossing of DQS_T - DQS_C against a bench
VrefDQ of 0.7 VDDQ, the middle of the 40 ohm against 60 ohm swing). The static codes and enables are tied
to the slice's supply or ground in the lane deck, as a register's outputs would be. Every IP block between
them is transistors: no behavioural or ideal element stands in or between them, apart from the estimated
wire-load capacitors (and the pad's estimated capacitance and wire resistance, since the kit's bond pad
model is empty).

The channel's 200 fF at each end are its own pad and ESD capacitance (package side); the controller's
`pad_esd` (kit ESD diodes and an estimated 80 fF bond pad) and the driver's drains are on top of them,
which is the pessimistic reading.

## Design notes

Each design failure met on the way has a short note in `docs/design-notes/` with its cause and fix.

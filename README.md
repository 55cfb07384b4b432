# ospod

ospod is the data-byte slice of a DDR4-style DRAM interface for an SoC on IHP SG13G2: eight DQ pins and a
differential strobe at 1.2 Gb/s per pin in pseudo-open-drain (POD) signalling, VDD = VDDQ = 1.2 V +/-5 %,
0 to 95 degC, with an idle state that keeps every trained code. Its circuits are hand-written SPICE on the
kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors; its logic is SystemVerilog for
sg13g2_stdcell; its model and scripts are Python with numpy and scipy. The point is energy per bit, counted
with the DC current that the far-end POD termination burns on every zero. ngspice carries the strobe and two
DQ bits as transistors through pads, channel and the DRAM bench model; the logic and the model carry eight.

**State:** the whole specification is built. The lane trains itself and carries PRBS7 error-free at every
corner on the codes that the logic found on the model; the leg array is drawn and signed off alone
(`signoff/pod_legs.toml`: SIGNOFF PASS); idle keeps every trained code, and its exit is back to error-free
data in 18 word clocks at every corner (model, with the Vref DAC's wake-up from its transistor bench; limit 32);
a periodic short ZQ calibration tracks drift; the logic goes through the kit's stock OpenROAD flow, routed with
no violation, setup and hold met; the datasheet is generated from sign-off's own output (`docs/datasheet.md`).
In run CI b42df22 every row of the specification is met and both configurations end **SIGNOFF PASS**. The whole
CI took 44.2 minutes on 8 cores (aim 45) and about 227 CPU-minutes, over the aim of 150 CPU-minutes, which
the rows' own cost puts out of reach (pending, ci-budget); held to two cores it took 101 minutes, inside CI's 120.
Beyond the specification: write data-bus inversion in the logic and a half-speed mode (600 Mb/s, retrained,
error-free on the transistor lane at tt); write leveling and read DBI are not built. Everything open is listed below and in `signoff/pending`.

## Block diagram

```
 write  16-bit words (75 MHz) -> [ospod_tx_gearbox] -> nibbles (300 MHz) -> [kit flip-flops on CKD]
        -> [ser4: 4:2 on CKD 300 MHz (clkdiv2), 2:1 on CK 600 MHz] -> [pod_driver: pod_predrv + pod_legs
        (7 pod_leg_pu + 7 pod_leg_pd, drawn), 6 legs = 40 ohm] -> [pad_esd] -> channel (40 ohm, 3 dB at 600 MHz)
        -> DRAM end (60 ohm to VDDQ, 1.4 pF; write receiver on DQS)
 DQS    1010 (kit tie cells) -> [ser4 on CK90/CK270 (own clkdiv2)] -> Q/QB -> [pod_driver] x2 -> DQS_T/DQS_C
 read   DRAM (40 ohm, edge-aligned DQS) -> channel -> [pad_esd] -> pull-up legs as 60 ohm ODT (4 legs)
        -> [slicer x2: rise / fall of the delayed strobe, against vref_dac] -> [des2 x2] -> 4 x 300 Mb/s
        -> [ospod_rx_gearbox: alignment found by training] -> 16-bit words (75 MHz)
 strobe DQS_T/DQS_C -> [dqs_rx, EN = strobe gate] -> [dqs_dly, 6-bit code] -> OUT / OUTB -> slicer clocks,
        [clkdiv2] x2 -> des2 clocks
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

Run named **CI b42df22**: `.ci/run` on a clean clone of commit b42df22 with `../shared` beside it and an
empty HOME, 2026-12-19 20:46-21:30 UTC on this 8-core machine, with nothing else running. Tests: 601 passed.
The logic's flow built in 7.5 minutes (26 CPU-minutes, eight threads). `signoff run signoff/ospod.toml` ended
**SIGNOFF PASS**: spec 30 of 30 items passed, faults 4 of 4 caught, lock passed. `signoff run
signoff/pod_legs.toml` ended **SIGNOFF PASS** (lock, drc, lvs, pex, the two legs rows at every corner, its
layout fault caught). The whole `.ci/run` took 44.2 minutes (spec 28.8, faults 5.8) and about 227 CPU-minutes
(the machine's busy time over the run), with at most 4.0 GB of memory in use on the machine: the 45-minute aim
is met on this run, the 150 CPU-minute aim is not (see "What it costs" below). The commits after it change
only what sign-off does not run: the datasheet's and the eye plots' generators (their labels: the plots' titles
now name the extracted leg array) with their tests, the datasheet and plots made from this run, the README and
pending's ci-budget line. Run CI 6f43720 (the same on a clean clone of commit 6f43720, which holds those
changes, 23:16-00:00 UTC, nothing else running) confirmed it: 604 tests passed, both configurations SIGNOFF
PASS, every row's figure equal to run CI b42df22's, 44.1 minutes and about 241 CPU-minutes (busy time; the
flow 6.2 minutes and 22 CPU-minutes), at most 3.8 GB in use.
Earlier runs: CI 1760552 (the same figures but the flow's setup slack, -0.022 ns on the RTL before commit
ea2d10a's tidy; 47.5 minutes, about 264 CPU-minutes), CI 3a07701, CI 1661782, CI 3eac7b6 and CI 8afa51e,
superseded.
After these runs the driver legs' FETs were resized so that the ZQ search ends inside codes 2..13 in every
supply, temperature and process case (design note "driver: the legs' code range over supply, temperature and
process"): the rows below are still run CI b42df22's, on the former legs; on the new legs only
`signoff run signoff/pod_legs.toml` (by hand, 2026-12-20: SIGNOFF PASS) and `make leg-range` have been run.

Every figure is from transistors or from the model, as the source column says, simulated in ngspice at the
locked corners: tt (tt, 1.2 V, 27 degC), slow (ss, 1.14 V, 95 degC, wcs passives), fast (ff, 1.26 V, 0 degC,
bcs passives). **Extracted** means: the drawn leg array (pod_legs) is simulated from its extraction
(`signoff/pod_legs.toml`'s layout, wire resistance included) inside the bench, and every other block from its
schematic with estimated wire loads (which is why sign-off labels such rows "met on the schematic": pending
line undrawn-blocks). The lane and the model's step benches run on the trapezoidal rule at a 20 ps largest
step (design note "Lane: ngspice held to a 4-6 ps step"). The lane launches 168 PRBS7 bits a pin and
compares the bits after 24 settling UI; a short run proves no low error rate. The model's figures are
estimates: its bathtub assumes 30 ps peak-to-peak deterministic jitter (dual Dirac) and a random jitter of 3
ps rms (assumed, not sized from .noise).

| row | limit | figure (tt / slow / fast unless said) | source | status |
|---|---|---|---|---|
| prbs_tt_write_errors | 0 | 0 errors in 300 bits (DQ0 + DQ1) at tt | lane: transistors, extracted leg array | met |
| prbs_tt_read_errors | 0 | 0 errors in 292 bits at tt | lane, extracted leg array | met |
| prbs_write_errors | 0 | 0 / 0 / 0 (300 / 306 / 304 bits) | lane, extracted leg array | met, on the codes the logic found |
| prbs_read_errors | 0 | 0 / 0 / 0 (292 / 292 / 292 bits) | lane, extracted leg array (its ODT) | met, on the codes the logic found |
| prbs_write_bits | >= 254 | 300 (least of 300 / 306 / 304) | lane | met |
| prbs_read_bits | >= 254 | 292 (least of the three) | lane | met |
| ron_pd_0p2 / 0p5 / 0p8 | 144-264 / 216-264 / 216-336 ohm | 214.1 / 244.7 / 306.2 (tt), 215.2 / 242.5 / 301.5 (slow), 223.3 / 256.6 / 318.4 (fast) | bench `ron`: leg 6 of the extracted array at the logic's code (replica schematic) | met after extraction |
| ron_pu_0p2 / 0p5 / 0p8 | 216-336 / 216-264 / 144-264 ohm | 271.0 / 239.0 / 221.5 (tt), 269.1 / 240.3 / 224.7 (slow), 299.0 / 255.9 / 231.5 (fast) | bench `ron`, extracted array | met after extraction |
| ron_mismatch | +/-10 % | -2.38 / -0.95 / -0.26 % | bench `ron`, extracted array | met after extraction |
| slew_rise / slew_fall | >= 2.5 V/ns | 7.33 / 9.53 (tt), 5.52 / 7.01 (slow), 9.00 / 12.30 (fast) | bench `slew`: pod_driver (schematic pre-driver, extracted array) into 25 ohm | met after extraction |
| dqs_delay_step | <= 26 ps | 15.6 / 22.8 / 15.5 ps | schematic, bench `dqsdly` | met |
| dqs_delay_range | >= 625 ps | 935.3 / 1055.3 / 902.6 ps | schematic, bench `dqsdly` | met |
| dqs_delay_monotonic | 0 | 0 / 0 / 0 | schematic, bench `dqsdly` | met (thermometer upper bits: monotonic by construction) |
| read_eye_height | >= 250 mV | 487.0 / 459.5 / 528.6 mV | lane, at the trained Vref, extracted leg array | met |
| read_eye_width | >= 0.55 UI | 0.939 / 0.923 / 0.937 UI | lane, at the trained Vref | met |
| write_energy | <= 21 pJ/bit | 9.02 pJ/bit at tt: 7.01 the DQ slice with its far termination, 2.01 an eighth of the strobe and clock slice (8.23 slow, 9.65 fast, for the record) | lane, extracted leg array | met |
| idle_exit | <= 32 word clocks | 18 / 18 / 18 (the logic's exit binds; the Vref DAC alone 4 / 5 / 3) | model, the Vref DAC's wake-up from its transistor bench at the corner (ospod.char.idle) | met |
| model_eye_height_agreement | <= 20 % | 2.5 / 2.2 / 2.1 % (model 474.6 / 449.2 / 517.6 mV against 487.0 / 459.5 / 528.6) | model against lane, both on the extracted array | met |
| model_eye_width_agreement | <= 20 % | 2.4 / 1.8 / 2.3 % (model 0.916 / 0.907 / 0.915 UI) | model against lane | met |
| slicer_offset | +/-30 mV, mean -/+ 3 sigma, 16 samples | -24.0 / +25.3 mV (mean +0.62, sigma 8.22 mV) at tt | schematic, bench `slicer`, 16 fixed-seed mismatch samples | met |
| logic_bench_failures | 0 | 0 / 0 / 0 | logic bench on each corner's model (41 / 34 / 38 cases, idle, periodic ZQ and DBI among them) | met |
| logic_bench_checks | >= 1 | 187 / 151 / 236 | logic bench | met |
| flow_setup_slack | >= 0 ns | +0.132 ns (slow library; fast +1.764) | the routed logic, timed at the kit's slow and fast Liberty one at a time, 5 % derate (bench `flow`) | met |
| flow_hold_slack | >= 0 ns | +0.037 ns (fast; slow +0.204) | bench `flow` | met |
| flow_violations | 0 | 0 | the detailed router's report (bench `flow`) | met |
| dq_pin_capacitance (stretch) | <= 2.1 pF | 0.724 / 0.733 / 0.719 pF (driver hi-Z, pad and ESD; 0.537 / 0.544 / 0.533 on the schematic legs) | bench `cpin`, extracted array | met after extraction |
| timing_margin_1e12 (stretch) | >= 0.25 UI | 0.786 / 0.774 / 0.787 UI | model estimate: DJ 30 ps pk-pk (dual Dirac), RJ sigma 3 ps assumed (not sized from .noise) | met, as an estimate |
| legs_ron_pd_0p5 (pod_legs.toml) | 216-264 ohm | 244.8 / 242.5 / 240.6 ohm (the worst of the seven legs, each at its own code searched against the bench 240 ohm) | bench `legs`, extracted array | met |
| legs_ron_pu_0p5 (pod_legs.toml) | 216-264 ohm | 250.6 / 246.8 / 256.0 ohm | bench `legs`, extracted array | met |

Codes the logic found on the model, per corner (run CI b42df22; the same in `model` and `lane`):

| corner | PDCAL | PUCAL | VREF | DLY | H (half a UI, codes) | how the delay was centred | strobe from the eye centre: model / lane DQ0 (rise, fall) / lane DQ1 |
|---|---|---|---|---|---|---|---|
| tt | 5 | 6 | 32 | 25 | 28 | a whole failing region's centre - H | -3.3 ps / -3.1 (-0.6, -6.2) / -2.5 ps |
| slow | 12 | 12 | 32 | 38 | 25 | the passing window's centre (inside the range) | -0.7 ps / -1.8 (+8.7, -11.6) / +0.3 ps |
| fast | 1 | 1 | 31 | 49 | 29 | a whole failing region's centre + H | -3.2 ps / -5.4 (-1.3, -9.3) / -4.0 ps |

A delay step is 15.2 / 16.7 / 14.6 ps (mean, tt / slow / fast): the strobe sits within a step of the eye
centre at every corner, on the model and on the transistor lane, and the two agree within 2.2 ps. The
model's offset is (left - right) / 2 of its peak-distortion eye at the code; the lane's the same on the
transistor eye, each slicer against its own eye. Before the delay line's bias lines got their gate-oxide
decoupling the fast corner sampled 31.7 ps late (run CI 3eac7b6; design note "Strobe path: the delay drifts
for about 40 ns after the strobe starts (closed in dqs_dly)"); in run CI 1661782 (schematic legs) the
strobe sat +12.4 / -1.4 / +10.3 ps from the eye centre.

PDCAL and PUCAL come from ospod_zq_cal's four tries a side on the model of zq_replica (the replica's
target sits 0.0085 VDDQ below VDDQ/2, so that the one-sided search lands within half a step of 240 ohm:
design note "zq: the comparator's reference a fraction of a step below VDDQ/2, and its sign in each phase").
The replica keeps its own schematic legs, so the drawn legs sit up to 7 % above 240 ohm at the codes it finds
(pull-down 256.6 and pull-up 255.9 ohm at fast, against 247.8 and 250.2 on the schematic legs and a limit of
264). At fast the codes are 1 / 1, one step above code 0. Since run CI b42df22 the search is chopped (each
side searched with the comparator's inputs in both orders, the code between: design note "zq: the chopped
search"); on this branch's model cases, whose comparator figures are stand-ins until `make model-cases`
regenerates them, the logic finds 5 / 6 at tt, 12 / 13 at slow and 2 / 2 at fast (`make logic`, not a sign-off
run).
Write legs (6, 40 ohm) and read ODT (4 pull-up legs, 60 ohm) are register settings, not trained; since run
CI b42df22 the ODT is on only while the byte reads (the strobe gate open), and the driver's codes change only on
a quiet bus (design note "Driver codes changed mid-burst, and a read termination that was never off").

**Idle and its exit** (run CI b42df22, bench `model`; design note "Idle: what is switched off, what the exit
costs, and three faults found while building it"). In idle the driver was a read termination in that run
(since then every leg is off in idle, the pins on the DRAM's own termination: neither draws current with the
DRAM's outputs off), the strobe
receiver's tail, the Vref DAC's ladder and the ZQ replica's branch are off, every code is kept, and the
strobe delay line's bias stays on (its 0.6 us start-up is longer than an exit may take):

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| idle_exit_word_clocks (limit 32) | 18 | 18 | 18 | model: the later of the logic's 18 (EXIT_WAIT 16 + 2) and the Vref DAC's own count |
| the Vref DAC alone: first error-free word after the request | 4 | 5 | 3 | model on the DAC's transistor wake-up; error-free = the eye open at 1e-12 over the jitter window (an estimate: DJ 30 ps pk-pk, RJ 3 ps rms assumed) |
| the band of error-free thresholds (mV) | 629-1048 | 597-992 | 641-1101 | model |
| VREF within half a step of its final value (ns after the enable) | 283 | 370 | 223 | transistors (ospod.char.idle) |
| idle power of the receive side's static blocks (uW) | 282 | 246 | 313 | transistors: vref_dac, dqs_rx, dqs_dly, zq_replica and the two 50 uA bias currents |
| the same with the enables on, no strobe (uW) | 760 | 638 | 857 | transistors |

Not counted in idle power: the drivers' leakage, the logic and the clocks. The periodic short ZQ calibration
runs every ZQ_INTERVAL x 1024 word clocks of mission (3.5 ms at reset); the logic bench drives the replica
through 0 to 95 degC of drift at each corner (codes 10-12 at slow, 1-2 at fast) and checks that each code
steps by at most one, stays inside 1..14 and follows a long search, with no error on the data.

**The logic's layout** (run CI b42df22: `make flow` in the build step, then the bench `flow`; design note "The
logic's OpenROAD flow"): ospod_byte through the kit's stock ORFS flow (platform ihp-sg13g2), repaired at the
kit's slow (1.08 V, 125 degC) and fast (1.32 V, -40 degC) libraries, which bound the specification's corners (the
kit has no library at 1.14 V, 95 degC or 1.26 V, 0 degC). 14,096 cells (fillers out) and 242,638 um^2 after
route; the flow took 7.5 minutes on eight threads (synthesis 37 s, floorplan 18 s, place 90 s, clock tree 30 s,
route 227 s, final report 51 s; 26 CPU-minutes); the judge, one corner at a time with the routed RC scaled by
1.11 and 0.89 and the 5 % derate: setup +0.132 ns at slow, +1.764 ns at fast; hold +0.204 / +0.037 ns; 0
routing violations. The worst setup path is the rx gearbox's burst search (the hunt flag through hit and the
16-bit select into word300 in one 300 MHz period); four RTL changes took it from -4.25 ns to -0.022 ns (the
register read registered, framed and frame_off into clk75, the search's first zero, offset and compare
registered a cycle ahead, the hunt flag into a clk300 register), and the tidy of commit ea2d10a (dead wires
out, 17 cells fewer) moved placement and repair to +0.132 ns on the same path: met, but with that path still
the one to watch (design note, failure 8). The locked flow rows name no corner, so sign-off runs the bench at
each of the three; the judge takes about 25 s a time. The RTL after that run (the chopped ZQ search, its failure
paths, the driver's codes applied on a quiet bus) went through the same flow by hand on 2026-12-20 (`make flow
FLOW_THREADS=3`, then `make flow-judge`; not a sign-off run): 14,439 cells, 246,913 um^2, setup +0.220 ns at slow
and +1.733 at fast (the worst path still the burst search, hunt_q to word300), hold +0.203 / +0.033 ns, 0 routing
violations, and, read since then, 0 max-slew and 0 max-capacitance violations (worst slack over limit 0.475 and
0.601 at slow); the judge now also fails a corner with no clock, untimed logic or an infinite slack (design note
"Logic review: Verilator's warnings, and a flow judge that passed an untimed design"). 24.4 minutes on three
threads, 49 CPU-minutes. With the ZQ side's rule after it (one order at an end kept, APART; design note "zq: the
chopped search") the same by hand on 2026-12-20: 14,240 cells, 243,821 um^2, setup +0.226 ns at slow and +1.747
at fast (the worst path the burst search, hunt_d to word300), hold +0.189 / +0.036 ns, 0 routing violations, 0
max-slew and 0 max-capacitance violations (worst slack over limit 0.573 and 0.591 at slow); 23.0 minutes on three
threads, 49 CPU-minutes.

**Beyond the specification** (its later work):
- Half-speed mode, 600 Mb/s per pin (every clock halved, no circuit changed; `make half-speed`, run by hand at
  tt on 2026-12-19 on commit 808782b's sources, about 22 minutes wall and 40 CPU-minutes): retrained on the
  model built at that rate (ZQ 5 / 6, Vref 32, delay 31: the delay-line calibration flags itself failed, half
  a UI being about 53 codes against its largest kept distance of 32, and the window rule centres), then the
  transistor lane: write 0 errors in 304 bits (eye 630 mV, 0.973 UI), read 0 errors in 290 bits (eye 509 mV,
  0.971 UI); write energy 16.6 pJ/bit; the model's read eye within 1.4 % (height) and 0.7 % (width) of the
  lane's. A short run proves no low error rate.
- Write data-bus inversion (CTRL.WR_DBI, the logic bench's case `dbi`): a ninth lane DBI_n, at most four of
  nine pins low in any beat; on random words the low pins a data bit fall from 0.5 to 0.41 (0.509 to 0.408 on
  the bench's words), so the termination-dominated DQ share of the write energy (7.01 pJ/bit at tt) would
  fall to about 5.7 pJ/bit: an estimate scaling that whole share by the low pins (not simulated on
  transistors; the DBI_n pin's driver is not in the lane). Read DBI is not built.
- Write leveling is not built: it needs a write-side strobe delay, which the blocks page does not have.

**The ZQ calibration cases, schematic against extracted** (`make cal-cases`, run by hand on 2026-12-19 on the
sources of commit 23c94eb; the whole table in `docs/cal-cases.md`): 45 PVT cases (process tt, ss, ff, sf, fs;
VDD = VDDQ = 1.14, 1.2, 1.26 V; 0, 27, 95 degC), the logic's codes on the replica's model at each case, and the
leg at those codes inside all three of its RON rows (0.2, 0.5, 0.8 VDDQ), on the schematic leg and on every
leg of the extracted array:

| side | schematic | extracted | failing cases |
|---|---|---|---|
| pull-down | 44/45 | 44/45 | ss 1.14 V 0 degC: the replica's bench could not measure its comparator's threshold (no codes) |
| pull-up | 43/45 | 43/45 | ss 1.14 V 0 degC (as above); ff 1.2 V 27 degC: code 1 gives 266.0 ohm (schematic) and 271.7 ohm (extracted) at 0.5 VDDQ, over 264 |

The extraction moves every leg up by 3.5 to 9.5 ohm and loses no case that the schematic kept (the SSTL design
guide's array lost 62 of 72 pull-down cases); design note "pod_legs: the leg array's layout".

What it costs (run CI b42df22): each corner's lane write deck takes 1219-1354 CPU seconds, the read deck
741-787; in all the write decks took 64 CPU-minutes and the read decks 38, the logic's flow build 26, each
model stage about 9 (the bench `model`'s with its idle decks, the bench `lane`'s without), the delay line's
64-code bench (in both model stages, its own bench and its fault) about 3 a run. About 227 CPU-minutes in all
(the machine's busy time), 44.2 minutes wall: the 45-minute aim is met, the 150 CPU-minute aim is not, and is
out of reach (pending, ci-budget): the rows ask for the transistor lane and the model at every corner, and
those with the delay line's bench and the flow come to about 191 CPU-minutes at the least before the other
benches and the faults (design note "Lane: CPU time a corner, against an aim of about 12 CPU minutes", with
four recorded attempts; a longer largest step in the write deck gained nothing). **On two cores:** the same
commit's `.ci/run`, held to two of this machine's cores by `taskset -c 0,1` (the flow then on two threads;
the other six cores idle, so the two had the whole cache and memory bandwidth, which a real 2-core machine
may not), took **101.0 minutes** and 193 CPU-minutes (less than on eight cores: fewer runs contend), both
configurations SIGNOFF PASS with every figure as on eight cores: inside CI's 120-minute limit, by 19 minutes.

The plots' eyes are the data's own eye at its best phase (ospod.measure.eye), not the row's eye at the
slicers' instants; the bathtub and training map are from `make model-cases` (the model stage by hand at tt on
2026-12-20 05:39 UTC, on the schematic legs: Vref 34, delay 25).

Plots (small PNGs, each naming its source and run): `docs/plots/channel_loss.png` (the channel model:
its equations and ngspice's .ac; `make channel`); `docs/plots/eye_write_{tt,slow,fast}.png` and
`docs/plots/eye_read_{tt,slow,fast}.png` (the transistor lane at each corner, run CI b42df22; `make plots
RUN=...`); `docs/plots/bathtub_tt.png` and `docs/plots/train_map_tt.png` (the model at tt and the logic's centre
on its pass map; `make model-cases`); `docs/plots/layout_pod_legs.png` and `docs/plots/layout_zq_replica.png` (the drawn leg array
and ZQ replica from their GDS; `make layout-plot`). The datasheet (`docs/datasheet.md`, `make datasheet RUN="run CI b42df22"` on that run's
`build/signoff`) carries every row at each corner with its source.

![channel loss](docs/plots/channel_loss.png)
![write eye](docs/plots/eye_write_tt.png)
![read eye](docs/plots/eye_read_tt.png)
![training pass map](docs/plots/train_map_tt.png)
![bathtub](docs/plots/bathtub_tt.png)
![leg array layout](docs/plots/layout_pod_legs.png)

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
| `make half-speed` | the lane at 600 Mb/s per pin, every clock halved, retrained on the model built at that rate (about 22 minutes wall at tt; below, "Beyond the specification") |

`.ci/run` installs what it uses, copies `../shared/lock` into the project, runs `make test`, builds the leg
array's and the ZQ replica's GDS (`make layout`) and the logic's routed layout (`make flow`, a thread a core) and
runs `signoff run` on each configuration in `signoff/`.

## Blocks and ports

All are SPICE subcircuits in `circuits/`, one block a file, with their topology, sizes and reasons in the
file's header; the conventions are in `docs/circuit-conventions.md`. Figures are from each block's own bench
on the schematic, run by hand on 2026-12-19 (the benches named in each header), unless the column says
sign-off.

| block | ports | function | figures (schematic, block bench) |
|---|---|---|---|
| clkdiv2 | CK CKB Q QB VDD VSS | 600 to 300 MHz, TG master-slave toggle with keepers | CK to Q 149-163 ps at tt; starts dividing at the first edge at tt, slow, fast |
| ser4 | D0 D1 D2 D3 CK CKB CKD CKDB Q QB VDD VSS | 4:1 latch-mux tree: 4:2 on CKD, 2:1 on both CK edges | CK to Q 154 ps, UI width error 2.5 ps pk-pk at tt; 0 errors in 156 bits at tt, slow, fast |
| pod_leg_pd | DQ G CAL0 CAL1 CAL2 CAL3 VSS | rppd (w 9.2 u, l 4.11 u) in series with a 5.28 u main NMOS (4 x 1.32 u) and 1/2/4/8 fingers of 0.8 u calibration NMOS | `make leg-range` (2026-12-20, the ideal search on one leg): codes 5 / 11 / 2 at tt / slow / fast, 206.8-209.2 / 235.3-239.6 / 292.4-297.0 ohm at 0.2 / 0.5 / 0.8 VDDQ; on the drawn leg codes 6 / 12 / 2, steps 10.1 / 6.6 / 17.0 ohm; crossings 2.62-13.22 over 45 PVT cases and 4 split supplies (design note driver-leg-code-range) |
| pod_leg_pu | DQ G CAL0 CAL1 CAL2 CAL3 VDDQ VSS | mirror with a 9.6 u main PMOS (6 x 1.6 u) and 2.14 u calibration units (gates low = on); VSS is the resistor's substrate | `make leg-range`: codes 6 / 12 / 2, 254.6-289.9 / 229.4-248.2 / 215.7-224.4 ohm; mismatch to pull-down -0.68 / -2.48 / +3.60 %; on the drawn leg codes 7 / 13 / 2, steps 9.2 / 5.6 / 21.7 ohm; crossings 2.64-13.13 |
| pod_legs (drawn) | DQ, the 70 leg gates (PU0G PU0C0..PU6C3, PD0G..PD6C3), VDDQ VSS | the leg array: seven pod_leg_pu and seven pod_leg_pd on one DQ strap; drawn (`layout/pod_legs.py`, the kit's PCells): the legs on a 17 um comb symmetric about the pad end, DQ, VDDQ and VSS on 5 um TopMetal1 (75 mA against 56 mA) | layout: DRC clean, LVS match, 3375 um^2, 500 fF of wiring (DQ 54 fF), 0.18 ohm of strap between the nearest and farthest leg (signoff/pod_legs.toml); one leg at its searched code, extracted: see the rows legs_ron_* in Results |
| pod_predrv | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3, 70 leg gates, VDD VDDQ VSS | data tree and per-leg NAND3 / NOR3 gates folding data, enable and code; pull-up gate drivers on VDDQ | 424 transistors (584 before); D to pad 311 / 303 ps at tt; off pull-up leakage at VDD 1.14 / VDDQ 1.26 within 11 % of matched supplies |
| pod_driver (level above) | D PUEN0..6 PDEN0..6 PUCAL0..3 PDCAL0..3 DQ VDD VDDQ VSS | one pod_predrv and one pod_legs | seven legs into 25 ohm at the calibrated code, on the extracted array (run CI beb71cb): 7.33 / 9.19 V/ns tt, 6.13 / 6.96 slow, 9.35 / 11.83 fast; ODT 4 legs 58.7 / 59.1 / 62.6 ohm (the former leg sizes' schematic, 2026-12-19, not rerun) |
| pad_esd | PAD CORE VDDQ VSS | kit ESD diodes (diodevdd_2kv, diodevss_2kv), estimated 80 fF pad and 0.5 ohm | DQ pin capacitance with the driver hi-Z: 0.537 / 0.544 / 0.533 pF (was 0.72 pF with 18 u resistors) |
| zq_replica (drawn) | ZQ ZM PUCAL0..3 PDCAL0..3 PHASE SWAP EN CLK CMP VDD VDDQ VSS | ZQ (the ZQ pin's core side, behind its pad_esd) to a replica pull-down; a second pull-down replica and a pull-up replica on node M (port ZM, for the bench); every leg gate gated by its branch enable (EN and PHASE), the rppd reference's taps VL = VDDQ/2 - 0.002 VDDQ and VH = VDDQ/2 + 0.0085 VDDQ with a foot switch, two levels of transmission gates (PHASE, then SWAP) into zq_cmp with a MIM on each input, its output taken from the other latch side with SWAP = 1 (CMP keeps its sense); drawn by `layout/zq_replica.py` with the array's leg | see Results (signoff/zq_replica.toml) |
| dqs_rx | DQS_T DQS_C IBIAS EN DQSR VDD VSS | NMOS pair, tail gated by EN (the strobe gate), two inverters | 187 / 185 ps (tt), 246 / 243 (slow), 154 / 149 (fast); EN low: DQSR below 0.2 uV, tail off |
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
and its ZQ is the core side of the ZQ pin's pad_esd (the pad is outside the block); its comparator is a leaf of its
own, zq_cmp (INP INN CLK Q QB VDD VSS), drawn inside zq_replica;
vref_dac has EN (both for idle: design note "Idle: what is switched off, what the exit costs, and three faults
found while building it").

## Logic

The byte's logic is synthesisable SystemVerilog in `rtl/`, one module a file (`default_nettype none`,
asynchronous active-low resets, no latches), on the blocks page's names. Clocks: clk75 (word clock) and
clk300 (4x, one source, rising edges aligned); only the gearboxes use clk300, and every clk75 <-> clk300
path is a plain one-clk300-period path (3.33 ns). The register map is in `docs/registers.md`.

| module | function |
|---|---|
| ospod_tx_gearbox | 16-bit word at 75 MHz to four nibbles at 300 MHz for ser4; word bit 0 first, nibble bit 0 = D0 |
| ospod_rx_gearbox | the two des2s' four bits a 300 MHz cycle to 16-bit words; an alignment select of 16 orders (each des2's Q0/Q1 order, and four pairings of the two des2s) found by training; the word start found from the start of a read burst |
| ospod_prbs7 | PRBS7 (x^7 + x^6 + 1, as ospod.prbs) word generator, and a self-synchronising checker with a lock flag and a saturating error count; a stream of zeros never locks |
| ospod_zq_cal | chopped binary search: each side (pull-down, then pull-up against it) searched over 16 codes in four tries with the comparator's inputs in one order (SWAP 0) and exchanged (SWAP 1), the side's code between the two, (a + b + 1) >> 1, so that the comparator's own offset cancels; settle wait, synchronised comparator, time-out; a side fails and loads no code when its code between is 0 or 15 (both orders at one end: open or shorted ZQ) or its two orders lie more than 8 codes apart (no comparator offset explains it), while one order at an end is kept; short calibration: each order's code steps by at most one within 0..15 where the answer changes between adjacent codes, and fails, loading nothing, on one answer at every try of an order's window or a side's code between at 0 or 15; refused without a successful long calibration since the last failure (ZQ_STATUS) |
| ospod_train | delay-line calibration against the quarter clock phases (four kit flip-flops on the delayed strobe; H = half a UI in codes, from every same-direction change of adjacent quarters, kept in quarter codes), then delay sweep at VREF_INIT, Vref sweep, delay sweep again; a point passes when every DQ is error-free over TRAIN_BITS at some alignment select; the centre of a passing run inside the range, else a whole failing run's centre +/- H (CENTRED_FAIL), else the clipped run's centre (CLIPPED); DLYCAL_FAIL falls back to the window rule; fail when nothing passes; time-out |
| ospod_regs | register block: codes readable and overridable (the override reaches the analog port; the driver's codes only on a quiet bus, every leg enable off the cycle before and after, ZQ_STATUS.PENDING while one waits), status and failure flags, the ZQ calibration's orders' codes (ZQ_CHOP) and status (ZQ_STATUS), time-out limits, settle cycles, bits per point, leg enables, the idle request with its exit delay (IDLE), the periodic ZQ interval (ZQ_INTERVAL), write DBI (CTRL.WR_DBI) |
| ospod_ctrl | reset -> ZQ -> training -> framing -> mission; FAIL on any flagged failure; IDLE from mission (every code kept; every leg off, the pins on the DRAM's own termination; the strobe gate, the Vref DAC and the ZQ branch off; exit: vref_en one clock after the request, mission EXIT_WAIT + 2 = 18 clocks after it); PZQ, a short ZQ calibration every ZQ_INTERVAL x 1024 clocks of mission (3.5 ms at reset) with the data undisturbed, its new codes applied between bursts; a failed one loads nothing, and the later ones are refused until a START |
| ospod_byte | the top: eight DQ and the strobe, analog-side and user-side ports; the idle_req pin; vref_en, zq_en and zq_swap to the analog; write DBI's ninth lane (dbi_nib); the leg enables: a write's LEGS.WR to two clocks after it ends, the read termination LEGS.ODT only while the strobe gate is open (training, framing, mission reads), else every leg off (the pins float on the DRAM's own termination, no current lost) |

The logic bench (`make logic`, `python -m ospod.rtl bench`, sign-off bench `logic`) runs on Icarus Verilog
13 under cocotb 2.1 (cocotb's Python runner, no cocotb Makefile). It first checks ospod_train alone on pass
tables of known shape and ospod_zq_cal alone on comparator tables of known shape (the chopped search, the short
rule's steps, flat answers, the range's ends, the refusal), then closes the loops of ospod_byte around the
model: the ZQ comparator answers from `Model.zq_cmp` in both SWAP states, the slicers' decisions come from
`Model.slicer_bits` at the Vref and delay codes, PUCAL and the ODT legs on the ports (the model at the codes in
force, `Model.at_codes`), routed to the des2 outputs in an order the bench picks from a fixed seed per case, the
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
code of a long search, each new code applied between bursts, every burst error-free) and write DBI against its
Python twin (`ospod.rtl.dbi_encode`); at the fast corner's model the strobe at three more phases against ck0
(T/8, T/4, 3T/8) and a stuck phase detector. Sign-off runs the bench at each corner on that corner's
models alone (`model_CORNER.json` with its derived cases, and `model_synthetic` at tt; the registers and the
narrow Vref on each corner's first model, the phases at fast), so that the three corners together run every case
once; `make logic` runs every model, `make logic CORNER=slow` one corner's. Its checks include H against the delay line's own half UI where
it was measured, and the trained delay within one code of the model's eye centre. It prints `failures`,
`checks` and `misses`: a check marked as a design limit (so far only the offset cases' "within one code" at large
offsets, where the pull-up inherits the pull-down's rounding: design note "zq: the chopped search") is listed and
counted apart, not as a failure.
`make lint` runs `verilator --lint-only -Wall` on rtl/ and fails on any warning (tests/test_lint.py runs it).
In run CI beb71cb the bench at tt, slow and fast: 0 failures, 301 / 241 / 328 checks, 52 / 42 / 45 cases, 2 / 4 / 0
listed misses (model_synthetic's +5 and -5 sigma at tt; model_slow's +5, -5, +6 and -6 sigma), 209 / 202 / 201 s.
`ospod.rtl.find_codes(model_json, folder)` and `find_zq(model_json, folder)` give the codes the RTL finds
on a model (used by the corner, ron and slew benches).

Through the kit's stock OpenROAD flow: see "The logic's layout" in Results (cells, area, slacks, time).
Not built: read DBI, a read FIFO or deskew across DQ (each DQ has its own valid).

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
`pad_esd` (kit ESD diodes and an estimated 80 fF bond pad) and the driver's drains are on top of them,
which is the pessimistic reading.

## Design notes

Each design failure met on the way has a short note in `docs/design-notes/` with its cause and fix.

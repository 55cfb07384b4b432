# Idle: what is switched off, what the exit costs, and three faults found while building it

**What idle does (ospod_ctrl, state IDLE).** From mission, on the IDLE register's REQ bit or the byte's
idle_req pin: the driver becomes a read termination (LEGS.ODT, four pull-up legs; with the DRAM's outputs off
the pins sit at VDDQ and the legs draw nothing), the strobe gate closes (dqs_rx EN low: its 200 uA tail off,
and the delay line, slicers and deserialisers stop switching), the Vref DAC's ladder opens (vref_dac EN low)
and the ZQ replica's branch stays off (zq_replica EN, low outside a calibration). Every code stays in its
register (ZQ, Vref, delay, the overrides, the gearboxes' alignment and framing); the clocks run. The strobe
delay line's bias stays on: its decoupled bias lines need about 0.6 us to start (design note "Strobe path:
the delay drifts ..."), longer than the 427 ns an exit may take.

**The exit.** vref_en rises one clock after the edge that takes the request's fall; mission, with the gate
open, EXIT_WAIT + 2 clocks after it (EXIT_WAIT 16 at reset: 18 clocks, 240 ns). The model counts the word
clocks to the first error-free word (Model.idle_exit_word_clocks): the later of the logic's 18 and the first
word after which Vref stays inside the band of thresholds that keep both slicers' eyes open over
DJ/2 + 7.03 sigma_RJ + half a delay step with the untrimmed offset on either side (Model.vref_band), on the
Vref DAC's wake-up from its transistor bench (ospod.char.idle: the DAC off long enough for VREF to reach
VDDQ, then on, VREF loaded by a byte's sixteen slicer inputs, 0.82 pF by estimate).

| corner (codes vref / dly) | tt (32 / 25) | slow (33 / 38) | fast (31 / 49) |
|---|---|---|---|
| error-free band (mV) | 634 .. 1049 | 601 .. 993 | 647 .. 1102 |
| VREF in idle (mV) | 1200 | 1140 | 1260 |
| first error-free word after the request, Vref alone (word clocks) | 4 | 5 | 3 |
| VREF within half a step of its final value (ns after the enable) | 283 | 361 | 223 |
| idle_exit_word_clocks (the logic's 18 binds) | 18 | 18 | 18 |
| idle power, the receive side's static blocks (uW) | 282 | 246 | 313 |
| the same with the enables on, no strobe (uW) | 760 | 638 | 857 |

Run by hand on 2026-12-19 (ospod.corner.idle_figures on tests/cases/model_CORNER.json at the codes of run CI
3a07701; the slow corner also through the whole model stage, `python -m ospod.corner model --corner slow`:
the same figures). EXIT_WAIT 16 leaves the Vref's own 3-5 clocks three to five times over; the DAC's
settling to half a step (17 to 27 clocks) is not needed for error-free data, and the eye's margins are back
in full by 28 clocks at the slow corner.

**Idle power, what it is made of (tt).** About 282 uW: the delay line's bias (50 uA from the bench into its
diode and the 80 uA it mirrors: 156 uW), the strobe receiver's bias diode (the bench's 50 uA: 60 uW) and the
ZQ reference ladder (59 uA from VDDQ: 71 uW); the rest is leakage. Switched off: the receiver's tail (240 uW),
the Vref ladder (48 uW); the ZQ branch was never meant to be on outside a calibration (below). Not switched,
with reasons: the delay line's bias (its start-up); the ZQ ladder (a switch's drop would move VH and VL, and
with them the calibration's target, by about 1 mV, 0.7 ohm: 71 uW kept for accuracy); the receiver's bias
diode (the bench's current; a bias generator of the SoC's could be gated in idle, 60 uW). Not counted: the
drivers' and pre-drivers' leakage, the logic and the clocks (the SoC's; the logic needs clk75 in idle).

**Fault 1: the ZQ replica drew 2.5 mA outside every calibration (fixed in zq_replica).** Found while counting
idle's currents: PHASE 0 alone turned the ZQ branch's main FET on (gate PHB = not PHASE), and the logic rests
at PHASE 0, so the board's 240 ohm and the replica leg carried about 2.5 mA (3 mW, ten times the rest of idle,
and about 0.3 pJ/bit of a byte's write energy had it been counted) whenever no calibration ran. Fix: an EN
pin (ospod_zq_cal's busy flag, the byte's zq_en) gates that FET's drive (PHZ = EN and PHB); the first try of
a calibration waits ZQ_SETTLE (213 ns) after EN rises, far longer than the node's few ns. The replica's bench
runs with EN high, so its figures hold.

**Fault 2: the Vref DAC's header gave twice its current.** vref_dac's header said 81 uA (97 uW); that is the
bench vref_tt's current, which holds two DACs. One DAC draws 40.3 uA (48 uW) at tt. Corrected in the header.

**Fault 3: the logic bench's later full cases checked the first case's mission words.** tb_byte recorded the
first 64 valid words of each DQ once per simulation: its counts were never cleared, so every full case after
the first compared the first case's record (the same PRBS7 stream, so it passed). The idle case's new record
(from an exit) exposed it: the next full case failed its mission check. Fix: the record starts again at each
reset (each case) and on the bench's rec_clear.

**Also met: a metastable comparator in the idle deck.** The deck's DC operating point put the ZQ comparator's
latch at its metastable point (CMP = CMPB = 0.60 V at fast), a crowbar of 136 uA (37 uA at tt) that no latch
holds once clocked; the first idle figures (485 uW at fast) carried it. The deck now clocks the comparator
once before it averages idle's currents, as the last calibration leaves it.

## The exit's margin, with the first burst's start counted (issue 14, part 7)

**Seen (review).** The exit's count (18 word clocks at every corner) took the later of the logic's exit and the
first word at which the Vref, from the DAC's transistor wake-up, lies inside the band where the budgeted eye stays
open; it printed no margin, and it counted neither the strobe path's drift after its start nor the Vref's dip under
the first burst's kickback.

**Fix.** Model.idle_exit_start: from the gate's opening (the logic's mission, 18 word clocks after the request,
where the first burst's strobe starts at the earliest) the Vref level carries the first burst's slow part k(t) and
the band is the one at the strobe's offset d(t) from its settled delay (Model.vref_band, its new shift_s); the count
is the first word from the logic's mission on after which the level stays inside, and the margin the least distance
of the level to the band's edges over that word. k and d come from the transistor lane's read run, whose strobe
starts from its operating point: d from dqsd's rising edges against the DRAM's rising DQS_T (ospod.measure.
start_drift, each edge matched to the launch whose delay lies within a quarter period of the model's delay at the
trained code), k the Vref's mean over each strobe period (ospod.measure.period_means, the kickback's ripple
averaged out), both against their means from 60 ns after the first edge on. The lane bench prints
idle_exit_start_word_clocks, idle_exit_margin_mv (and idle_exit_plain_margin_mv without the start),
idle_exit_strobe_drift_ps and idle_exit_kick_mv; the idle deck that it needs it runs itself, beside its read deck
(benches share no results: ospod.reuse, which once gave it the bench `model`'s run, was removed on 2026-12-21). Tests: tests/test_measure.py (a drift of known size and sign, a late start, a second edge on one
launch, short runs; a slow dip under a ripple), tests/test_idle.py (nothing at the start gives the plain count and
margin; a kick takes its size off the nearer edge; the shift's sign; a kick past the band moves the count; bad
input).

**Measured (by hand, on run CI T2 3782797's lane read waveforms and idle decks, 2026-12-20).**

| corner | first strobe edge against settled | at 40 ns | Vref's slow dip | count | margin, start counted / not |
|---|---|---|---|---|---|
| tt | -16.4 ps | about -1.5 ps | -1.21 mV | 18 | 189.0 / 191.6 mV |
| slow | -22.0 ps | about -2.0 ps | -1.04 mV | 18 | 156.3 / 161.3 mV |
| fast | -16.9 ps | about -2.6 ps | -0.88 mV | 18 | 201.5 / 206.0 mV |

The logic's exit binds at every corner: by its 18th word clock the Vref has come within a few mV of its final
level, and the start costs 3 to 5 mV of a margin of 156 to 206 mV (an estimate: the band assumes DJ 30 ps pk-pk and
RJ 3 ps rms). Not modelled: a strobe started from idle's own state rather than from the lane's operating point
(dqs_rx's tail current off in idle; the lane's read deck starts with it on), and a first burst that comes later
than the gate's opening (its start then falls on a settled Vref).

# Lane: CPU time a corner, against an aim of about 12 CPU minutes

**Aim.** One lane corner (write and read) in about 12 CPU minutes in all, still comparing at least 254 bits a
direction over DQ0 and DQ1, error-free.

**Measured** (schematic, codes pdcal 7, pucal 7, dly 17, vref 33, 168 bits launched a pin, largest step 10 ps,
`.options klu`, probes only saved; 2026-12-19, on the 8-core machine with other helpers' runs beside it, load
average about 7, which the lane's time-step note found to slow each run about twofold):

| corner | write CPU s | write s/bit | read CPU s | read s/bit | write + read CPU min | bits compared write / read |
|---|---|---|---|---|---|---|
| tt | 1653 | 9.8 | 766 | 4.6 | 40.3 | 300 / 292 |
| slow | 1380 | 8.2 | 719 | 4.3 | 35.0 | 306 / 290 |
| fast | 1719 | 10.2 | 786 | 4.7 | 41.7 | 304 / 290 |

(s/bit: CPU seconds per bit launched a pin, lane.write_cpu_s_per_bit and lane.read_cpu_s_per_bit.)

**What moved.** Transistors in the read deck 3288 -> 1276 (the static ODT pre-drivers as tie cells, design
note "Lane: the static ODT pre-driver as tie cells"; with the whole pod_drivers the same read took 1.8 times
the CPU); in the write deck 3184 -> 2544 (the pre-driver's static gating folded into three-input gates in
pod_predrv, not a lane change); KLU; 168 instead of 192 bits launched a pin (the comparison keeps 145 to 151
bits a pin). The three corners: 117 CPU minutes, all error-free.

**Not reached.** The write direction alone is about 27 CPU minutes: every one of its 2544 transistors
switches or sits in a switching stage (four drivers with their pre-drivers, three serialisers, eight flip-flops,
two dividers, the clock buffers), and ngspice holds the step at its 10 ps limit nearly throughout (16,566
points for 150 ns of read). A 20 ps step moved the delayed strobe by 10 ps (design note "Lane: ngspice held to
a 4-6 ps step", last section), so it is not taken. What is left: fewer transistors evaluated in the write deck
(a lighter model of the pre-driver's static part is not available without weakening the block), fewer time
points (a step of 12-15 ps, not checked), or the write direction split by DQ slice (same CPU in all).

## The whole CI against its aim of 150 CPU-minutes: three recorded attempts (2026-12-19)

| run | minutes | CPU-minutes | what changed before it |
|---|---|---|---|
| CI fce14bd, CI ed40aad | 48.6, 46.8 | about 230, 212 | attempt 1: KLU, the ODT legs' static gates from tie cells, only the probes saved, 168 bits |
| CI 3eac7b6, CI 8afa51e | 34.0, 38.7 | about 182, 214 (the same work; ngspice 20 % slower in the second) | attempt 2: the trapezoidal rule at 20 ps, the delay line bench at reltol 1e-3, the write direction started beside the model stage |
| CI 1661782 | 32.5 | about 165-178 (the machine's busy time, 185, less other work beside it) | attempt 3: the logic bench at each corner on that corner's models only (about 8 CPU-minutes less than three whole runs) |
| CI 3a07701 | 34.7 | about 187 (nothing else running) | the drawn leg array's extraction in the lane, the model stage and the ron, slew and cpin benches (280 devices and 2850 resistors an array), and the leg array's own configuration |

Where CI 3a07701's CPU went (each process's CPU time, sampled every 2 s): the lane's write decks 59 minutes,
its read decks 39, the delay line's 64-code bench 34 (it runs in the model stage of two benches, as its own
bench and under its fault, at each corner), the model stages' pulse, slicer and leg benches about 25, the
logic bench 4, the leg array's configuration about 4. Up to 17 ngspice runs share the 8 cores; the same
delay-line bench took 157 CPU seconds alone and 170-265 inside a CI run. Not tried, and why: per-FET static
enables from the logic for the pre-driver (70 static lines a pin against the blocks page's 22); sharing the
model stage between the `model` and `lane` benches (benches share no results); fewer codes in the delay
line's table (the model trains on every code). The aim stays pending (ci-budget).

## A fourth attempt, and why the aim of 150 CPU-minutes is out of reach (2026-12-19, after every row was built)

**Tried.** The write deck's largest step raised from 20 to 30 and 40 ps (trapezoidal rule; typical corner,
schematic legs, codes pdcal 5, pucal 6, 168 bits a pin; the three runs side by side on the quiet 8-core
machine, `python -m ospod.lane --only write --max-step-ps S`).

| largest step | time points | CPU s | errors | eye height | eye width | energy |
|---|---|---|---|---|---|---|
| 20 ps (as built) | 9,477 | 809 | 0 / 300 | 558.0 mV | 0.9329 UI | 9.134 pJ/bit |
| 30 ps | 8,781 | 821 | 0 / 300 | 556.9 mV | 0.9327 UI | 9.134 pJ/bit |
| 40 ps | 8,757 | 822 | 0 / 300 | 557.3 mV | 0.9330 UI | 9.135 pJ/bit |

**Seen.** No gain: at 20 ps the step is already set by ngspice's truncation-error control (151 ns in 9,477
points, 16 ps on average), and a longer limit leaves 7 % fewer points at a little more CPU a point (about
85 ms a point for 2,544 PSP transistors). Not taken; the step stays at 20 ps.

**What the locked rows cost at the least (measured on the same quiet machine, `signoff sim` of the bench
`lane` at tt on the extracted leg array, each ngspice run's CPU time logged):** the write deck 1,165 CPU s,
the read deck 777, the model stage that gives the read deck its codes 525 (the delay line's 64 codes 173,
the read pulse 141, the write pulse 47, the slicers 70, the ZQ replica and legs 51, the rest less), the
logic on Icarus and the ZQ replica's logic run about 20: about 41 CPU-minutes a corner for the bench
`lane` alone, 124 at three corners. The rows ask for the lane at every corner (prbs_*_errors, read eye,
write energy, the model's agreement), the bench `model` at every corner (another model stage and the idle
decks, about 10 CPU-minutes a corner: benches share no results), the strobe delay line's own bench at
every corner and the logic's layout (the flow build, 28 CPU-minutes on eight threads). Those alone come to
about 124 + 30 + 9 + 28 = 191 CPU-minutes before the slicer, ron, slew, cpin and logic benches and the four
faults, which sign-off runs at every corner (about 40 more). So 150 CPU-minutes is out of reach without
running the transistor lane on fewer bits than a PRBS7 period a pin or at fewer corners than the rows ask
for, which the rows do not allow. What stays open is the 2-core bound (CI's 120 minutes), which depends on
how much of the 8-core run's CPU time is contention (the same write deck took 1,165 CPU s alone and
1,288-1,451 inside run CI 1760552).

**Two cores, measured (2026-12-19, commit b42df22).** The whole `.ci/run` on a clean clone held to two cores of
this machine (`taskset -c 0,1`; `nproc` then gives 2, so the flow ran on two threads; the other six cores were
idle, so the two had the whole cache and memory bandwidth, which a real 2-core machine may not): 101.0 minutes
wall, 193 CPU-minutes (user and system time of the run's processes), both configurations SIGNOFF PASS with the
same figures in every row as the 8-core run CI b42df22 (44.2 minutes, about 227 CPU-minutes of machine busy
time). The flow took 11.8 minutes on two threads (20 CPU-minutes against 26 on eight), the sign-off's spec
stage 79 minutes, its faults 7.6. Inside CI's 120-minute limit by 19 minutes; the 150 CPU-minute aim stays
pending as out of reach (above).

## The ZQ loop drawn: what it added, and the cuts (2026-12-20)

**What was seen.** A clean-clone `.ci/run` of commit ca6b6e2 on this 8-core machine, with a
`make cal-cases` sweep of three workers beside it, took 49.5 minutes and 208 CPU-minutes (user and system time of
.ci/run and all it started) although its slow corner's model, lane, ron and slew benches stopped early on an
undecided ZQ comparator try (design note "zq: the comparator's threshold was measured under another clocking than
the logic's", last section) and its ospod faults were stopped: a whole run would have been about 280. Each ngspice
run's CPU, logged since then beside its log (DECK.usage; `python -m ospod.cost build/signoff` adds them up), in the
next runs (6 and 2 cores, stopped once their model stages were in):

| part (one corner) | CPU-minutes |
|---|---|
| the lane bench's model stage | 13.7 (6 cores) / 14.8 (2 cores) |
| of it: the read path's rise and fall step runs | 2.5 + 3.4 (the operating point alone about 0.6 of each: gmin stepping on the extracted arrays) |
| of it: the write path's step run | 2.2 |
| of it: the delay line's 64 codes | 3.0 |
| of it: the ZQ replica's characterisation (extracted) and one leg's table | 1.3 + 0.5 |
| the bench `model` (the model stage and the idle deck, 1.3) | 14.2 |
| the bench `slew` (the replica's characterisation, a leg's table, the slew deck 0.9) | 2.5 |
| the bench `ron` | 1.7 |
| the bench `zqrep` of signoff/zq_replica.toml, a run (19 runs: 3 corners, 16 samples) | 0.3 |

Against run CI b42df22 (the model stage about 9 CPU-minutes then) the model stage grew by the drawn replica's
extraction in every replica bench, the comparator's mismatch deck, two read step runs in place of one pulse, the
write step run on the extracted array, and sign-off's own 16 slicer samples (about 1 CPU-minute in all); it runs six
times (benches `model` and `lane` at three corners; benches share no results).

**Cuts made** (each keeps every row's bench as it was; tested):
- the delay line's bench ends its sweep at the first step that is not positive, where a fault is caught anyway
  (the swapped-weights fault: 5 codes of 64, 13 s instead of about 3 minutes a corner; the codes not run are
  marked failed);
- tried and taken back: the logic bench ran the byte's cases only once its unit benches passed (the
  comparator-sense fault fails tb_zq, 20 of 31 checks: about 3 CPU-minutes less), but then it printed the same at
  every corner under that fault, which sign-off refuses as a bench that no corner bears on, so the fault was not
  counted caught (the sign-off run of beb71cb); the byte's cases run again whatever the units give;
- the delay line's bench starts each code's operating point at gmin stepping (noopiter: the direct start never
  converged; 10 % less, the same delays to the printed digit over codes 0-7 at tt);
- the sign-off benches `model` and `lane` build the read-only model: no row rests on the write path's model, so
  its step run (2.2 CPU-minutes a stage, six stages) is left out; `make model-cases` builds the whole model for
  the logic bench;
- the bench `slew` no longer measures a leg's table, which the logic's ZQ does not read (0.5 a corner).
Not taken: the ZQ replica's threshold search with fewer halvings (about 0.15 CPU-minutes a stage), `.options
bypass` (no gain: the kit's MOS are OSDI models), more Newton iterations or other operating-point settings for the
step runs (within the noise: 30-38 s against 38-45), the read step runs merged into one deck of four DQ (about
a third of their cost, but a new lane deck).

## One simulation for each distinct deck, fewer lane bits, the jobs side by side (2026-12-20)

**Cause.** Run CI beb71cb took 48.5 minutes on 8 cores and 282 CPU-minutes (`python -m ospod.cost`: the
project's ngspice runs 225). Of that, the benches `model` and `lane` simulated the same model stage at each corner
(the delay line's 64 codes, the read step runs, the ZQ replica, the slicer samples: about 11 CPU-minutes a corner
twice), and `ron` and `slew` the ZQ replica's characterisation and a leg's table again (about 1.5 a bench and
corner). Keying the decks of that run by what ngspice reads showed 201 decks in 90 distinct runs: 47 CPU-minutes
spent on runs already simulated. The lane launched 168 bits a pin for a lag search of 0..40, where the lag cannot
exceed the 24 settle bits. The flow ran alone on eight threads while most of its stages use one or two, and the
drawn blocks' configurations ran after ospod's.

**Fix.**
- ospod.reuse (ospod.spice.run_with_usage): a deck whose inputs equal those of a run already simulated, byte
  for byte (the lines ngspice reads with the project's includes in place, the cells the deck reaches, the kit's
  files and ngspice by their stamps), gets that run's files (log, tables) instead of a simulation; DECK.reused
  names the run, DECK.usage counts no CPU, ospod.cost counts them. Two runs of one key at once: one simulates,
  the other waits on the key's lock. A failed run keeps nothing. Tests: the same deck in another folder reused, a
  changed deck, include, nested include, reached cell or kit section simulated, an unreached cell not counted, a
  failed run kept nowhere, three at once simulated once, a kept run without its files refused.
- The lane launches 156 bits a pin and searches lags 0..25 (settle_bits + 1): 131 bits compared at the largest
  lag, 133-141 a pin at the lags seen (write 15-18, read 22); ospod.lane.run refuses a plan that leaves under a
  PRBS7 period at any lag.
- .ci/run runs the tests, the flow and the drawn blocks' sign-offs side by side, then ospod's. Beside other jobs
  the placer's OpenMP threads spun (674 CPU-s against 176 alone, run CI ca5e4c1): the flow's make now runs with
  OMP_WAIT_POLICY=PASSIVE (alone: 26.3 CPU-minutes and 7.9 minutes, against 28 and 7.6; the same layout, 243,821
  um^2).

**Measured.** Run CI ca5e4c1 (a clean clone, this 8-core machine, nothing else running, 13:50-14:33 UTC): every
configuration SIGNOFF PASS (ospod spec 30 of 30, faults 3 of 3), **42.4 minutes** and 232 CPU-minutes (user and
system time of .ci/run and all it started; 282 in run CI beb71cb), at most 1.6 GB in one process; the
project's ngspice runs 169 CPU-minutes in 226 decks, 111 of them reused; ospod's spec stage 29.2 minutes (34.7),
its faults 3.2. The lane's write decks 1,247-1,480 CPU-s a corner and its read decks 830-864 (1,364-1,543 and
902-942 at 168 bits); errors 0, 268 read bits and 276-282 write bits compared; the rows' figures as before
within the lane's own spread (read eye 493.5 / 452.3 / 526.7 mV at tt / slow / fast, the same to 0.1 mV; write
energy 9.02 pJ/bit at tt).

**With the read FIFO, on two and six cores (commit 3782797, 15:37 UTC).** Two clean clones side by side: run CI T2
3782797 held to cores 0-1 and run CI 3782797 to cores 2-7. The six-core run: SIGNOFF PASS everywhere, 54.1
minutes, 264 CPU-minutes; the contention raised each run's CPU (the project's ngspice runs 192 CPU-minutes against
169 in run CI ca5e4c1; the flow's route 1,601 CPU-s on six threads, a larger design with the FIFO's 2 x 4 x 16
entries). The two-core run: SIGNOFF PASS everywhere with the same figures, **141.0 minutes** and
273 CPU-minutes: the tests 4.9 minutes; the flow beside the drawn blocks' sign-off 28 (its route 19.5 minutes and
1,673 CPU-s on two threads); ospod's spec stage 107 and its faults 5.6. Each lane write deck took 1,480-1,500 CPU-s
(1,307 alone on eight cores), each read deck 980-1,000 (852), the delay line's 64 codes 275 (221): sign-off runs two
benches at a time on two cores and each lane bench runs its write deck beside its model stage, so four ngspice
runs share two cores, and the six-core run's memory traffic came on top for the first 54 minutes. Over the aim of
110 and over CI's limit of 120 on a two-core machine; the aim stays pending (ci-budget), this the fifth recorded
attempt. What is left, by size: the lane's write deck (about 21 CPU-minutes a corner alone: 2,544 transistors, most
of them the four pre-drivers), the flow's detailed route (about 20 CPU-minutes at any thread count), the read
path's two step runs (about 6 CPU-minutes a corner; one deck of four DQ would take about a third off), fewer
ngspice runs at once on a two-core machine (the 15-25 % of CPU that sharing adds), the logic bench's cases at each
corner (about 4 CPU-minutes a corner).

## The delay line's deck once a corner, and what was measured and not taken (2026-12-20, sixth attempt)

**Cause.** Sign-off's bench `dqsdly` ran benches/dqsdly.sp itself (a deck bench), while the model stage of the
benches `model` and `lane` runs the same deck at the same corner through ospod's runner for the model's delay
table: about 3.7 CPU-minutes a corner alone (4.5 on two cores) simulated twice, sign-off's copy out of reach of
ospod.reuse.

**Fix.** The bench `dqsdly` is the command `ospod.char.dly bench`: the same deck through `ospod.char.run_deck`
(sign-off's header and netlist), its figures printed as the deck gives them (a missing or garbled figure or a
failed measure exits non-zero; a code that the deck marks -1e6 under a fault is printed so, and the rows fail on
it). The model stage's run and the bench's are one key, so one of them simulates and the other takes its files.
Run by hand (`signoff run signoff/ospod.toml --only =spec --items=dqs_delay_monotonic`, this machine, 2026-12-20):
tt step_max_ps 15.587, range_ps 935.317, slow step 22.819, range 1055.32, the figures of run CI T2 3782797's deck
bench to the printed digit. Tests: tests/test_dly.py (known figures in the deck's order, a -1e6 code relayed, a
missing, garbled or failed figure raising, the command's exit status).

**Measured and not taken** (the lane's decks of run CI T2 3782797 at tt, cut to 40 ns, one ngspice a core, on this
8-core machine):

| setting | CPU s | time points | taken? |
|---|---|---|---|
| write deck as it is | 403 | 2,419 | - |
| the eight nibble PWL sources as B-sources (no break points) | 393 | 2,339 | no: 3 % |
| read deck as it is | 256 | 2,477 | - |
| the DRAM's four PWL sources as B-sources | 235 | 2,067 | no: 8 % of a deck, about 3 CPU-minutes a run |
| write deck, largest step 30 / 40 ps (20 as built) | 391 / 388 | 2,197 / 2,179 | no: fewer points, more iterations each |
| write deck, vntol 1e-5 / 1e-4, abstol 1e-10 | 474 / 463 / 469 against 482 | 2,411-2,419 | no: 2-4 %, within the spread |

The write deck needs about 4.2 Newton iterations an accepted point whatever the tolerances (10,580 for 2,419
points and 372 rejected); the matrix load, the devices' evaluation, is 85 % of its time (282 of 332 s of
transient), the factorisation 10 %. Its devices: four pre-drivers (1,696 transistors) and the extracted leg arrays,
which hold one device a finger (280 MOS a pin against 70 in the schematic, 2,982 resistors and 949 capacitors
a pin): a cut there is a design or an extraction of the project's own (`signoff help drawn`: `extracted`), not a
setting. The operating point of a read step run takes 40 s of its 210 (1,667 iterations: Newton fails, dynamic
gmin stepping succeeds); noopiter, itl1 = 1000, the fixed gmin ladder, source stepping alone, optran and a
nodeset of the bias nodes gave no shorter start or no start at all. One read deck of four DQ for the two step runs
was not built: the two DQ more would load the delayed strobe with four more slicer clocks and move the strobe
insertion delay that the model takes from the run.
Sharing a core does not add CPU (two write decks on one core: 225 and 226 s each against 231-235 s alone on a
core), but busy neighbours do: the same 40 ns deck took 403 s with four ngspice runs on the machine and 482 s with
two flows routing beside them (8 of 8 cores busy). A two-core run beside a six-core run (as run CI T2 3782797
was for its first 54 minutes) is thus dearer than one alone.
The flow with CORE_UTILIZATION 35 and PLACE_DENSITY 0.50 (45 and 0.60 as built), two threads: detailed routing
1,620 CPU-s against 2,027 for the same RTL beside it (20 % less) for about 29 % more die area: not taken (the
first iteration's 3,064 violations are at the cells' pins, not congestion).

**Measured (sixth attempt).** Run CI T2 2ed3236 (two cores, `taskset -c 0,1`, a six-core CI run of 4bfbc3b beside it
from its 52nd to its 108th minute, as run CI T2 3782797 had one for its first 54): every configuration SIGNOFF PASS,
**140.0 minutes** and 267 CPU-minutes (141.0 and 273): the project's ngspice runs 185 CPU-minutes (the dqsdly bench's
three decks taken from the model stages' runs), the flow 32 CPU-minutes (route 1,821 CPU-s on two threads), the
tests 5.4 minutes. Run CI 75af808 (eight cores, nothing else running; the commits between add the logic bench's
cases, the lane's exit and energy figures and 23 tests): every configuration SIGNOFF PASS, **46.7 minutes** and
253 CPU-minutes. The two-core aim stays missed by about a fifth; the levers left are the design's own: the write
deck's four pre-drivers (1,696 of its transistors) and the extracted leg arrays' one MOS a finger.

## No cache, ospod's sign-off beside the flow, four more blocks drawn (2026-12-21, seventh attempt)

**What changed.**
- Removed: ospod.reuse, the store of simulated decks keyed by their inputs, through which the benches `model` and
  `lane` (the model stage), `ron` and `slew` (the replica's characterisation and a leg's table) and `dqsdly` and the
  model stage (the delay line's 64 codes) took each other's runs. Sign-off's benches share no results and the
  project writes no cache, so each bench now simulates every deck it uses: about 50 CPU-minutes more a run by run CI
  19d7d01's records (its reused decks' own CPU).
- Cut: the logic bench's byte cases run in up to three Icarus runs side by side (half the cores, at most three):
  by hand at tt 3.5 minutes wall against about 10, every check line the same; under sign-off's faults, where it
  was the longest item (the comparator-sense fault: three corners of the logic bench, 494 s in run CI 19d7d01).
- Cut: .ci/run starts ospod's sign-off at once, beside the flow, the tests and the drawn blocks' sign-offs; the
  flow's job holds a lock on build/flow/.lock until its build ends and the bench `flow` (ospod.flow judge) takes it
  first, so it judges the finished build; the flow on half the cores' threads.
- Added: four configurations (pad_esd, slicer, pod_predrv, dqs_dly) and their extractions in ospod's benches: the
  delay line's extraction costs about 2.7 times its schematic a run (about 500 CPU-s at tt alone; its own
  configuration runs it 11 times, about 98 CPU-minutes, and ospod's model stages and bench `dqsdly` 9 times); the
  pre-driver's extraction gives 544 devices against its schematic's 312 (424 before its redesign), so the write
  deck's four pre-drivers hold more devices than before.

**Measured.** Run CI 199267b (2026-12-21, 08:10-09:25 UTC, a clean clone of the joined branches, this 8-core
machine, nothing else running but a by-hand pre-driver run in its last ten minutes): 74.8 minutes and 387
CPU-minutes (user and system time of .ci/run and all it started); the project's ngspice runs 228 CPU-minutes by their
usage files (the lane benches 114, the model benches 44, the delay line's configuration 35 for the three runs that
finished), not counting the runs that were stopped. Up to 25 runs shared the eight cores through the first hour
(load average 22-27): the flow's detailed route took 2,075 s of wall time on four threads (2,339 CPU-s), the tests
29 minutes (7 alone). Verdicts: pod_legs, zq_replica, pad_esd and slicer SIGNOFF PASS; pod_predrv FAIL (its
shoot-through row at fast, design note "pod_predrv: ...", last section); dqs_dly FAIL and ospod FAIL (spec 13 of
30, faults 1 of 3): the drawn delay line's 64-code deck, about 500 CPU-s alone, ran past the project runner's
1800-s wall-clock limit inside the benches lane (tt, slow, fast) and model, and past sign-off's 30-minute time-out
of the benches dqsdly and dly, so those rows had no value; and two faults' layout rebuilds side by side removed each
other's temporary file of the kit's PCell library (the fault slicer_small_pair's build failed).

**Repaired after it** (not run whole since): no wall-clock limit on a simulation in the product's runner (limits by
count: a deck's stop time and ngspice's iterations), sign-off's time-outs of the benches model, dqsdly and dly 120
minutes and of ron and slew 30; each KLayout script with a temporary folder of its own. The aims stay missed
(pending, ci-budget): with every run finishing, the run's CPU is about 400 CPU-minutes or more, over 50 minutes on
eight cores at the least and over 200 on two, against 45 and 110. The levers left are the design's: the delay
line's extraction (nine ospod runs and eleven of its own, 2.7 times its schematic), the write deck's four
pre-drivers (544 extracted devices each) and the arrays' one MOS a finger.


## Every run finishing: what a whole run of the six drawn blocks costs (2026-12-21, measured, no cut)

Run CI 557b52f (a clean clone, eight cores, 11:37-13:03 UTC; a by-hand flow, two logic benches and a model stage of
other work shared the machine for its first hour, outside .ci/run's own CPU): every configuration SIGNOFF PASS but
pod_predrv (OPEN), **85.9 minutes and 531 CPU-minutes** (user and system time of .ci/run and all it started), peak
1.5 GB. The project's ngspice runs, by their usage files (`python -m ospod.cost build/signoff`): 418 CPU-minutes in
249 decks: the lane benches 60 / 57 / 64 at tt / slow / fast (the write deck 1,480 CPU-s and the read deck 912 at
tt), the model benches 21 / 23 / 24, the drawn delay line's 64-code deck 8.6-11.5 CPU-minutes a run (eleven runs in
its own configuration, 110 CPU-minutes; three in the bench dqsdly, 29; one in each of the six model stages of the
benches lane and model), ron and slew 14, the pre-driver's own bench 4. The delay line's deck alone is thus about
200 of the 418 CPU-minutes. The same deck took 354 CPU-s at tt with the machine otherwise idle (the model stage of
`signoff sim signoff/ospod.toml model --corner tt` before the run), 516-690 inside the run: the contention of up to
30 processes on eight cores adds about half to each run's CPU.

Tried and not taken (by hand, the delay line's deck at tt on its extraction, codes 0-7): ngspice's truncation
tolerance trtol 1 with a 40 ps largest step, and trtol 2 with 25 ps, against the 10 ps step kept: codes moved by up
to 2.7 ps and 2.2 ps (a step is about 15 ps), as the 20 ps step had (design note "dqs_dly bench: tolerance and time
step"): the crossings are interpolated between time points, so the step stays.

Run CI 750fa48 (the same work with the pre-driver's repair and the logic's rework, 13:35-14:57 UTC, nothing else
on the machine): every configuration SIGNOFF PASS, **81.2 minutes and 597 CPU-minutes**, peak 1.6 GB; the project's
ngspice runs 475 CPU-minutes in 249 decks: the lane benches 65 / 65 / 72 at tt / slow / fast (the write deck
1,476 / 1,456 / 1,798 CPU-s, the read deck 995 / 972 / 963), the model benches 24 / 24 / 23, the delay line's deck
10.8-12.4 CPU-minutes a run (its own configuration's eleven 130, the bench dqsdly's three 34); the flow 46
CPU-minutes (route 2,100 s of wall time on four threads), the tests 30.8 minutes of wall time beside the rest (about
7 alone). The delay line's deck took 354 CPU-s at tt alone on the machine and 650 to 745 inside the run: contention
(up to 30 processes on eight cores through the first hour) about doubles a run's CPU, so a quiet machine's figures
do not add up to a CI run's.

The aims stay missed (pending, ci-budget): a whole run is over 80 minutes on eight cores and, at about 600
CPU-minutes under contention, would be far over 120 on two. What would cut it: the design's (the delay line's
extraction, one device a finger, 494 of them, run twenty times a CI run; the lane's write deck) and the contention
itself (no more simulations at once than cores; not tried: sign-off starts each configuration's benches together,
and the project's runner would have to queue its own runs across the sign-off processes).

Run CI b806612 (the same work with the pre-driver's bench holding the drawn pad, the ZQ replica's double rings and
the by-hand targets lane-gate, wl-dly-mismatch and half-speed FROM= added, none of them in CI; 18:33-19:53 UTC,
nothing else on the machine): every configuration SIGNOFF PASS, **79.3 minutes and 586 CPU-minutes**, peak 1.6 GB,
945 tests (28.3 minutes of wall time beside the rest); the project's ngspice runs 468 CPU-minutes in 249 decks; the
lane benches' write decks 1,459 / 1,468 / 1,836 CPU-s and read decks 1,012 / 1,047 / 1,000 at tt / slow / fast. No
lever was tried in this run; the aims stay missed (pending, ci-budget).

## One instance for a transistor's parallel fingers (2026-12-21/22, ninth attempt, measured)

**What changed.** The drawn delay line and pre-driver are simulated from the project's own extraction: Magic's netlist
with the fingers that share the four nets, W and L made one instance with m (design note "CI cost: one instance for a
transistor's parallel fingers"; `make extract`): 494 MOSFETs into 237 and 587 into 312, every capacitor kept; the
delays and the lane's waveforms the same to the printed digit (that note's table). Nothing else in the benches moved.

**Measured.** Run CI 5f7250b (2026-12-21 23:55 to 2026-12-22 00:49 UTC, a clean clone, this 8-core machine, nothing
else running; the commit also holds the write centring and the quarter-phase select, which add logic-bench cases and
3.9 % of the logic's area): every configuration SIGNOFF PASS, 969 tests, **53.2 minutes and 302 CPU-minutes** (user
and system time of .ci/run and all it started; 79.3 and 586 in run CI b806612), peak 1.5 GB. The project's ngspice
runs 205 CPU-minutes in 249 decks (468): a delay-line run 2.9-3.0 CPU-minutes (10.3-11.7), a lane bench 34 / 34 / 38
at tt / slow / fast (65 / 65 / 72), a model bench 11.3-11.9 (23). Each run's CPU fell by more than its devices: a
lane write deck holds the merged pre-drivers (22 % less CPU by hand on a quiet machine), yet the bench fell by half;
the same decks with fewer neighbours thrashing the cores' caches (the 64-code decks held 550-610 MB each before,
311-348 now) run nearer their quiet figures. Now the flow is the longest job (about 47 minutes: its route 1,764 s of
wall time for 1,630 CPU-s on four threads, a thread's worth under a load of 17), then ospod's spec stage (48 minutes)
and its faults (4.5).

Held to two cores (run CI T2 55298dd, `taskset -c 0,1`, 21:41-23:55 UTC, by the merge commit and its note, the other
six cores busy with two helpers' work, pinned off cores 0-1): every drawn block SIGNOFF PASS; stopped after 134.5
minutes in ospod's spec stage (the bench cpin and the logic bench still running, the faults not started), when the
project's ngspice runs had taken 206 CPU-minutes in 246 of the 249 decks; the tests took 26.8 minutes and the flow's
route 4,069 s of wall time on one thread. A whole two-core run would take about 150 minutes (an estimate from what
was left), over CI's 120. The aims stay missed (pending, ci-budget); what is left by size: the lane's decks (a write
deck 12-13 CPU-minutes a corner, a read deck about 10), the model stage simulated by both the benches model and lane
(about 11 CPU-minutes a corner each), the flow's route (27 CPU-minutes), the delay line's own configuration (11 runs,
33 CPU-minutes).

## Priorities by the length of each chain (2026-12-22, tenth attempt, measured)

**Cause.** In run CI 5f7250b the whole run's CPU (302 CPU-minutes) fits eight cores in 38 minutes, yet it took 53.2:
the lane bench's chain (its ZQ replica run, its model stage, its read deck; about 18 CPU-minutes) took 47 minutes of
wall time, each of its decks given a third of a core (its write deck 750 CPU-s in 2,136 s, its read deck 693 in
1,718) by up to 30 processes of equal priority on eight cores; the flow, a thread's worth of work, took 44 minutes the
same way. Everything else had room to wait.

**What changed** (commit 7cd924c; no deck, netlist or figure of the benches):
- signoff/ospod.toml: the benches other than the lane (model, dqsdly, ron, slew, logic) run at nice 10, their
  time-outs 120 minutes (ron and slew 30 before, the logic bench sign-off's default of 30);
- .ci/run: the tests at nice 5 (a few of them give a layout script or a deck of their own a time-out of 120-300 s, so
  not lower); the drawn blocks' sign-offs each on a third of the cores (`signoff run -j 3` on eight), their time-outs
  as before; the flow and ospod's sign-off at the normal priority;
- the lane bench runs its idle deck beside its read deck (it ran after it, 54 s of the chain in run CI 5f7250b), and
  the model stage runs the read step bench's rise and fall runs side by side (one after the other before, the longer
  half of that stage's chain);
- the delay line's deck on KLU (every code's delays the same to the printed digit at tt, slow and fast, 1-8 % less
  CPU: the deck's header).

**Measured.** Run CI 7cd924c (2026-12-22 02:14-02:55 UTC, a clean clone, this 8-core machine, nothing else running):
every configuration SIGNOFF PASS, 969 tests, **40.4 minutes and 296 CPU-minutes**, peak 1.6 GB; the lane's figures the
same as run CI 5f7250b's to the printed digit (errors, bits, eyes, energy, agreement, idle exit margin). The lane
benches took 24.0 / 24.1 / 26.2 minutes at tt / slow / fast (47); the flow 21.8 minutes (its route 823 s of wall time
for 1,551 CPU-s, 1,764 s before); the niced benches waited and then ran (ron and slew 20-25 minutes of wall time for a
few CPU-minutes, the model benches 11 from 02:39, the logic benches 5-8 from 02:42); ospod's spec stage 35.9 minutes
(48.1) and its faults 4.0; the tests 26.8 minutes at nice 5; every drawn block SIGNOFF PASS by 02:49. The project's
ngspice runs took 204 CPU-minutes (205): priorities move the work, they do not cut it.
**The eight-core aim (45 minutes) is met.** The two-core aim cannot be met by priorities: the run's CPU (296
CPU-minutes here, 270 on two cores with fewer neighbours) comes to at least 135 minutes on two cores however it is
ordered.

Held to two cores, the same commit (run CI T2 7cd924c, `taskset -c 0,1`, a clean clone, 2026-12-22 02:58-05:20 UTC,
the other six cores idle but for one by-hand ngspice run of the quarter-phase select, one process at nice 19 on core
7, 03:01-03:07): the whole run finished, every configuration SIGNOFF PASS, **142.2 minutes and 270 CPU-minutes**
(fewer neighbours than on eight cores: the project's ngspice runs 186 CPU-minutes against 204), peak 1.2 GB. ospod's
spec stage 130.8 minutes and its faults 10.8; the lane benches two at a time (sign-off's two slots on two cores: tt
and slow 02:59-03:59, fast 03:59-04:29), the niced benches after them (ron and slew to 04:37, the delay line's to
04:41, the model's to 04:56, the logic's to 05:09); the flow 79 minutes beside the rest (its route 3,750 s of wall
time for 1,486 CPU-s); the drawn blocks' sign-offs done by 04:36 (the delay line's eleven runs 78 minutes on one
slot); the tests 53.4 minutes at nice 5. One core was idle for about 14 minutes at the end: the logic bench ran one
Icarus run a corner on two cores, so its last corner (05:04-05:09) and the comparator-sense fault's logic bench
(05:11-05:20) each held one core alone. Repaired after the run (ospod.rtl.byte_workers): two Icarus runs a corner at
the least (two runs sharing a core cost no more CPU); by hand on two cores (`taskset -c 0,1 signoff sim
signoff/ospod.toml logic --corner fast`, 2026-12-22 05:27 UTC): 241 s of wall time for 455 CPU-s, the same 662
checks and no failure (the run above: 447 s of wall time beside the model bench at slow). The whole two-core run
was not made again. Over the aim of 110 minutes
and over the 120 at which CI stops on a two-core machine: the aim stays missed (pending, ci-budget). What would be
needed is about 60 CPU-minutes less (to about 210), which no setting gives: by size, the lane's decks (a write deck
12-16 CPU-minutes a corner, a read deck 9-11 in these two runs; the leg arrays' one device a finger with wire resistance, 249 devices
and 2,912 resistors an array, four arrays a deck, which the fingers' merge cannot take as it stands because each
finger's terminals are separate pieces of their nets), the model stage that the benches model and lane each
simulate (about 11 CPU-minutes a corner), the logic bench (about 9 CPU-minutes a corner alone, each case repeating
the whole start-up sequence), the delay line's eleven runs of its own configuration (33), the flow's route (25).

## The array's fingers merged with its wire resistance, the delay line's deck without resets, KLU (2026-12-22, eleventh attempt, measured)

**Cause.** Run CI 56b8ebc's CPU (257 CPU-minutes on eight cores; about 240 expected on two) leaves about 60
CPU-minutes to find for the two-core aim. By hand at tt on that run's decks (one ngspice run a core): the read step
bench took 116.2 CPU-s with the array as Magic extracts it, 70.1 with the array's schematic and 120.3 with its
capacitance only but its fingers apart, so the array's cost is its 231 fingers, not its resistors; the lane's read
and write decks spent 38 % and 29 % of their CPU in their four arrays (541.4 against 334.1, 670.3 against 476.9 CPU-s
with the schematic arrays). The delay line's 64-code deck, run twenty times a CI run, set each code with alterparam
and a reset: the reset sets the whole circuit up again (16 % of the deck), and each code ran 0.3 ns past its last
edge. The decks that hold an rc extraction without `.options klu` (the leg table, the idle deck, the slew and
pin-capacitance benches, the pre-driver's and the array's own benches) ran on ngspice's default solver.

**What changed** (commits 54ef14f and 45a2220):
- the leg array from the project's extraction in signoff/ospod.toml and signoff/pod_predrv.toml: Magic's
  wire-resistance netlist with each transistor's fingers' own pieces joined and then merged (layout/merge_fingers.py,
  `make extract`: 231 fingers into 70, 264 of 2,906 resistors dropped); signoff/pod_legs.toml judges the array alone
  on Magic's own, as before (design note "CI cost: one instance for a transistor's parallel fingers", last section:
  one leg's current within 0.05 %, the ron rows' pull-up 0.05-0.08 % lower, the pull-down the same);
- benches/dqsdly.sp: the code set by `alter` on its six sources with no reset, and each code's run 0.3 ns shorter (all
  64 codes at tt and slow on the extraction: every line the same to the digit; 123 against 177 CPU-s at tt);
- `.options klu` (ospod.spice.KLU) in the leg table, the idle deck, benches/slew_7leg.sp, benches/cpin_dq.sp, the
  pre-driver's bench and the array's leg bench: by hand at tt the same time points and figures to 7 digits or more
  for 22-65 % less CPU; `signoff sim` at tt: ron, slew, cpin, predrv and legs the same to the printed digit.

**Measured.**
Run CI 54ef14f (2026-12-22 07:42 to 08:14 UTC, a clean clone, this 8-core machine, nothing else running; the
merged array and the delay line's deck, not yet KLU): every configuration SIGNOFF PASS, 974 tests, **32.1 minutes and
231 CPU-minutes** (35.5 and 257 in run CI 56b8ebc), peak 1.6 GB; the project's ngspice runs 147 CPU-minutes (175):
a lane bench 24.3-26.5 (28.8-31.8), its write deck 557-696 CPU-s and read deck 407-429 (650-825 and 528-543), a
delay-line run 2.3 CPU-minutes (2.5-2.6), a model bench 7.5-7.6 (9.4-9.7); the lane benches 18.0-19.1 minutes of wall
time, ospod's spec stage 27.8 minutes (31.1) and its faults 3.7; the flow's route 733 s of wall time for 1,473 CPU-s. The lane's figures moved with the merged arrays: 0 errors in 280 / 282 / 280 write bits (276 / 278 /
276: the write deck's dividers out of the operating point in the other phase, so its stream starts 2 UI later) and
268 read bits at tt / slow / fast; read eye 482.7 / 439.3 / 520.5 mV (482.8 / 439.4 / 520.6) and 0.931 / 0.895 /
0.944 UI; 9.56 pJ/bit at tt (9.5614 against 9.5615); the ron rows' pull-up 0.05-0.10 % lower, the pull-down the
same to 0.001 ohm; slew within 0.15 %; every row met as before.

Held to two cores, the commit with KLU (run CI T2 45a2220, `taskset -c 0,1`, a clean clone, 2026-12-22 08:27 to
10:14 UTC, the other six cores idle): every configuration SIGNOFF PASS, 974 tests, **107.2 minutes and 212
CPU-minutes** (142.2 and 270 in run CI T2 7cd924c), peak 1.2 GB; every row's figure at every corner the same as run
CI 54ef14f's to the printed digit. The project's ngspice runs 132 CPU-minutes (186): the lane benches 69 (100;
22.7-23.8 a corner against 33.1-33.5), the model benches 20 (27), the delay line's configuration 23 (32; 2.1-2.2 a
run against 3.0-3.5), the bench dqsdly 5.8 (7.6). The lane benches ran
two at a time (tt and slow 08:27-09:04, fast 09:02-09:30), then ron, slew, dqsdly, model and logic (09:04-10:07),
ospod's faults to 10:14; the flow beside them to 09:38 (its route 3,341 s of wall time for 1,410 CPU-s); the drawn
blocks' sign-offs done by 09:41; the tests 55.4 minutes at nice 5. **Within the two-core aim of 110 minutes**, by 2.8
minutes: a slower two-core machine may not be.

The same commit on eight cores (run CI 45a2220, 2026-12-22 10:19 to 10:48 UTC, a clean clone, nothing else running):
every configuration SIGNOFF PASS, 974 tests, **28.9 minutes and 205 CPU-minutes**, peak 1.6 GB, every figure the
same as run CI T2 45a2220's; the project's ngspice runs 126 CPU-minutes; the lane benches 16-17 minutes of wall
time, ospod's spec stage 24.8 minutes and its faults 3.5; the flow's route 657 s of wall time for 1,353 CPU-s.
**Both aims are met**: 28.9 minutes against 45 on eight cores and 107.2 against 110 on two (CI stops at 120). The
two-core margin is thin (2.8 minutes); what is left by size, for a slower machine: the lane's decks (a write deck
557-696 CPU-s a corner, a read deck 407-429), the logic bench (about 10 CPU-minutes a corner and as much again under
the comparator-sense fault: by a profile of one case, Icarus 46 % of it, cocotb's Python and the model about 17 %,
the simulator's VPI look-ups about 17 %), the model stage that the benches model and lane each simulate (6.5 CPU-minutes
a corner each), the delay line's eleven runs of its own configuration (23), the flow's route (23).

## The same benches on a slower session: the two-core aim missed again (2026-12-22, measured, nothing changed)

**Seen.** Run CI f5c8e2d (2026-12-22 12:50 to 13:23 UTC, a clean clone, this 8-core machine, nothing else running;
the commits since 45a2220 add a bench to no configuration and 40 tests of a few seconds): every configuration
SIGNOFF PASS, every row's figure at every corner the same as run CI 45a2220's, **32.6 minutes and 233 CPU-minutes**
(28.9 and 205), within the aim of 45. Held to two cores (run CI T2 f5c8e2d, `taskset -c 0,1`, 13:25 to 15:25 UTC, the
other six cores idle): every configuration SIGNOFF PASS, **119.5 minutes and 237 CPU-minutes** (107.2 and 212 in run
CI T2 45a2220), **over the aim of 110** and half a minute under CI's stop at 120.

**Cause.** The same decks took more CPU in this session: the project's ngspice runs 146 / 149 CPU-minutes on eight /
two cores against 126 / 132; on two cores a lane bench 23.2-25.9 CPU-minutes a corner (22.7-23.8), a model bench
7.7-9.0 (6.5-6.6), the bench dqsdly 2.6-2.9 a corner (about 1.9); the tests 61.6 minutes at nice 5 (55.4); ospod's
spec stage 112 minutes of wall time. Nothing in the decks changed (the default write deck's text is held by its hash
in tests/test_lane.py), so the machine ran 5-40 % slower than in the session of run CI T2 45a2220: the 2.8 minutes of
margin that section gave were not enough for it.

**Not repaired here** (pending, ci-budget): what is left, by size, is the list at the end of the section before; no
cut was made in this session, since a two-core run to prove one takes two hours.

## The logic bench stops at its first failing case; one OpenBLAS thread (2026-12-22, thirteenth attempt, measured)

**Cause.** By run CI T2 f5c8e2d's records the logic bench is the largest user of CPU after the lane's and model's
decks: about 10 CPU-minutes at tt (610-650 CPU-s by hand this session), less at slow and fast, and under sign-off's
planted fault zq_cmp_sense all three corners again, every case run although the first case's ZQ checks already
fail (419 s of wall time on two cores in that run). A profile of the bench's full case at tt (`perf record` on the
Icarus run, 5,515 samples): Icarus's vvp 56 % (16 % of it in reduce4, the strength reduction of a vector net driven
one bit at a time: ospod_prbs7's lookahead nets; about 20 % in dynamic_cast and strcmp under variable loads of the
processes), libstdc++ and libc 20 %, numpy 6 %, Python 6 %, and 8 % in OpenBLAS's worker threads spinning between
the model's small calls.

**What changed** (commit 65c5e71):
- ospod.rtl.bench: each Icarus run of the byte ends after the first case that fails a check (not a listed miss);
  the bench prints the cases it did not run; `python -m ospod.rtl bench --all` runs every case. A run that says it
  stopped with no failed check is refused (join_results, bench; tests/test_logic_split.py, tests/test_rtl.py). A
  passing bench runs every case as before; the row logic_bench_failures fails on the first failure as before.
  Under zq_cmp_sense at tt by hand: failures 53, 145 checks, 43 cases not run, 21 CPU-s against about 600.
- ospod/__init__.py: OPENBLAS_NUM_THREADS=1 unless set outside (the simulator's embedded Python inherits it). The
  bench's full case at tt: 24.0 against 26.9 CPU-s; the whole bench at tt 610 CPU-s, every check line the same; the
  tests 445 against 478 CPU-s.

**Measured and not taken.**
- ospod_prbs7's lookahead written without one assign a bit (reduce4 gone from the profile): as functions called in
  the clocked blocks, 40.8 CPU-s for the full case; as functions in continuous assigns, 25.8; as whole-vector stages
  of six bits (wires of a generate loop), 25.8; against 24.0 as it is: Icarus's functions and its vector XOR, AND and
  OR took what reduce4 had taken.
- The flow at CORE_UTILIZATION 35 and PLACE_DENSITY 0.50 (against 45 and 0.60), one thread, stopped after the
  detailed router's second iteration: its first two iterations 342 and 306 CPU-s against 391 and 340 (about 2
  CPU-minutes of the route's 25), violations 4,213 and 600 against 4,165 and 641; not worth a larger block.
- The undriven strobe's glitch generator of tb_byte is 7 % of the full case (22.4 against 24.0 CPU-s without it);
  kept, since it is what shows a gate open outside the preamble.

**Measured** (run CI T2 66b85ce: the commit above with the write FIFO merged, ospod_tx_fifo and its logic-bench
case txfifo, design note "Write path: ..."; `taskset -c 0,1`, a clean clone, 2026-12-22 18:04 to 20:11 UTC, the
other six cores idle): every configuration SIGNOFF PASS, 1020 tests, **127.2 minutes and 251.5 CPU-minutes**, peak
1.2 GB: over the aim of 110 and over the 120 at which CI stops. The project's ngspice runs took 164 CPU-minutes
against 149 in run CI T2 f5c8e2d on the same decks (a lane bench 28.1-30.5 against 23.2-25.9 a corner, the delay
line's configuration 30.6 against about 25, a model bench 7.0-8.5 against 7.7-9.0), so the machine ran slower again; the
rest of the run took 87.5 CPU-minutes against 88: the stop after a failing case (faults 112 s of wall time against
421) and the one OpenBLAS thread took back about what the write FIFO added (the flow's route 1,739 CPU-s against
1,515 for its 21,039 cells; the logic bench's case txfifo about 80 CPU-s a corner; the bench 647 / 511 / 420 s of
wall time at tt / slow / fast). The tests took 74.5 minutes at nice 5.

**Left** (pending, ci-budget): on this machine's speed in this session the run's CPU alone is about 125 minutes on
two cores. What is left, by size: the lane's decks (a write deck 10.7-13.2 CPU-minutes a corner, a read deck 8.3-8.6),
the delay line's 64-code deck (23 runs a CI run, 54 CPU-minutes together; by hand at tt, codes 0-3, its operating
point at each code about a fifth of a code's CPU, its 10 ps step and three iterations a point the rest), the model stage that the benches model and lane each simulate (about 7 CPU-minutes a
corner each), the logic bench (about 30 CPU-minutes over three corners, 80 % of it Icarus), the flow's route (29).
A cut of 20 % or more is needed for a margin on a slower machine; none of those is a change of one setting.

## The flow's global routing, and what else was measured (2026-12-22, fourteenth attempt, measured)

**Cause.** After run CI T2 66b85ce (127.2 minutes on two cores, 251.5 CPU-minutes) the largest users of CPU, by
that run's usage files and logs: the lane's decks (write 639-793 CPU-s a corner, read 499-513), the delay line's
64-code deck (23 runs, 54 CPU-minutes), the read step decks of the model stages (12 runs, 21), the flow's route
stage (1,739 CPU-s), the logic bench (about 10 CPU-minutes a corner), the tests (465 s on one core alone this
session, 430 of them in twelve tests that run the logic bench on planted faults).

**What changed** (commit 98dd9ec, from branch drt): flow/fastroute.tcl holds back 80 % of Metal2 and 60 % of Metal3
in global routing (60 % / 40 % before). Seven variants of the whole flow on one thread, three side by side with
nothing else of weight (design note "The logic's OpenROAD flow", failure 4): the route stage 1,162 CPU-s against
1,467 (a repeat of each: 1,202 against 1,532, -21 %), 0 router violations, setup +0.110 ns at slow and hold +0.046
ns at fast (+0.130 / +0.041 before).

**Measured and not taken.**
- The delay line's deck (all 64 codes at tt on the extraction, six runs side by side, 2026-12-22): as it is 120.2
  CPU-s; trtol 1 at the 10 ps step 119.1 (every delay within 0.07 ps); trtol 1 at 20 ps 105.4 (delays -0.6 to +2.8
  ps, step max 17.77 against 17.19 ps); trtol 2 at 20 ps 95.0 (+0.6 to +3.1 ps, step max 17.78); trtol 1 at 30 and
  50 ps 107.7 and 110.6 (up to -3.6 / +3.4 ps, step max up to 19.04). A 20 ps step moves the delays by up to a
  fifth of a step for 12-21 % less CPU: not taken, as in the bench's tolerance note.
- The delay line's operating points: `op` alone at 16 codes took 5.7 CPU-s, 309 Newton iterations a code under
  gmin stepping (about a fifth of the deck, as the last section said); without noopiter 6,553 iterations (the
  direct start fails into gmin stepping), with rshunt 1e12 the same, with source stepping alone (gminsteps 0) it
  fails. No faster start was found.
- The logic bench on Verilator 5.046 (branch vl, an experiment on a copy; tb_byte's delayed assignments as one
  process an event under `ifdef VERILATOR`, since Verilator keeps one pending value a statement; the read
  dividers' process split; tb integers read signed): the 48 byte cases at tt 361 CPU-s with the models' builds
  against 640 on Icarus (-44 %); 693 of 694 checks the same to the text, every case's codes and every pass the
  same; one check's text differs (wl_noise_flagged: 20 points on Icarus, 38 on Verilator), because ospod_wrlvl's
  feedback register takes the read FIFO's new output at edges that clk300 and clk75 share on Verilator and its old
  one on Icarus. Not taken: until that ordering is understood, a pass on Verilator is not the same evidence.
- The tests alone on one core (`pytest --durations`): 1020 tests in 465.6 s; the twelve that run the logic bench
  on a planted fault or a corner's cases take about 430 s (the write leveling's and write training's 65 and 57 s).
- A profile of the logic bench's Icarus run (vvp, 40 s of the full case at tt): 23 % in dynamic_cast and strcmp
  (vvp's own type-info compares under its variable loads), 16 % in reduce4 (ospod_prbs7's lookahead nets, whose
  rewrites were slower), the bench's Python 3 %.

**Measured** (commit 98dd9ec, clean clones, `env -i PATH HOME=$(mktemp -d)`). Run CI 98dd9ec (2026-12-22 23:07 to
23:39 UTC, this 8-core machine, nothing else running): every configuration SIGNOFF PASS, 1020 tests, **32.1 minutes
and 238 CPU-minutes** (31.3 and 232 in run CI 66b85ce), peak 1.6 GB; every row's figure the same as run CI 66b85ce's
but the flow's slacks (+0.110 ns setup at slow, +0.046 ns hold at fast, 21,152 cells) and zq_replica's off current
and mismatch at the fifth digit (sign-off's own extraction of the replica numbered its net pieces otherwise in this
run; the two-core run's are run CI 66b85ce's to the digit); the route stage 1,217 CPU-s on four threads; the
project's ngspice 157 CPU-minutes. Held to two cores (run CI T2 98dd9ec, `taskset -c 0,1`, 23:41 to 01:37 UTC, the
other six cores idle): every configuration SIGNOFF PASS, the same figures, **115.5 minutes and 227 CPU-minutes**
(127.2 and 251.5 in run CI T2 66b85ce), peak 1.2 GB: **over the aim of 110** and 4.5 minutes under the 120 at which
CI stops. The project's ngspice 148 CPU-minutes against 164 on the same decks (a lane bench's write deck 570 / 570 /
724 CPU-s against 639 / 640 / 793, its read deck 447 / 431 / 425 against 509 / 499 / 513; the delay line's 23 runs
47 against 54), so most of the 24 CPU-minutes come from the machine's speed in this session and about 8 from the
route (1,233 CPU-s against 1,739); the rest of the run 79 CPU-minutes against 87.5; ospod's spec stage 113 minutes
of wall time, the tests 64.8 minutes at nice 5.

**Left** (pending, ci-budget): on a session as slow as that of run CI T2 66b85ce this commit would take about 243
CPU-minutes, about 122 minutes on two cores. The levers found, by size: the logic bench and the tests' logic-bench runs on Verilator (44 %
of the bench's CPU at tt; first the clk300 / clk75 ordering at ospod_wrlvl's feedback register explained and the
bench's evidence shown the same), the lane's decks (device evaluation, the pre-drivers' 312 transistors each, four
to a write deck), the delay line's deck (its 10 ps step and gmin-stepped operating points at the floor found; only
fewer runs would cut it, and its rows are locked in two configurations), the model stage that the benches model
and lane each simulate (the read step decks 20 CPU-minutes, the benches sharing no results).

## The operating points, the delay line's codes in one run, and the other settings measured (2026-12-23, fifteenth attempt, measured, nothing taken)

**Cause.** Run CI T2 98dd9ec's usage files (one a ngspice run, 249 runs, 148 CPU-minutes of the run's 225 of user
time): the lane's write decks 31.1 CPU-minutes (three), the dqs_dly configuration's delay-line deck 25.3 (eleven),
the lane's read decks 21.7 (three), the delay-line deck in the benches lane, dqsdly and model 7.5, 6.9 and 6.7
(three each), the read step decks 20.0 (twelve), the ZQ decks 16.5 (zq_threshold0 5.5, zqrep 6.2 in 22 runs,
zq_cmp_mismatch 2.0), the slicer's mismatch decks 4.7 (96); beside them the flow 26 CPU-minutes (the route stage
1,233 CPU-s, global routing 131 of them; global placement 80, the final report 59), the logic bench about 23 (from
its runs' times) and the tests 7.8. A profile of the delay-line deck (`perf record`, six codes at tt on the
extraction): the PSP model's evaluation 60 % (psp103.osdi), the C library's pow, log and exp 15 %, ngspice itself
19 %.

**Measured and not taken** (by hand, on copies of run CI 98dd9ec's decks with their headers and netlists, two to
six runs side by side on the otherwise idle machine).
- Every deck's operating point starts from a singular matrix: ngspice names the PSP model's internal noise node
  (`#NOI`) of a transistor, or a piece of a leg array's net in the extraction, and goes to dynamic gmin stepping.
  The read step deck's operating point alone: 1,664 Newton iterations, 14.2 of the run's 96 CPU-s. rshunt 1e12
  leaves the noise nodes singular (1,510 iterations, the operating point different in the last digits); gshunt
  1e-12 makes the dynamic stepping fail (34 CPU-s); pivtol 1e-25 changes nothing, pivrel 1e-6 the last digits;
  gminfactor 3, 5, 30 and 100 take 1,674 to 2,258 iterations; the default sparse solver 575 iterations with a
  different operating point in the last digits, and KLU is what the transients need.
- The delay-line deck with gminfactor 100: its 64 operating points alone 10.5 against 19.8 CPU-s at tt, the whole
  deck 110.9 against 120.0 CPU-s at tt (-7.6 %) and 104.9 against 113.6 at fast, but 115.6 against 114.5 at slow
  and 115.8 against 116.6 in the slow mismatch sample 3 (the dqs_dly configuration's eight samples are at slow);
  delays within 0.01 ps of the deck's. About 1.2 CPU-minutes a CI run: not taken.
- The 64 codes in one transient (the run stopped after each code's edges, the code's sources and IN's PWL altered,
  the run resumed; one operating point instead of 64): code 0 within 0.5 ps of the deck's, code 1's rising delay
  1.5 ps longer and code 2's 17 ps shorter, the sweep then not monotonic. The switched loads carry the last code's
  charge into the next code's edges, which the deck's operating point a code clears. Not valid: stopped.
- The ZQ decks with noopiter (the direct Newton start, which fails on these decks after about 77 iterations a
  trial, skipped): every printed line the same on 16 decks (zq_dc0, zq_dc1, zq_settle and zq_threshold0 of the
  bench ron at tt, slow and fast; zqrep at tt, slow, fast and the tt mismatch sample 1; zq_cmp_mismatch has no
  options line of its own and was not run), 1-54 % less CPU a deck (zq_threshold0 24.9 against 21.1 CPU-s at tt,
  zqrep 15.8 against 14.3): about 1.5 CPU-minutes a CI run, under a minute on two cores; not taken alone.
- ngspice's start-up with the kit's models: 0.17 s; the lane-type decks (236,215 lines with the extractions) take
  4.4 s to expand and parse a run.
- The logic bench on Verilator (branch vl2, a helper's, on top of branch vl): tb_byte's clock process alone (both
  clocks toggled in one process, a clk300 register through a combinational count into a clk75 flip-flop of another
  module) gives the old value at every shared edge on Icarus 13 and on Verilator 5.046 alike; the one check that
  differed came instead from tb_byte's seeded draws: Verilator's $random(seed) gives another sequence than IEEE
  1364's (the first glitch wait 291 against 352 ps), so the undriven strobe's glitches, and through the read FIFO's
  write pointers in write leveling the feedback's latency, differed. With the draws computed by IEEE 1364's formula
  in the bench (checked against Icarus's $random over every upper part of the seed) and the fall divider's power-up
  state cleared on Verilator where Icarus clears it on div_rn's X -> 0, every check's text is the same on both at
  tt (694, also split three ways), slow (475) and fast (598), and in the two unit benches. CPU, one process a
  corner, Icarus against Verilator's build and run: tt 659 against 46 + 235 CPU-s, slow 548 against 53 + 205, fast
  597 against 52 + 230; the tt bench split three ways 783 against 463 CPU-s with its three builds. The trace also
  showed that a case's checks depended on the cases before it in its run (design note "Logic bench: a case's draws
  depended on the cases before it"; repaired on main). Not taken in this session: the bench on Verilator needs a
  build a run (about 50 CPU-s; the fault zq_cmp_sense's three corners too), the tests stay on Icarus, and a
  clean-clone CI of it on two cores did not fit the session's time.

**Left** (pending, ci-budget): the settings of the simulator are at the floor found; what would cut the run's CPU
is design (fewer transistors evaluated in the lane's decks: four 312-transistor pre-drivers to a write deck), fewer
runs (the delay-line deck's 23, its rows locked in two configurations), or the logic bench on Verilator (branch
vl2: the same checks at every corner, 43 % of Icarus's CPU in one run a corner and 59 % split three ways, with the
builds).

# ospod datasheet (fourth cut)

The data-byte slice of a DDR4-style POD interface on IHP SG13G2. This page states what the IP is and what
has been simulated of it; every figure names its source and the run that made it. One block is drawn, the
driver's leg array (pod_legs): figures marked extracted simulate its extraction (wire resistance included)
with every other block on its schematic and estimated wire loads. No compliance with any standard is
claimed: the channel and the DRAM end are the project's own bench models.

## Interface
- Eight DQ pins and a differential strobe (DQS_T, DQS_C); ngspice carries DQS and two DQ as transistors.
- 1.2 Gb/s per pin (UI 833.3 ps), write and read, from quadrature 600 MHz clocks (bench) and a 300 MHz
  divided clock; nibbles of four bits at 300 MHz in, 4 x 300 Mb/s out of the receive deserialisers.
- Supplies: VDD (core) and VDDQ (POD), both 1.2 V +/-5 %; 0 to 95 degC.
- Bias: two 50 uA currents into IBIAS pins (strobe receiver and strobe delay line).
- ZQ: one pin to a board resistor of 240 ohm to VDDQ (the replica legs and comparator in zq_replica).
- Logic side: 16-bit words per DQ at 75 MHz each way, a 300 MHz nibble clock, and a 16-bit register bus
  (the register map: docs/registers.md).

## Modes of the driver (pod_driver)
| mode | pull-up legs | pull-down legs | resistance (0.5 VDDQ, calibrated codes) |
|---|---|---|---|
| drive, 34.3 ohm | 7 | 7 | 33.5-35.7 ohm at tt, slow, fast (schematic legs) |
| drive, 40 ohm (used on write) | 6 | 6 | one leg 242.5-256.6 ohm pull-down, 239.0-255.9 ohm pull-up (extracted), so 40-43 ohm |
| ODT 120 / 60 / 40 ohm (60 ohm used on read) | 2 / 4 / 6, data held high | 0 | 60 ohm: 58.7 / 59.1 / 62.6 ohm at tt / slow / fast (schematic legs); 120 ohm reads 125 ohm at fast |
| hi-Z | 0 | 0 | pin capacitance 0.72-0.73 pF with pad and ESD (extracted; 0.53-0.54 pF on the schematic legs) |

Source: the sign-off benches ron and cpin in run CI 3a07701 (extracted), and the driver's block benches
(benches/driver_odt.sp) on the schematic, 2026-12-19. The leg array: 3375 um^2, DRC clean in the kit's
deck, LVS matched, 500 fF of wiring (signoff/pod_legs.toml, SIGNOFF PASS in run CI 3a07701).

## Codes and how they are found
| code | width | found by |
|---|---|---|
| PDCAL, PUCAL | 4 bits each (binary-weighted calibration FETs in each leg) | ospod_zq_cal: four tries a side against zq_replica, pull-down against the board's 240 ohm first, then pull-up against the pull-down replica; an open or shorted ZQ ends in a flagged failure |
| DLY | 6 bits (64 codes, at most 15.5-22.8 ps a step, range 903-1055 ps over the corners) | ospod_train: the delay line's half UI in codes measured against the 600 MHz quarter phases (four kit flip-flops on the delayed strobe), then delay sweep, Vref sweep, delay sweep again with the PRBS7 checkers on all eight DQ; the centre of a passing run inside the range, else a whole failing region's centre +/- half a UI |
| VREF | 6 bits (8 mV a step from 0.48 VDDQ) | ospod_train (as above) |
| leg enables | 7 + 7 | registers: 6 legs drive on write (40 ohm), 4 pull-up legs terminate on read (60 ohm) |

Every code can be read and overridden through the register block. At each corner the lane runs on the
codes that the logic found on the model built from that corner's block simulations (README, "Codes").

## Energy, eyes and margins (run CI 3a07701; transistors with the extracted leg array, or the model)
| figure | tt | slow | fast |
|---|---|---|---|
| write energy per DQ pin, far termination and an eighth of the strobe slice included (pJ/bit) | 9.02 | 8.23 | 9.65 |
| of which the DQ slice with its far termination (pJ/bit) | 7.01 | 6.39 | 7.51 |
| write eye at the DRAM pin (mV, UI) | 546, 0.92 | 520, 0.91 | 561, 0.91 |
| read eye at the slicers, trained Vref (mV, UI) | 487, 0.938 | 460, 0.932 | 529, 0.935 |
| peak-distortion read eye (model; mV, UI) | 475, 0.916 | 449, 0.916 | 518, 0.915 |
| read eye after the budget (model; mV, UI) | 424, 0.836 | 401, 0.833 | 466, 0.837 |
| timing margin at 1e-12 (model estimate: DJ 30 ps pk-pk, RJ 3 ps rms assumed; UI) | 0.786 | 0.783 | 0.787 |
| strobe from the read eye centre (model / lane DQ0; ps) | -3.4 / -3.2 | +0.1 / -1.2 | -3.2 / -4.6 |
| slew, seven legs into 25 ohm (rise / fall, V/ns) | 7.33 / 9.53 | 5.52 / 7.01 | 9.00 / 12.30 |

PRBS7 was error-free on every corner in 300-306 write and 292 read bits (both DQ): a short run, which
proves no low error rate. The strobe delay line's bias is held by gate-oxide decoupling (1600 um^2 a line):
after a static strobe the delay line's own delay moves by 1-2 ps over the first 80 ns (19-22 ps before the
decoupling), while the pads and dqs_rx still add about 14 ps over the first 40 ns of a burst; the bias needs
about 0.6 us after power-up. Idle power is not given: idle is not built.

ZQ calibration over 45 PVT cases (process tt, ss, ff, sf, fs; 1.14, 1.2, 1.26 V; 0, 27, 95 degC; make
cal-cases, docs/cal-cases.md): the leg at the logic's code inside its three RON rows in 44 of 45 cases
(pull-down) and 43 of 45 (pull-up), the same on the schematic legs and on every leg of the extracted array;
the failing cases are ss 1.14 V 0 degC (the replica's bench could not measure its comparator) and, pull-up
only, ff 1.2 V 27 degC (272 ohm at 0.5 VDDQ extracted).

## Not built yet
The layout of every block but the leg array, the logic's OpenROAD flow, idle with code retention and its
exit, the periodic short ZQ's trigger, half-speed mode, data-bus inversion and write leveling.

## Figures
The README's results table holds every row of the specification with its figure, corner, source and run,
or the reason it is open. Only the sign-off command's SIGNOFF PASS signs the IP off; it is not signed off.

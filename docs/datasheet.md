# ospod datasheet (third cut)

The data-byte slice of a DDR4-style POD interface on IHP SG13G2. This page states what the IP is and what
has been simulated of it; every figure names its source (schematic or model) and the run that made it.
No layout exists yet, so no figure here is from an extracted layout. No compliance with any standard is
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
| mode | pull-up legs | pull-down legs | resistance (schematic, 0.5 VDDQ, calibrated codes) |
|---|---|---|---|
| drive, 34.3 ohm | 7 | 7 | 33.5-35.7 ohm at tt, slow, fast |
| drive, 40 ohm (used on write) | 6 | 6 | one leg 237.1-247.8 ohm pull-down, 234.7-250.2 ohm pull-up, so about 40 ohm |
| ODT 120 / 60 / 40 ohm (60 ohm used on read) | 2 / 4 / 6, data held high | 0 | 60 ohm: 58.7 / 59.1 / 62.6 ohm at tt / slow / fast; 120 ohm reads 125 ohm at fast |
| hi-Z | 0 | 0 | pin capacitance 0.53-0.54 pF with pad and ESD |

Source: the driver's block benches (benches/driver_odt.sp, benches/cpin_dq.sp) and the sign-off benches
ron and cpin, on the schematic, 2026-12-19.

## Codes and how they are found
| code | width | found by |
|---|---|---|
| PDCAL, PUCAL | 4 bits each (binary-weighted calibration FETs in each leg) | ospod_zq_cal: four tries a side against zq_replica, pull-down against the board's 240 ohm first, then pull-up against the pull-down replica; an open or shorted ZQ ends in a flagged failure |
| DLY | 6 bits (64 codes, at most 14.7-22.5 ps a step, range 876-1040 ps over the corners) | ospod_train: the delay line's half UI in codes measured against the 600 MHz quarter phases (four kit flip-flops on the delayed strobe), then delay sweep, Vref sweep, delay sweep again with the PRBS7 checkers on all eight DQ; the centre of a passing run inside the range, else a whole failing region's centre +/- half a UI |
| VREF | 6 bits (8 mV a step from 0.48 VDDQ) | ospod_train (as above) |
| leg enables | 7 + 7 | registers: 6 legs drive on write (40 ohm), 4 pull-up legs terminate on read (60 ohm) |

Every code can be read and overridden through the register block. At each corner the lane runs on the
codes that the logic found on the model built from that corner's block simulations (README, "Codes").

## Energy, eyes and margins (run CI 3eac7b6, schematic unless said)
| figure | tt | slow | fast |
|---|---|---|---|
| write energy per DQ pin, far termination and an eighth of the strobe slice included (pJ/bit) | 9.15 | 8.33 | 9.82 |
| of which the DQ slice with its far termination (pJ/bit) | 7.11 | 6.46 | 7.64 |
| write eye at the DRAM pin (mV, UI) | 558, 0.93 | 530, 0.93 | 575, 0.92 |
| read eye at the slicers, trained Vref (mV, UI) | 488, 0.946 | 456, 0.927 | 540, 0.941 |
| peak-distortion read eye (model; mV, UI) | 471, 0.922 | 443, 0.915 | 520, 0.923 |
| read eye after the budget (model; mV, UI) | 422, 0.843 | 394, 0.832 | 468, 0.845 |
| timing margin at 1e-12 (model estimate: DJ 30 ps pk-pk, RJ 3 ps rms assumed; UI) | 0.792 | 0.782 | 0.794 |
| strobe from the read eye centre (model / lane; ps) | -0.1 / +8.3 | -10.4 / -2.4 | +10.6 / +31.7 |

PRBS7 was error-free on every corner in 300-306 write and 292 read bits (both DQ): a short run, which
proves no low error rate. At fast the lane's strobe sits about two delay steps late of the eye centre: the
strobe path settles for some 40 ns after the strobe starts, which the model's short block benches miss (an
open item). Idle power is not given: idle is not built.

## Not built yet
The leg array's layout (every figure here is from the schematic; the specification's ron, mismatch, slew and
pin-capacitance rows are extracted rows), the logic's OpenROAD flow, idle with code retention and its exit,
the periodic short ZQ's trigger, half-speed mode, data-bus inversion and write leveling.

## Figures
The README's results table holds every row of the specification with its figure, corner, source and run,
or the reason it is open. Only the sign-off command's SIGNOFF PASS signs the IP off; it is not signed off.

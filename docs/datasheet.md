# ospod datasheet (first cut)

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

## Modes of the driver (pod_driver)
| mode | pull-up legs | pull-down legs | resistance (schematic, tt, 0.5 VDDQ) |
|---|---|---|---|
| drive, 34.3 ohm | 7 | 7 | pull-up 34.2 ohm, pull-down 35.3 ohm |
| drive, 40 ohm (used on write) | 6 | 6 | pull-down 41.2 ohm |
| ODT 120 / 60 / 40 ohm (60 ohm used on read) | 2 / 4 / 6, data held high | 0 | 119.6 / 59.8 / 39.9 ohm |
| hi-Z | 0 | 0 | 4.6 nA leakage |

Source: `benches/driver_odt.sp` on the schematic at tt, run by hand on 2026-12-18.

## Codes
Calibration PUCAL, PDCAL (4 bits each, binary-weighted FETs in each leg); strobe delay DLY (5 bits, about
23 ps a step at tt); Vref (6 bits, 8 mV a step from 0.48 VDDQ). In this first cut they are fixed inputs
(README, "Fixed codes"); ZQ calibration and training are the next issue.

## Figures
The README's results table holds every row of the specification with its figure, corner, source and run,
or the reason it is open. Only the sign-off command's SIGNOFF PASS signs the IP off; it is not signed off.

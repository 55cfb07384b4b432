# driver: split supplies, an off pull-up leg's gate below its source

- What was seen: VDD and VDDQ are each 1.2 V +/-5 %, independently. In the first cut the whole pre-driver
  was on VDD, so an off pull-up leg's PMOS gates sat at VDD while their sources sat on VDDQ. At VDD 1.14 V /
  VDDQ 1.26 V (|Vgs| = 0.12 V) an off pull-up leg leaked 12 times more than with matched supplies (the
  issue's figure); in the sweep below, the hi-Z pin's leakage from the seven off pull-up legs of the first
  cut went from 11.7 to 279 nA at tt (24 times), 27 to 415 nA at slow, 34 to 836 nA at fast.
- Cause: the pull-up legs' gate level came from the wrong supply.
- Fix: pod_predrv's 35 pull-up gate drivers (the NAND2 / NAND3 of pod_predrv_pu_leg) are on VDDQ, so every
  pull-up gate swings 0..VDDQ; pod_predrv gains a VDDQ port (pod_driver passes its own). Their inputs stay
  at VDD levels (the data DU and the static PUEN, PUCAL): the largest difference, 0.12 V, is far below the
  PMOS threshold, so a VDD-level high leaves the PMOS it drives in subthreshold, and that PMOS only draws
  current where its gate's output is low (an enabled leg driving high): tens of nA against mA of drive.
  No cross-coupled shifter was added (it would cost delay and edge asymmetry at 1.2 Gb/s, and
  transistors in the lane) and no transistor was added at all.
- A first placement of the boundary one stage earlier (the tree's last inverter I4U on VDDQ too) moved
  the pull-up path's delay against the pull-down path's with the supplies: at VDD 1.26 / VDDQ 1.14 the
  pull-down left about 30 ps before the pull-up came and the pad dwelt at VDDQ/2, so that the 0.4-0.6 VDDQ
  slew fell to 3.8 V/ns at tt and 3.1 V/ns at slow (6.9 and 5.1 matched); at VDD 1.14 / VDDQ 1.26 the two
  overlapped (12.4 V/ns). With the boundary at the gates, one stage of each path is on the other supply
  and the spread is small (table).
- Results (`make driver-split`: benches/driver_split.py, schematic, run 2026-12-19 03:40-03:48 UTC by hand).
  Each row: the corner's process and temperature with the supplies given; the codes are those the ZQ
  search ends at on zq_replica at the same supplies (ospod.char.legs.zq); leakage and RON from
  benches/driver_split.sp (DC), delay (D 50 % to pad 50 %) and slew (seven legs into 25 ohm to VDDQ/2,
  0.4-0.6 VDDQ) from benches/slew_7leg.sp; "first cut" is the committed driver before this change
  (commit 05a9850) with its fixed codes, in the same DC deck.

| corner | VDD | VDDQ | PUCAL / PDCAL | off PU leak at DQ = 0 (nA), D 0 / 1 | first cut (nA) | off PD leak (nA) | hi-Z IDDQ (nA) | first cut hi-Z IDDQ (nA) | RON 7 legs PU / PD (ohm) | delay rise / fall (ps) | slew rise / fall (V/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 1.2 | 6 / 5 | 11.15 / 11.15 | 11.66 | 2.88 | 14.6 | 11.4 | 33.53 / 33.98 | 311 / 303 | 6.85 / 11.55 |
| tt | 1.14 | 1.26 | 5 / 7 | 11.86 / 11.86 | 278.52 | 3.01 | 15.8 | 278.3 | 33.78 / 34.32 | 345 / 333 | 6.29 / 8.82 |
| tt | 1.26 | 1.14 | 6 / 3 | 10.51 / 10.51 | 0.87 | 2.76 | 13.5 | 0.6 | 35.08 / 34.52 | 284 / 279 | 8.05 / 11.85 |
| slow | 1.14 | 1.14 | 12 / 12 | 25.42 / 25.42 | 27.35 | 5.26 | 27.9 | 27.2 | 33.77 / 33.87 | 422 / 412 | 5.12 / 8.32 |
| slow | 1.14 | 1.26 | 9 / 13 | 28.29 / 28.29 | 415.27 | 5.66 | 31.1 | 415.2 | 34.20 / 34.01 | 423 / 409 | 5.58 / 7.45 |
| slow | 1.26 | 1.14 | 12 / 8 | 25.42 / 25.42 | 5.61 | 5.26 | 27.9 | 5.5 | 33.77 / 33.61 | 346 / 342 | 6.79 / 12.06 |
| fast | 1.26 | 1.26 | 1 / 1 | 33.30 / 33.30 | 34.07 | 5.76 | 43.5 | 33.2 | 35.75 / 35.40 | 235 / 226 | 8.68 / 15.08 |
| fast | 1.14 | 1.26 | 1 / 4 | 33.30 / 33.30 | 836.45 | 5.76 | 43.5 | 835.8 | 35.75 / 34.09 | 282 / 268 | 6.61 / 11.60 |
| fast | 1.26 | 1.14 | 3 / 1 | 29.53 / 29.53 | 2.13 | 5.24 | 37.0 | 1.3 | 33.84 / 34.37 | 236 / 229 | 8.37 / 14.45 |

- Reading: the off pull-up leakage at VDD 1.14 / VDDQ 1.26 is now within 0-11 % of the matched value
  at every corner (first cut: 15 to 25 times); the hi-Z VDDQ current rises by at most 12 %; seven-leg RON
  stays within 33.5-35.8 ohm (the codes recalibrate with the supplies); the delay follows VDD (the tree is
  on VDD): 284-345 ps at tt against 311/303 matched; slew is at least 5.6 V/ns rising and 7.5 V/ns falling
  in every case (slow, VDD 1.14 / VDDQ 1.26 the lowest rise).

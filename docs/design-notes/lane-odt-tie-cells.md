# Lane: the static ODT pre-driver as tie cells

**Seen.** In the lane's read deck the four ODT drivers (DQS_T, DQS_C, DQ0, DQ1, four pull-up legs on as
60 ohm) were whole pod_drivers. Their pre-drivers are static on read (D held high, the enables and codes
tied) yet held most of the deck's transistors (first cut: 2336 of 3288; with this issue's pre-driver, 4 x 424
= 1696 of 2684), and ngspice evaluates every transistor at every time point whether it switches or not.

**Cause.** A static pre-driver only holds each leg gate at a rail: in ODT, pull-up leg k's gate G is low
when k < odt_legs, its cal gate i low when PUCAL bit i is also 1, every other pull-up gate at VDDQ and every
pull-down gate at 0 (pod_predrv's gating). What the rest of the lane sees of it is the gate nets' drive
against the legs' Miller coupling from DQ.

**Change.** The read deck keeps the fourteen pod_leg_pu / pod_leg_pd of each pin, with pod_driver's wire
loads (5 fF a gate net, 40 fF on the DQ strap), and gives each leg gate that is on its own sg13g2_tielo on
VDDQ (the pre-driver gives each gate its own output); the gates that are off share one sg13g2_tiehi on VDDQ
(pull-up side) and one sg13g2_tielo on VDD (pull-down side), their wire loads summed there
(ospod.lane.odt_legs). The write deck is unchanged: its pre-drivers switch. `python -m ospod.lane ... --odt
predrv` still builds the read deck with the whole pod_drivers, for this comparison.

**Checked** (a scratch script that compares the two read decks' waveforms, not committed; schematic, typical
corner, codes pdcal 7, pucal 7, dly 17, vref 33, largest step 10 ps, 2026-12-19). The tie-cell deck is the
lane's read run of 168 bits a pin (`python -m ospod.lane --corner tt --pdcal 7 --pucal 7 --dly 17 --vref 33
--only read`, started 03:42 UTC); the whole-pod_driver deck is the same deck with `odt="predrv"`, 64 bits a
pin, on a copy of the tree taken at 03:51 UTC (no circuit file changed from 03:40 to 03:55 UTC, so both
saw the same blocks: this issue's legs and pre-driver, the five-bit dqs_dly). Compared from bit 24 to bit
64, about 33 ns:

| | tie cells | whole pod_driver | difference |
|---|---|---|---|
| transistors in the read deck | 1276 | 2684 | -52 % |
| CPU seconds for 64 bits (machine shared with other runs) | 367 | 661 | -44 % |
| peak resident memory (ngspice) | 123 MB | 234 MB | |
| v(dq0_core), v(dq1_core) | | | 0.61, 0.67 mV at most; 0.17, 0.15 mV RMS |
| v(vref) | | | 0.05 mV at most |
| DQSD, DQSDB rising edges | | | 0.27 ps earlier on average; 0.78 ps at most |
| slicer-input eye DQ0 (bits 24-63): height, width, strobe offset | 474.9 mV, 0.9269 UI, -14.02 ps | 475.2 mV, 0.9269 UI, -14.00 ps | |
| DQ1 | 471.0 mV, 0.9385 UI, -14.86 ps | 471.3 mV, 0.9385 UI, -14.84 ps | |

The slicer-input waveform stays within 0.7 mV of the full deck and the strobe within a picosecond (0.27 ps on
average), so the tie cells stand in for the static pre-driver in the read deck. Not checked: the slow and fast
corners, and the split-supply cases (VDD and VDDQ apart), for which the off pull-up gates' tie is on VDDQ as
the pre-driver's pull-up gate drivers are.

# dqs_dly: the PMOS switch, not the source, set the ramp current

**Seen.** With the switch next to the ramp node (6 um PMOS, 3 um NMOS), the node after the source (PS)
sat at 0.93-0.97 V while X rose from 0.2 to 0.6 V (schematic, tt, code 62): 0.4-0.7 V across the switch,
which was in saturation. The step and the top codes then depended on the switch's gate drive (VDD and the
PMOS corner), not on the mirrored current, and X crawled to the rail after the crossing.

**Cause.** A switch sized for the ramp current's IR drop at its end (0.1 V) is far too small at the start
of the ramp, where the source's drain starts at the rail and the whole current must pass with X at 0.

**Fix.** PMOS switch 12 um (4 fingers), NMOS 4 um (2 fingers); the bypass across the source 8 um PMOS,
2 um NMOS. The ramp current is then the source's (about 356 uA NMOS, 297 uA PMOS at tt, from a DC bench
with the drain at 0.6 V). With a 7 um PMOS switch and a 3.5 um PMOS bypass, X1 and X3 were still 25 mV
short of VDD before their falling ramps at slow, code 55, and code 63 fell 26 ps earlier than it rose; with
12 and 8 um the two edges of code 63 differ by 6.9 ps at slow (benches/dqsdly.sp).

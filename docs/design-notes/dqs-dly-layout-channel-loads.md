# dqs_dly: the first drawing's loads put 88 fF on each stage node

**Seen.** The first drawing of the delay line (layout/dqs_dly.py as committed in e7da026) drew the load units'
transmission gates in the stage rows, after the stage's FETs, in the rows' common style: the NMOS strip, a channel
of Metal3 tracks (one a net: the stage's own nets, every group's node C, the pair's ten code lines), the PMOS strip,
each unit's MIM in a row over the channel with a TopMetal1 strip a group down to the group's C track. DRC and LVS
passed. Its extraction (sign-off's Magic, capacitance only) gave 87.7 fF of wiring on X1 and X2 (80.5 on X3/X4,
52.2 on X5/X6) against the schematic's 5 fF estimate, and 35 fF on an 8-unit group's C (4.4 fF a unit, against
0.3 fF estimated and the unit MIM's 2.1 fF); a 1-unit group's C 5.4 fF. In benches/dqsdly.sp on that extraction at
tt (20 of the 64 codes), code 0 took 2706 ps (1507 ps on the schematic with its estimates) and the delays were not
monotonic: code 40's falling delay came 3.3 ps under code 39's, and code 55's rising delay 2.7 ps under code 48's.

**Cause.** The X track ran the whole row (about 90 um of Metal3 between other tracks) and every unit's X and C
columns rose side by side on Metal2 through the channel: X coupled 11.7 fF to one group's C alone, and 5-6 fF to
each code line next to it. A node that slow no longer settled inside half a strobe period.

**Fix.** The loads have a band of their own over each stage row (load_block): each unit a column, its NMOS and PMOS
one over the other, X joined on Metal1 and to one short Metal3 line between them, C joined on Metal1 and up through
a via stack under the unit's own MIM, the code tracks under the band. Extracted: X 21-24 fF, C about 1.0 fF a unit
and 0.55 fF a group (commit 0ea4f6f onwards; the figures of the signed-off drawing are in the design note
"dqs_dly: the drawn delay line").

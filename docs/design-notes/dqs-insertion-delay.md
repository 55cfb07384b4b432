# dqs strobe path: insertion delay spreads as much as the range (partly fixed)

**Seen (five-bit line).** dqs_rx 184 / 240 / 149 ps and dqs_dly code 0 1504 / 1861 / 1261 ps at tt / slow /
fast (schematic), so the strobe path spanned 1688-2385 ps at tt, 2101-2850 ps at slow and 1411-2040 ps at
fast. A read eye centre sits at 0.5 UI + k UI (417 + k*833 ps) after the strobe's crossing at the pad. The
centre at 2083 ps (k = 2) was inside the range at tt (code about 18), 18 ps before the first code at slow
and 43 ps past the last code at fast: training there would centre on a clipped window, about 130 ps off.

**Cause.** The code-0 delay is mostly inverter delay (detectors on slow ramps, edge inverters, splitter),
which spreads with the process (slow/fast about 1.6), while the range (625-730 ps) was shorter than one UI,
so no choice of k could reach a centre at every corner.

**What was done (six-bit line, schematic, benches/dqsdly.sp and benches/dqsrx_tt.sp).** The range is made
longer than one UI at every corner: 914 / 1040 / 876 ps (tt / slow / fast) against 833 ps. Then, whatever the
insertion delay, the sweep holds either a whole passing window or a whole failing region (the data edge
between two eyes), and the logic can choose k by the word alignment it sees. Strobe path (dqs_rx + code 0
to code 63): tt 1695-2610 ps, k = 2 at code 26.9; slow 2250-3300 ps, k = 3 at code 40.0; fast 1363-2239
ps, k = 2 at code 52.0. A 0.9 UI passing window about that centre lies inside the range at tt (13 ps to
spare) and at slow (9 ps), but not at fast, where its late 219 ps fall past code 63; at fast the failing
region about 1667 ps (code 22) is whole, and the centre lies half a UI after it.

**Still open.** The insertion delay was not cut: it grew (code 0: 1509 / 2006 / 1212 ps; the spread of the
whole path at code 0 is 887 ps against 690 ps before), because the line needs six stages for its top codes
(design note dqs-dly-node-settling) and each stage's detection lag on a slow ramp is 200-300 ps at slow.
A range of one UI plus a window (about 1.9 UI, 1580 ps) would make any insertion delay harmless, but needs
25 ps steps at fast with 63 codes, against the 26 ps limit at slow and a slow/fast step ratio of 1.21.
So training reaches a centre within one step at every corner only if, when the passing window touches an
end of the sweep, it centres on the whole failing region and adds half a UI in codes (from the
characterised step, `ospod.char.dly`); a training that only takes the window's centre would sit about
110 ps early at fast. Ways to cut the spread that were not tried: a detector that does not lag on slow
ramps (a clocked or regenerative one), or fewer stages with a node reset that does not wait for the next
strobe edge.

**Closed in the logic.** Training now measures half a UI in delay codes (H) against
the 600 MHz quarter phases before its sweeps: four kit flip-flops sample the delayed strobe on ck0, ck90,
ck180 and ck270, and since the range exceeds T/2 = 833 ps at every corner, two same-direction crossings of
adjacent quarters always lie inside it. When no passing window lies inside the range, training takes the
whole failing region's centre plus or minus H (design note "Training: half a UI in delay codes from the
quarter clock phases"). On the model, codes tt 27, slow 38, fast 52 (fast was 43, 116 ps early on the model).
The insertion delay and its spread are unchanged: they no longer decide where training can sample.

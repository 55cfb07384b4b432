# Logic bench: loops in combinational blocks made Icarus Verilog 2.3 times slower

Logic (rtl/), simulated by Icarus Verilog 13 under cocotb 2.1 for the logic bench. Met while building
the bench; measured with `vvp` on tb_byte alone (no cocotb), 30 us of simulated time from reset, one core.

## What was seen

30 us of simulation took 2.17 s: the bench's whole sequence on one model (131 us) would have needed
about 10 s of simulation alone, and the bench runs several models and their derived cases.
Replacing the PRBS7 checker's lookahead by a constant brought it to 0.91 s; replacing the
framing search's priority encoder by a constant, to 1.52 s.

## Cause

Icarus interprets `for` loops in `always_comb` blocks and functions step by step, and re-runs an
`always_comb` block for every change of any bit of a vector it reads (it warns: "constant selects in
always_* processes are not fully supported"). The checker's 16-step lookahead, its load and its
popcount sat in one `always_comb` block that ran three times a word clock on each of the eight DQ; the
framing search's first-zero loop ran on every 300 MHz cycle although it is needed only while hunting.

## Fix

ospod_prbs7's lookahead is written as the recurrence itself, one `assign` a bit (e[k] = e[k-7] ^ e[k-6],
XOR chains that synthesis sees as the same logic), and its popcount is a function called inside the
clocked block; ospod_rx_gearbox's first-zero function reads a copy of the chunk that is held at 0 unless a
burst's start is in the window, so it is evaluated only then. The same 30 us now take 1.27 s (0.95 s with
the popcount and the search as block-local variables of the clocked blocks, which Yosys's read_slang warns
about: variables of a block with an asynchronous reset that the reset does not load). The logic bench's
sequence on one model takes about 10 s of wall time with cocotb.

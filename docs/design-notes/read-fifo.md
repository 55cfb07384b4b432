# Read FIFO: the strobe's domain into clk300 at a fixed latency

**Cause (a design review's finding).** The des2 outputs change on the read dividers' clocks (clk300r, clk300f:
300 MHz from the delayed strobe) and went straight into clk300 flip-flops of ospod_rx_gearbox, while the SDC timed
them as clk300 inputs and its header said the deserialisers shared the balanced clock. The strobe path is about
2.1 ns at tt (1.83 at fast, 2.72 at slow at delay code 0, the models of run CI ca5e4c1) plus the delay code, and
it moves with temperature without retraining: the capture's phase against clk300 was neither timed nor bounded.
The logic bench drove rx_bits on clk300 edges, and its clk75 rose on clk300's falling edges (so every clk75 <->
clk300 path had half a period in the bench, not the hardware's full one).

**Fix.**
- rtl/ospod_rx_fifo.sv (one for the byte): each divider's clock writes its eight des2 pairs into a four-entry
  FIFO at its rising edge, where Q1 has been stable half a period and Q0 still holds the last period's bit (the
  earlier of the pair: each entry's order is fixed by design); both write pointers held at 0 while the strobe gate
  is closed (a copy of the gate register, ospod_ctrl's fifo_gate, so that each copy is used in one way only). The
  read side in clk300 reads entry n at (READ_LAT + 1 + n) T after the gate's opening, READ_LAT = 2, whatever the
  strobe's phase; entry 0 (the des2 outputs as the last burst left them) is read as ones.
- Window: with D the delay from the gate's opening to the first divider edge, safe while
  (READ_LAT + 1 - DEPTH) T < D < (READ_LAT + 1) T - t_path: -3.3 ns < D < 10 ns - 1.3 ns. D over the locked
  corners: 1.8 to 5.7 ns (the strobe path at code 0, up to about 1 ns of delay range, a strobe period when a
  divider starts on the later edge, about 0.2 ns of divider): about 5 ns to the early bound, 3 ns to the late one.
- flow/ospod_byte.sdc: rck_r and rck_f are clocks; the rise des2 bits are inputs on rck_r and the fall bits on
  rck_f (30 % of the period after the edge, at the mean arrival of their own tree); the entries' flip-flops to
  the read register at most 1.3 ns of data path (set_max_delay -ignore_clock_latency), no hold relation; the write
  pointers' reset from the gate copy and every other crossing false.
- The logic bench (tests/logic/tb_byte.sv) makes rck_r and rck_f itself: the first edge rck_d after the gate's
  opening, rck_f one UI after or before rck_r, a drift of up to 300 ps during the read (1 ps a period), both
  stopped while the gate is closed, each des2 output 170 ps after its edge; every case draws rck_d over 1.8 to
  5.7 ns (ospod.rtl.case_config), and two cases a corner take the spread's ends, each drifting outward. Its
  clk300 and clk75 now rise together (one process toggles both), as the hardware's do.
- tests/test_rx_fifo.py: at rck_d 9.9 ns every word is kept and at 10.1 ns the byte fails (the first burst's
  entries are read before they are written: the window's late end at 3 T = 10.002 ns on the bench's clocks); from
  9.7 ns a drift of 600 ps away from the bound keeps every word and one across it fails the mission's word check.

**The FIFO's first stage on transistors** (the lane's read deck at each corner, run CI ca5e4c1's waveforms,
`ospod.measure.capture_window`; the lane bench prints read_fifo_setup_ps and read_fifo_hold_ps from now on): a
flip-flop at each divider clock's rising edge sees the des2 outputs change no sooner than 192.3 / 272.2 / 142.2 ps
after it (hold; tt / slow / fast) and no later than 1,442 / 1,352 / 1,506 ps before it (setup), over 34 edges and
both dividers. sg13g2_dfrbpq_1 asks (its Liberty at 1.08 V 125 degC and 1.32 V -40 degC, the largest entry with
both slews at 516 ps or less, rising and falling data) at most 0.40 ns of setup and 0.095 ns of hold at slow, 0.20
and 0.057 at fast: 177 ps of hold margin at slow and 85 at fast, 0.95 and 1.3 ns of setup margin, before the skew
between the des2's clock input and the flip-flop's on the same clk300r net (a few ps when the first stage sits
beside the des2). The kit
flip-flops of that first stage are not in the transistor read deck (it holds the des2 outputs and their estimated
loads); the margins above are what they would see.

**Since then** (design note "Gate training: the strobe gate placed in the preamble"): the gate is found by training
and the dividers are reset between openings (ospod_gate's div_rn; the write pointers' reset is its copy fifo_rn), so
the pairing is the same at every opening; D now counts from dqs_gate's clk300 edge, 2.0 to 8.0 ns over every code
and corner, and READ_LAT is 3 (window 0 to 12.0 ns); the read side reads READ_LAT cycles past the gate's close (a
burst's last whole word was lost before), and then the burst's last pairs from the des2 outputs themselves (no
divider edge writes them); tests/test_rx_fifo.py holds the window's end at 4 T. The DBI_n pin's bits cross as the
FIFO's ninth lane (design note "Read DBI: a ninth read lane, framed with DQ0"), and write leveling's feedback comes
through it with the gate held open (ospod_ctrl's wl_open).

**Since then, the retimer's measured latency** (design note "Gate retimer and sampler on transistors", section "The
logic reworked for the measured latency"): GATE comes a clk300 cycle and a quarter and more after dqs_gate's edge,
D spans 6.72 to 13.02 ns, and READ_LAT is 4 (window 3.33 to 15.37 ns); tests/test_rx_fifo.py holds the window's end
at 5 T.

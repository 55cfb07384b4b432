slicer_tt: overdrive sweep and tcq; half-rate sampling of a 1.2 Gb/s PRBS7 input
* Part 1: eight slicers on one 600 MHz clock, INN = 0.84 V (ideal), each INP = 0.84 V +/- VOD,
*   the sign alternating every clock so that a resolved slicer toggles Q on every rising edge.
*   tcq = CLK rising 50 % to Q 50 %, rising and falling Q.
* Part 2: two slicers, on CLK and CLKB (rising edges 833 ps apart), sample a 1.2 Gb/s PRBS7
*   (POD levels 0.48 / 1.2 V, 100 ps edges, through an RC of 350 ps as a lossy channel);
*   benches/rx_slicer_check.py compares the decisions with the bits sent.
* Loads: Q and QB of each slicer carry 5 fF (des2's input and route).
.include $ROOT/circuits/slicer.sp

.param vcm=0.84 tper=1.666667n
VDD vdd 0 {vdd}
VSS vss 0 0
VINN inn 0 {vcm}
* clock: 600 MHz, 30 ps edges, 50 % duty; first rising edge starts at 1 ns
VCLK clk 0 PULSE(0 {vdd} 1n 30p 30p {tper/2-30p} {tper})

* ---- part 1: overdrive sweep, VOD = 1u 10u 1m 3m 10m 30m 100m 300m ----
.param td1=0.5833n
VP1 inp1 0 PULSE({vcm-1u}  {vcm+1u}  {td1} 50p 50p {tper-50p} {2*tper})
VP2 inp2 0 PULSE({vcm-10u} {vcm+10u} {td1} 50p 50p {tper-50p} {2*tper})
VP3 inp3 0 PULSE({vcm-1m}   {vcm+1m}   {td1} 50p 50p {tper-50p} {2*tper})
VP4 inp4 0 PULSE({vcm-3m}   {vcm+3m}   {td1} 50p 50p {tper-50p} {2*tper})
VP5 inp5 0 PULSE({vcm-10m}  {vcm+10m}  {td1} 50p 50p {tper-50p} {2*tper})
VP6 inp6 0 PULSE({vcm-30m}  {vcm+30m}  {td1} 50p 50p {tper-50p} {2*tper})
VP7 inp7 0 PULSE({vcm-100m} {vcm+100m} {td1} 50p 50p {tper-50p} {2*tper})
VP8 inp8 0 PULSE({vcm-300m} {vcm+300m} {td1} 50p 50p {tper-50p} {2*tper})
XS1 inp1 inn clk q1 qb1 vdd vss slicer
XS2 inp2 inn clk q2 qb2 vdd vss slicer
XS3 inp3 inn clk q3 qb3 vdd vss slicer
XS4 inp4 inn clk q4 qb4 vdd vss slicer
XS5 inp5 inn clk q5 qb5 vdd vss slicer
XS6 inp6 inn clk q6 qb6 vdd vss slicer
XS7 inp7 inn clk q7 qb7 vdd vss slicer
XS8 inp8 inn clk q8 qb8 vdd vss slicer
CL1 q1 0 5f
CL1B qb1 0 5f
CL2 q2 0 5f
CL2B qb2 0 5f
CL3 q3 0 5f
CL3B qb3 0 5f
CL4 q4 0 5f
CL4B qb4 0 5f
CL5 q5 0 5f
CL5B qb5 0 5f
CL6 q6 0 5f
CL6B qb6 0 5f
CL7 q7 0 5f
CL7B qb7 0 5f
CL8 q8 0 5f
CL8B qb8 0 5f

* ---- hold: a constant +1 mV and -1 mV; Q must stay at 1 and 0 through every edge ----
VH1 inh1 0 {vcm+1m}
VH2 inh2 0 {vcm-1m}
XH1 inh1 inn clk qh1 qbh1 vdd vss slicer
XH2 inh2 inn clk qh2 qbh2 vdd vss slicer
CLH1 qh1 0 5f
CLH2 qh2 0 5f

* ---- part 2: 1.2 Gb/s PRBS7 sampled on both strobe phases ----
* bit n occupies 2 ns + n*UI, UI = 833.333 ps; after the RC the eye centre lags by about 0.35 ns,
* so the CLKR rising edge (50 %) is at 2 ns + 0.5 UI + 0.35 ns = 2.7667 ns for bit 0, CLKF one UI later.
VDQ dqs 0 PWL(
+ 0.0p 1.2 7783.3p 1.2 7883.3p 0.48 12783.3p 0.48 12883.3p 1.2 13616.7p 1.2
+ 13716.7p 0.48 17783.3p 0.48 17883.3p 1.2 19450.0p 1.2 19550.0p 0.48 22783.3p 0.48
+ 22883.3p 1.2 23616.7p 1.2 23716.7p 0.48 24450.0p 0.48 24550.0p 1.2 25283.3p 1.2
+ 25383.3p 0.48 27783.3p 0.48 27883.3p 1.2 31116.7p 1.2 31216.7p 0.48 32783.3p 0.48
+ 32883.3p 1.2 33616.7p 1.2 33716.7p 0.48 36116.7p 0.48 36216.7p 1.2 36950.0p 1.2
+ 37050.0p 0.48 37783.3p 0.48 37883.3p 1.2 39450.0p 1.2 39550.0p 0.48 41116.7p 0.48
+ 41216.7p 1.2 43616.7p 1.2 43716.6p 0.48 44450.0p 0.48 44550.0p 1.2 45283.3p 1.2
+ 45383.3p 0.48 46116.6p 0.48 46216.6p 1.2 46950.0p 1.2 47050.0p 0.48 48616.6p 0.48
+ 48716.6p 1.2 52783.3p 1.2 52883.3p 0.48 53616.6p 0.48 53716.6p 1.2 54450.0p 1.2
+ 54550.0p 0.48
+ )
RCH dqs dq 1k
CCH dq 0 0.35p
VCLKR clkr 0 PULSE(0 {vdd} 2.7517n 30p 30p {tper/2-30p} {tper})
VCLKF clkf 0 PULSE(0 {vdd} 3.5850n 30p 30p {tper/2-30p} {tper})
XR dq inn clkr qr qbr vdd vss slicer
XF dq inn clkf qf qbf vdd vss slicer
CLR qr 0 5f
CLRB qbr 0 5f
CLF qf 0 5f
CLFB qbf 0 5f

* the transient is given once, in .control (a .tran line as well would run it twice in batch mode)
* tcq, rising Q (positive sample at the third clock edge, 4.33 ns) and falling Q (fourth, 6.0 ns), from 1 mV up.
* 1 uV and 10 uV are driven but not measured: below about 1 mV the resolution is the noiseless simulator's, and
* a measure of an edge that does not come fails the run (10 uV did not resolve at the slow corner).
* clock load: charge drawn from the 600 MHz source by ten slicers (sweep and hold) on one rising edge (4.333 ns),
* and the charge given back on the next falling edge (5.167 ns); C = charge / (10 vdd)
* supply: average VDD current of all twelve slicers over six clock periods, and per slicer
* hold: Q of the constant-input slicers after their first decision

.csparam vddc={vdd}
.csparam vth={vdd/2}
.control
tran 2p 58n
* the measures are made here, after the one transient (as netlist .meas lines, batch mode measured them
* again at the end on the linearized plot, and failed)
meas tran tcq_r_1m   TRIG v(clk) VAL=$&vth RISE=3 TARG v(q3) VAL=$&vth TD=4.3n RISE=1
meas tran tcq_f_1m   TRIG v(clk) VAL=$&vth RISE=4 TARG v(q3) VAL=$&vth TD=5.9n FALL=1
meas tran tcq_r_3m   TRIG v(clk) VAL=$&vth RISE=3 TARG v(q4) VAL=$&vth TD=4.3n RISE=1
meas tran tcq_f_3m   TRIG v(clk) VAL=$&vth RISE=4 TARG v(q4) VAL=$&vth TD=5.9n FALL=1
meas tran tcq_r_10m  TRIG v(clk) VAL=$&vth RISE=3 TARG v(q5) VAL=$&vth TD=4.3n RISE=1
meas tran tcq_f_10m  TRIG v(clk) VAL=$&vth RISE=4 TARG v(q5) VAL=$&vth TD=5.9n FALL=1
meas tran tcq_r_30m  TRIG v(clk) VAL=$&vth RISE=3 TARG v(q6) VAL=$&vth TD=4.3n RISE=1
meas tran tcq_f_30m  TRIG v(clk) VAL=$&vth RISE=4 TARG v(q6) VAL=$&vth TD=5.9n FALL=1
meas tran tcq_r_100m TRIG v(clk) VAL=$&vth RISE=3 TARG v(q7) VAL=$&vth TD=4.3n RISE=1
meas tran tcq_f_100m TRIG v(clk) VAL=$&vth RISE=4 TARG v(q7) VAL=$&vth TD=5.9n FALL=1
meas tran tcq_r_300m TRIG v(clk) VAL=$&vth RISE=3 TARG v(q8) VAL=$&vth TD=4.3n RISE=1
meas tran tcq_f_300m TRIG v(clk) VAL=$&vth RISE=4 TARG v(q8) VAL=$&vth TD=5.9n FALL=1
meas tran qclk_rise INTEG i(vclk) FROM=4.30n TO=4.60n
meas tran qclk_fall INTEG i(vclk) FROM=5.13n TO=5.43n
let cclk_each = -qclk_rise/(10*vddc)
print cclk_each
meas tran ivdd_avg AVG i(vdd) FROM=1n TO=11n
let ivdd_each = -ivdd_avg/12
print ivdd_each
meas tran qh1_min MIN v(qh1) FROM=2n TO=58n
meas tran qh2_max MAX v(qh2) FROM=2n TO=58n
linearize v(dq) v(clkr) v(clkf) v(qr) v(qf) v(qbr) v(qbf)
wrdata slicer_prbs.txt v(dq) v(clkr) v(clkf) v(qr) v(qf)
.endc
.end

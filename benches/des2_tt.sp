des2_tt: 1:2 deserialiser with a 600 Mb/s PRBS7 D and 300 MHz clocks
* D: 48 bits of PRBS7 (seed 0x35) at 600 Mb/s, 50 ps edges, bit k from 2 ns + k*1.6667 ns
*   (a slicer's Q). Three des2 copies share D and each has its own 300 MHz clock:
*   XC  clock edges in the middle of each bit (the lane's timing): rising at 2.8333 ns, so Q0
*       takes bits 0, 2, 4 ... and Q1 bits 1, 3, 5 ...
*   XS  edges 150 ps after the D edge (setup time 150 ps less the 25 ps half edge)
*   XH  edges 100 ps before the next D edge (hold time 100 ps less the half edge)
*   benches/rx_check.py des2 compares Q0 and Q1 of each copy with the bits sent, and checks
*   that each output changes only within 0.5 ns after its own edge.
* Loads: Q0 and Q1 carry 10 fF each (the gearbox's flip-flop input and its route).
.include $ROOT/circuits/des2.sp

.param tb=1.666667n
VDD vdd 0 {vdd}
VSS vss 0 0
VD d 0 PWL(
+ 0.0p 0 3641.7p 0 3691.7p {vdd} 6975.0p {vdd} 7025.0p 0 8641.7p 0
+ 8691.7p {vdd} 10308.3p {vdd} 10358.3p 0 11975.0p 0 12025.0p {vdd} 15308.3p {vdd}
+ 15358.3p 0 16975.0p 0 17025.0p {vdd} 23641.7p {vdd} 23691.7p 0 25308.3p 0
+ 25358.3p {vdd} 28641.7p {vdd} 28691.7p 0 33641.7p 0 33691.7p {vdd} 36975.0p {vdd}
+ 37025.0p 0 38641.7p 0 38691.7p {vdd} 40308.3p {vdd} 40358.3p 0 43641.7p 0
+ 43691.7p {vdd} 45308.3p {vdd} 45358.3p 0 46975.0p 0 47025.0p {vdd} 51975.0p {vdd}
+ 52025.0p 0 53641.7p 0 53691.7p {vdd} 58641.7p {vdd} 58691.7p 0 61975.0p 0
+ 62025.0p {vdd} 65308.3p {vdd} 65358.3p 0 68641.7p 0 68691.7p {vdd} 70308.3p {vdd}
+ 70358.3p 0 71975.0p 0 72025.0p {vdd} 73641.7p {vdd} 73691.7p 0 75308.3p 0
+ 75358.3p {vdd} 76975.0p {vdd} 77025.0p 0 78641.7p 0 78691.7p {vdd}
+ )
VCLKC clkc 0 PULSE(0 {vdd} {2n+tb/2-15p} 30p 30p {tb-30p} {2*tb})
VCLKS clks 0 PULSE(0 {vdd} {2n+150p-15p} 30p 30p {tb-30p} {2*tb})
VCLKH clkh 0 PULSE(0 {vdd} {2n+tb-100p-15p} 30p 30p {tb-30p} {2*tb})
XC d clkc q0c q1c vdd vss des2
XS d clks q0s q1s vdd vss des2
XH d clkh q0h q1h vdd vss des2
CL0C q0c 0 10f
CL1C q1c 0 10f
CL0S q0s 0 10f
CL1S q1s 0 10f
CL0H q0h 0 10f
CL1H q1h 0 10f

.tran 2p 84n
* clock load: charge drawn by one des2 (XC) on its rising edge at 6.167 ns; C = charge / vdd
.meas tran qclk_rise INTEG i(vclkc) FROM=6.13n TO=6.45n
.meas tran cclk PARAM='-qclk_rise/vdd'
* supply: average VDD current of the three copies over 12 clock periods, and per copy
.meas tran ivdd_avg AVG i(vdd) FROM=4n TO=44n
.meas tran ivdd_each PARAM='-ivdd_avg/3'
* clock to output at the centred copy: Q0 rises at the rising edge of 6.167 ns (bit 2 = 1 after
* bit 0 = 0), Q1 falls at the falling edge of 7.833 ns (bit 3 = 0 after bit 1 = 1)
.meas tran tcq_q0 TRIG v(clkc) VAL={vdd/2} TD=6.0n RISE=1 TARG v(q0c) VAL={vdd/2} TD=6.1n CROSS=1
.meas tran tcq_q1 TRIG v(clkc) VAL={vdd/2} TD=7.7n FALL=1 TARG v(q1c) VAL={vdd/2} TD=7.8n CROSS=1

.control
run
linearize v(d) v(clkc) v(clks) v(clkh) v(q0c) v(q1c) v(q0s) v(q1s) v(q0h) v(q1h)
wrdata des2_prbs.txt v(d) v(clkc) v(clks) v(clkh) v(q0c) v(q1c) v(q0s) v(q1s) v(q0h) v(q1h)
.endc
.end

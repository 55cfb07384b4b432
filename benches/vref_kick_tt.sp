vref_kick_tt: VREF kickback from four slicers clocked at 600 MHz, code 33 (0.70 VDDQ)
* XDA: the lane's case. Two DQ bits, each sampled by two slicers, one on the rising strobe
*   (CLKR) and one on the falling strobe (CLKF, 833 ps later); all four INN on VREFA.
* XDB: an unbalanced check. The same four slicers' load, but all four on CLKR (no
*   cancellation between the phases).
* DQ0, DQ1: 64 bits of PRBS7 (seeds 0x7F and 0x35) at 1.2 Gb/s, POD levels 0.48 / 1.2 V,
*   100 ps edges, each through an RC of 350 ps as a lossy channel.
* The DACs start settled (operating point); the clocks start at 2.75 ns. benches/rx_check.py vref
*   reads vref_kick.txt: VREF's excursion from its unclocked value and its value at the edges.
.include $ROOT/circuits/vref_dac.sp
.include $ROOT/circuits/slicer.sp

.param tper=1.666667n
VDD vdd 0 {vdd}
VDDQ vddq 0 {vddq}
VSS vss 0 0
* code 33 = 100001
VK0 k0 0 {vdd}
VK1 k1 0 0
VK2 k2 0 0
VK3 k3 0 0
VK4 k4 0 0
VK5 k5 0 {vdd}
XDA k0 k1 k2 k3 k4 k5 vrefa vddq vss vref_dac
XDB k0 k1 k2 k3 k4 k5 vrefb vddq vss vref_dac
* route from the DAC to the four slicers, 100 um, 20 fF
CWA vrefa 0 20f
CWB vrefb 0 20f

VDQ0 dqs0 0 PWL(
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
VDQ1 dqs1 0 PWL(
+ 0.0p 0.48 2783.3p 0.48 2883.3p 1.2 4450.0p 1.2 4550.0p 0.48 5283.3p 0.48
+ 5383.3p 1.2 6116.7p 1.2 6216.7p 0.48 6950.0p 0.48 7050.0p 1.2 8616.7p 1.2
+ 8716.7p 0.48 9450.0p 0.48 9550.0p 1.2 12783.3p 1.2 12883.3p 0.48 13616.7p 0.48
+ 13716.7p 1.2 15283.3p 1.2 15383.3p 0.48 17783.3p 0.48 17883.3p 1.2 19450.0p 1.2
+ 19550.0p 0.48 20283.3p 0.48 20383.3p 1.2 21116.7p 1.2 21216.7p 0.48 22783.3p 0.48
+ 22883.3p 1.2 23616.7p 1.2 23716.7p 0.48 24450.0p 0.48 24550.0p 1.2 26950.0p 1.2
+ 27050.0p 0.48 27783.3p 0.48 27883.3p 1.2 30283.3p 1.2 30383.3p 0.48 31950.0p 0.48
+ 32050.0p 1.2 33616.7p 1.2 33716.7p 0.48 35283.3p 0.48 35383.3p 1.2 36116.7p 1.2
+ 36216.7p 0.48 36950.0p 0.48 37050.0p 1.2 37783.3p 1.2 37883.3p 0.48 38616.7p 0.48
+ 38716.7p 1.2 39450.0p 1.2 39550.0p 0.48 40283.3p 0.48 40383.3p 1.2 46116.6p 1.2
+ 46216.6p 0.48 51116.6p 0.48 51216.6p 1.2 51950.0p 1.2 52050.0p 0.48
+ )
RCH0 dqs0 dq0 1k
CCH0 dq0 0 0.35p
RCH1 dqs1 dq1 1k
CCH1 dq1 0 0.35p
VCLKR clkr 0 PULSE(0 {vdd} 2.7517n 30p 30p {tper/2-30p} {tper})
VCLKF clkf 0 PULSE(0 {vdd} 3.5850n 30p 30p {tper/2-30p} {tper})

XA0R dq0 vrefa clkr qa0r qba0r vdd vss slicer
XA0F dq0 vrefa clkf qa0f qba0f vdd vss slicer
XA1R dq1 vrefa clkr qa1r qba1r vdd vss slicer
XA1F dq1 vrefa clkf qa1f qba1f vdd vss slicer
XB0R dq0 vrefb clkr qb0r qbb0r vdd vss slicer
XB0F dq0 vrefb clkr qb0f qbb0f vdd vss slicer
XB1R dq1 vrefb clkr qb1r qbb1r vdd vss slicer
XB1F dq1 vrefb clkr qb1f qbb1f vdd vss slicer
* slicer outputs: des2 inputs and route, 5 fF each
CQ1 qa0r 0 5f
CQ2 qa0f 0 5f
CQ3 qa1r 0 5f
CQ4 qa1f 0 5f
CQ5 qb0r 0 5f
CQ6 qb0f 0 5f
CQ7 qb1r 0 5f
CQ8 qb1f 0 5f

* the transient is given once, in .control (a .tran line as well would run it twice in batch mode)
.control
tran 2p 56n
linearize v(vrefa) v(vrefb) v(clkr) v(clkf) v(qa0r) v(qa0f) v(qa1r) v(qa1f)
wrdata vref_kick.txt v(vrefa) v(vrefb) v(clkr) v(clkf) v(qa0r) v(qa0f) v(qa1r) v(qa1f)
.endc
.end

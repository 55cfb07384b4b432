slicer_mc: untrimmed input-referred offset of 16 slicers from the kit's mismatch models
* Run by benches/rx_check.py offset, which swaps the corner's MOS section for its _mismatch
* section (agauss on vto, uo, w and l of each device instance) and fixes the seed.
* Each slicer's INP ramps from INN - 40 mV to INN + 40 mV over 200 clocks at 600 MHz (0.4 mV a
* decision); the input at which Q turns to 1 for good is that slicer's offset (ramp resolution 0.4 mV).
.include $ROOT/circuits/slicer.sp
.param vcm=0.84 tper=1.666667n
VDD vdd 0 {vdd}
VSS vss 0 0
VINN inn 0 {vcm}
VCLK clk 0 PULSE(0 {vdd} 1n 30p 30p {tper/2-30p} {tper})
* ramp: 0.84 - 40 mV at 0.5 ns to 0.84 + 40 mV at 0.5 ns + 200 clocks
VINP inp 0 PWL(0 {vcm-40m} 0.5n {vcm-40m} {0.5n+200*tper} {vcm+40m})
XS0 inp inn clk q0 qb0 vdd vss slicer
CL0 q0 0 5f
CLB0 qb0 0 5f
XS1 inp inn clk q1 qb1 vdd vss slicer
CL1 q1 0 5f
CLB1 qb1 0 5f
XS2 inp inn clk q2 qb2 vdd vss slicer
CL2 q2 0 5f
CLB2 qb2 0 5f
XS3 inp inn clk q3 qb3 vdd vss slicer
CL3 q3 0 5f
CLB3 qb3 0 5f
XS4 inp inn clk q4 qb4 vdd vss slicer
CL4 q4 0 5f
CLB4 qb4 0 5f
XS5 inp inn clk q5 qb5 vdd vss slicer
CL5 q5 0 5f
CLB5 qb5 0 5f
XS6 inp inn clk q6 qb6 vdd vss slicer
CL6 q6 0 5f
CLB6 qb6 0 5f
XS7 inp inn clk q7 qb7 vdd vss slicer
CL7 q7 0 5f
CLB7 qb7 0 5f
XS8 inp inn clk q8 qb8 vdd vss slicer
CL8 q8 0 5f
CLB8 qb8 0 5f
XS9 inp inn clk q9 qb9 vdd vss slicer
CL9 q9 0 5f
CLB9 qb9 0 5f
XS10 inp inn clk q10 qb10 vdd vss slicer
CL10 q10 0 5f
CLB10 qb10 0 5f
XS11 inp inn clk q11 qb11 vdd vss slicer
CL11 q11 0 5f
CLB11 qb11 0 5f
XS12 inp inn clk q12 qb12 vdd vss slicer
CL12 q12 0 5f
CLB12 qb12 0 5f
XS13 inp inn clk q13 qb13 vdd vss slicer
CL13 q13 0 5f
CLB13 qb13 0 5f
XS14 inp inn clk q14 qb14 vdd vss slicer
CL14 q14 0 5f
CLB14 qb14 0 5f
XS15 inp inn clk q15 qb15 vdd vss slicer
CL15 q15 0 5f
CLB15 qb15 0 5f
.tran 5p 336n
.control
run
linearize v(inp) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata slicer_mc.txt v(inp) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end

dlycal_pd: training's phase detector, dqs_dly OUT sampled by four kit flip-flops on the 600 MHz quarter phases, every code
* By hand (the delay line's bench at the same corner beside it, and the model's prediction):
*   .venv/bin/python -m ospod.char.dlycal --corner tt|slow|fast [--phase-ps P] [--out build/dlycal/CORNER]
* or this deck alone: .venv/bin/python -m ospod.spice benches/dlycal_pd.sp --corner tt --out build/run/dlycal-tt
* ospod.char.dlycal runs this same deck (ospod.char.deck_body, through ospod.char.run_deck, so that under
* signoff dqs_dly and the kit cells come from sign-off's netlist) and reads the per-code lines below.
*
* What it shows: read training's delay-line calibration (rtl/ospod_train.sv, header) on transistors. While the
* DRAM's strobe toggles at 600 MHz, four sg13g2_dfrbpq_1 take the delayed strobe OUT (DQSD) on their D pins,
* flip-flop k clocked by the quarter phase ck(k x 90); as the delay code rises, bit k changes where an edge of
* OUT crosses its clock's sampling instant (1 -> 0: OUT's rising edge, 0 -> 1: its falling edge).
*
* Time (t = 0 is the start of the transient, from the DC operating point with IN low):
*   ck(k x 90)'s sine crosses VDD/2 upward on t = tck0 + k tck/4 + n tck (tck0 = 0.2 ns, tck = 2 UI =
*   1666.67 ps; each sine runs only for its one sampling crossing, below); each clock pin follows its sine by
*   two kit inverters' delay (printed: the "dlycal clocks" line).
*   IN crosses VDD/2 upward at t = tck0 + phase + n tck and downward half a period later: phase = 0 puts the
*   strobe's rising edge at IN on an upward crossing of ck0's sine. 0 <= phase < tck.
*
* Bench elements (not IP):
*   the strobe on IN: an ideal 600 MHz rail-to-rail square wave, 50 % duty, 50 ps edges (standing in for
*     dqs_rx's output, as in benches/dqsdly.sp);
*   the quarter clocks: ideal 600 MHz sines squared by sg13g2_inv_2 + sg13g2_inv_4 on VDD (the last buffers of
*     the SoC's clock tree, as the lane's clocks: ospod.lane.clock), each with the lane's 10 fF of wire, each
*     driving one flip-flop's CLK only. Each sine is held at its minimum (0 V) until a quarter period before its
*     one sampling crossing (below) and runs from there: its last quarter period before the crossing and the
*     edge are those of the free-running sine, and the inverters have settled at their rails before it;
*   IBIAS = 50 uA ideal from VDD, ideal static code sources;
*   on OUT, 54.2 fF lumped for what the lane hangs on it besides the flip-flops: 20 fF of route, two slicer
*     clock inputs (12.2 fF each) and two clkdiv2 clock inputs (4.9 fF each); the four D pins are the real
*     flip-flops (1.4 fF each in the kit's Liberty), so OUT carries about the 60 fF of dqs_dly's header.
*     OUTB carries the same 54.2 fF (no flip-flops on it);
*   the flip-flops' starting state (.ic on each one's slave latch node, below).
* The flip-flops (part of the byte's logic): RESET_B tied to VDD, each Q loaded by 5 fF (its synchroniser's
*   first flip-flop and the route, as the lane's read deck).
*
* Per code (alterparam + reset, as benches/dqsdly.sp), one sample a flip-flop, taken from the state the
* logic's sweep leaves it in: the calibration steps the code upwards with the flip-flops sampling all the
* while, so at code C each flip-flop holds its bit of code C - 1 when it first samples. The kit flip-flop's
* setup depends on that state (it takes a 1 with less setup when Q already holds 1, a 0 with less setup when
* Q holds 0: a band of some ps where either value is stable; design note "Training: half a UI in delay codes
* from the quarter clock phases", its section on this bench), so the bench gives each flip-flop that bit
* (the parameters q0 .. q270; all 0 at code 0) as the initial condition of its slave latch node (net5 of the
* kit cell, which Q follows through two inverters; held during the DC operating point, released at t = 0;
* a .nodeset, on Q or on the latch's nodes, did not hold: ngspice's operating point runs gmin stepping) with
* its clock low from the start: the master follows D and the slave holds the bit until the one rising edge.
* That edge comes after OUT has settled: flip-flop k's sine crosses VDD/2 upward only at the first
* tck0 + k tck/4 + n tck at or after OUT's second rising
* crossing as the previous code's delay (+ 0.1 ns, four of the largest steps; dmax = 3.3 ns, beyond the slow
* corner's code 63 delay of 3.06 ns, for code 0) predicts it: tck0 + phase + tck + delay. Its Q is read half a
* period after that crossing (at the slow corner the clock pin follows by 0.18 ns and Q by 0.3 ns more); the
* run stops with the last read.
* A bit prints 1 if Q > 0.8 VDD, 0 if Q < 0.2 VDD, else -1 (not a logic level); all four print -2 if the
* settling check fails (OUT's second rising crossing, measured, came after a flip-flop's sampling crossing,
* or a measurement failed), and -3 if a Q did not start at the bit it was given. ospod.char.dlycal.parse
* raises on each.
* Prints, for each code:
*   dlycal code C pd0 B pd90 B pd180 B pd270 B
*   dlycal out code C rise_ps R fall_ps F       OUT's delay in this bench (second rising / falling edge of IN
*                                               to those of OUT, 50 % to 50 %; -1e6 on a failed measurement)
* and once, after the last code: "dlycal clocks ck0_ps A ck90_ps B ck180_ps C ck270_ps D", each clock pin's
* rising crossing of VDD/2 less its sine's, at code 63's sampling edge. No line has '=' (no figures).
* One sample a code (ospod_train takes the majority of three on consecutive cycles; in a noiseless transient
* the three are equal: the first is taken from the previous code's bit, as here, the next two from the first,
* which keeps its value).
* Integration as benches/dqsdly.sp: trapezoidal, reltol 1e-3, 10 ps largest step (design note "dqs_dly bench:
* tolerance and time step"); a 2 ps largest step left the change codes as they were (fast, codes 6-7 and
* 35-36, on the bench's first version, which started the flip-flops from the DC solution).
.include $ROOT/circuits/dqs_dly.sp
.param code=0
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param phase=0
.param tck={2/1.2e9} tck0=0.2n trf=50p dmax=3.3n
.csparam phase_s={phase}
.csparam tck_s={tck}
.csparam tck0_s={tck0}
.csparam dmax_s={dmax}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vin IN VSS pulse(0 {vdd} {tck0+phase-trf/2} {trf} {trf} {tck/2-trf} {tck})
Vd0 DLY0 VSS {vdd*b0}
Vd1 DLY1 VSS {vdd*b1}
Vd2 DLY2 VSS {vdd*b2}
Vd3 DLY3 VSS {vdd*b3}
Vd4 DLY4 VSS {vdd*b4}
Vd5 DLY5 VSS {vdd*b5}
Ibias VDD IBIAS 50u
XDUT IN DLY0 DLY1 DLY2 DLY3 DLY4 DLY5 OUT OUTB IBIAS VDD VSS dqs_dly
Cl_out OUT VSS 54.2f
Cl_outb OUTB VSS 54.2f
* the quarter clocks: each sine at its minimum until tdK, crossing VDD/2 upward a quarter period later (tdK is
* set for each code by the control section: a quarter period before the sampling crossing)
.param td0=0 td90=0 td180=0 td270=0
Vck0 ck0_sin VSS SIN({vdd/2} {vdd/2} {1/tck} {td0} 0 -90)
Vck90 ck90_sin VSS SIN({vdd/2} {vdd/2} {1/tck} {td90} 0 -90)
Vck180 ck180_sin VSS SIN({vdd/2} {vdd/2} {1/tck} {td180} 0 -90)
Vck270 ck270_sin VSS SIN({vdd/2} {vdd/2} {1/tck} {td270} 0 -90)
Xck0_a ck0_b ck0_sin VDD VSS sg13g2_inv_2
Xck0_b ck0 ck0_b VDD VSS sg13g2_inv_4
Xck90_a ck90_b ck90_sin VDD VSS sg13g2_inv_2
Xck90_b ck90 ck90_b VDD VSS sg13g2_inv_4
Xck180_a ck180_b ck180_sin VDD VSS sg13g2_inv_2
Xck180_b ck180 ck180_b VDD VSS sg13g2_inv_4
Xck270_a ck270_b ck270_sin VDD VSS sg13g2_inv_2
Xck270_b ck270 ck270_b VDD VSS sg13g2_inv_4
Cw_ck0 ck0 VSS 10f
Cw_ck90 ck90 VSS 10f
Cw_ck180 ck180 VSS 10f
Cw_ck270 ck270 VSS 10f
* the phase detector: sg13g2_dfrbpq_1 (Q CLK D RESET_B VDD VSS), bit k on ck(k x 90)
Xpd0 pd0_q ck0 OUT VDD VDD VSS sg13g2_dfrbpq_1
Xpd90 pd90_q ck90 OUT VDD VDD VSS sg13g2_dfrbpq_1
Xpd180 pd180_q ck180 OUT VDD VDD VSS sg13g2_dfrbpq_1
Xpd270 pd270_q ck270 OUT VDD VDD VSS sg13g2_dfrbpq_1
Cw_pd0_q pd0_q VSS 5f
Cw_pd90_q pd90_q VSS 5f
Cw_pd180_q pd180_q VSS 5f
Cw_pd270_q pd270_q VSS 5f
* the state each flip-flop starts from: its bit at the code below (alterparam'd for each code), on the kit
* cell's slave latch node net5 (Q = net5 through net1)
.param q0=0 q90=0 q180=0 q270=0
.ic v(xpd0.net5)={vdd*q0} v(xpd90.net5)={vdd*q90} v(xpd180.net5)={vdd*q180} v(xpd270.net5)={vdd*q270}
.options method=trap reltol=1e-3
.control
let ncodes = 64
let code = 0
let dest = dmax_s
let prev = vector(4)*0
let cross = vector(4)
let tstop = 0
while code < ncodes
* the sampling crossing of each quarter: the first at or after OUT's predicted second rising crossing
  let test = tck0_s + phase_s + tck_s + dest
  let k = 0
  let tstop = 0
  while k < 4
    let tk = tck0_s + k*tck_s/4
    let cross[k] = tk + ceil((test - tk)/tck_s)*tck_s
    if cross[k] + tck_s/2 > tstop
      let tstop = cross[k] + tck_s/2
    end
    let k = k + 1
  end
  let t0 = cross[0] - tck_s/4
  let t1 = cross[1] - tck_s/4
  let t2 = cross[2] - tck_s/4
  let t3 = cross[3] - tck_s/4
  let s0 = prev[0]
  let s1 = prev[1]
  let s2 = prev[2]
  let s3 = prev[3]
  alterparam code = $&code
  alterparam td0 = $&t0
  alterparam td90 = $&t1
  alterparam td180 = $&t2
  alterparam td270 = $&t3
  alterparam q0 = $&s0
  alterparam q90 = $&s1
  alterparam q180 = $&s2
  alterparam q270 = $&s3
  reset
  let tstop = tstop + 10e-12
  tran 10p $&tstop
  let vdd0 = v(vdd)[0]
  let vh = vdd0/2
  let tin = -1
  let tinf = -1
  let tor = -1
  let tof = -1
  meas tran tin when v(in)=$&vh rise=2
  meas tran tinf when v(in)=$&vh fall=2
  meas tran tor when v(out)=$&vh rise=2
  meas tran tof when v(out)=$&vh fall=2
  let rise = -1e6
  let fall = -1e6
  if tin > 0 and tor > 0
    let rise = (tor - tin)*1e12
  end
  if tinf > 0 and tof > 0
    let fall = (tof - tinf)*1e12
  end
* each Q: at t = 0 (the bit given) and half a period after its sampling crossing
  let bits = vector(4)
  let ok = 1
  let start = 1
  if tor < 0 or tin < 0
    let ok = 0
  end
  let k = 0
  foreach node pd0_q pd90_q pd180_q pd270_q
    let bits[k] = -1
    if tor > cross[k]
      let ok = 0
    end
    let q0v = v($node)[0]
    if abs(q0v - vdd0*prev[k]) > 0.2*vdd0
      let start = 0
    end
    let tread = cross[k] + tck_s/2
    let qv = -1
    meas tran qv find v($node) at=$&tread
    if qv > 0.8*vdd0
      let bits[k] = 1
    end
    if qv < 0.2*vdd0 and qv >= -0.1*vdd0
      let bits[k] = 0
    end
    let k = k + 1
  end
  if start < 1
    let bits = vector(4)*0 - 3
  end
  if ok < 1
    let bits = vector(4)*0 - 2
  end
  let p0 = bits[0]
  let p1 = bits[1]
  let p2 = bits[2]
  let p3 = bits[3]
  echo "dlycal code $&code pd0 $&p0 pd90 $&p1 pd180 $&p2 pd270 $&p3"
  echo "dlycal out code $&code rise_ps $&rise fall_ps $&fall"
* the next code: these bits as its flip-flops' state, this code's longer delay + 0.1 ns; dmax after a failure
  let prev = bits
  let dest = dmax_s
  if rise > 0 and fall > 0
    let dest = max(rise, fall)*1e-12 + 0.1e-9
  end
  let code = code + 1
end
* the clock pins' delay after their sines' crossing, at the last code's sampling edge
let dck = vector(4)
let k = 0
foreach node ck0 ck90 ck180 ck270
  let tck_pin = -1
  meas tran tck_pin when v($node)=$&vh rise=1
  let dck[k] = -1e6
  if tck_pin > 0
    let dck[k] = (tck_pin - cross[k])*1e12
  end
  let k = k + 1
end
let c0 = dck[0]
let c1 = dck[1]
let c2 = dck[2]
let c3 = dck[3]
echo "dlycal clocks ck0_ps $&c0 ck90_ps $&c1 ck180_ps $&c2 ck270_ps $&c3"
.endc
.end

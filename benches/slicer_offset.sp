slicer_offset: signed input-referred offset of one StrongARM slicer, by a binary search of its input
* Sign-off bench `slicer` (row slicer_offset): sign-off supplies the corner's models with the kit's
* mismatch sections and each sample's seed; one run is one sample, one slicer.
* INN is held at 0.7 VDDQ (the trained Vref's middle of the POD swing); INP = INN + VD, a DC level
* for each trial. A trial is a transient of one 600 MHz decision at that VD (from the operating point), and Q
* after it is the trial's answer (1, 3 and 6 decisions a trial gave -5.20, -5.15 and -5.15 mV on seed 1 at tt:
* design note "slicer: the offset's sigma depends on which draws a bench takes"; three until 2026-12-20).
* Binary search: VD starts bracketed by -/+ 200 mV, where Q must read 0 and 1 (else the deck prints
* no figure, and says why); each trial halves the bracket, down to 0.05 mV (13 trials).
* Printed: offset_mv = the middle of the last bracket, the VD (mV) at which Q turns from 0 to 1;
* a positive offset means INP must lie above INN for a 1. Resolution 0.05 mV.
* Loads: Q and QB carry 5 fF each (des2's input and route), as in the lane.
.include $ROOT/circuits/slicer.sp
.param tper=1.666667n vcm={0.7*vddq}
VDD vdd 0 {vdd}
VSS vss 0 0
VINN inn 0 {vcm}
VINP inp 0 {vcm}
* clock: 600 MHz, 30 ps edges; the decision on the rising edge at 0.5 ns, Q read 0.9 tper later
VCLK clk 0 PULSE(0 {vdd} 0.5n 30p 30p {tper/2-30p} {tper})
XS inp inn clk q qb vdd vss slicer
CQ q 0 5f
CQB qb 0 5f
.csparam vcmc={vcm}
.csparam vth={vdd/2}
.csparam tend={0.5n+0.9*tper}
.control
* the search's state lives in the constant plot: each trial's plot is destroyed before it is updated
let lo = -0.2
let hi = 0.2
let bad = 0
* bracket: Q must be 0 at lo and 1 at hi
let vp = vcmc + lo
alter vinp dc = $&vp
tran 5p $&tend
if v(q)[length(v(q)) - 1] > vth
  let bad = 1
end
destroy all
let vp = vcmc + hi
alter vinp dc = $&vp
tran 5p $&tend
if v(q)[length(v(q)) - 1] < vth
  let bad = bad + 2
end
destroy all
if bad > 0
  echo slicer_offset: no 0-to-1 turn of Q for INP - INN from $&lo V to $&hi V (code $&bad: 1 Q high at the low end, 2 Q low at the high end, 3 both), no figure printed
else
  let trial = 0
  dowhile hi - lo > 0.06m
    let mid = (lo + hi)/2
    let vp = vcmc + mid
    alter vinp dc = $&vp
    tran 5p $&tend
    if v(q)[length(v(q)) - 1] > vth
      destroy all
      let hi = mid
    else
      destroy all
      let lo = mid
    end
    let trial = trial + 1
  end
  let offset_mv = 1000*(lo + hi)/2
  echo trials $&trial, last bracket $&lo .. $&hi V
  echo offset_mv = $&offset_mv
end
.endc
.end

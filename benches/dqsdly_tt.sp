dqsdly: strobe delay line, all 32 codes, delay IN 50 % -> OUT 50 % on both edges
* Run: .venv/bin/python -m ospod.spice benches/dqsdly_tt.sp --corner tt|slow|fast --out build/run/strobe/dqsdly-CORNER
* Stimulus: 600 MHz rail-to-rail square wave on IN (50 ps edges, ideal source, as from dqs_rx),
* IBIAS = 50 uA ideal from VDD, 60 fF on OUT and on OUTB (two slicer clocks and a clkdiv2, assumed).
* The code is a parameter; the control loop sets it, resets and reruns the transient for each code.
* Prints every code (rise, fall, OUT/OUTB skew) and the figures dqsdly.step_max_ps (largest step of
* either edge), step_min_ps, range_ps (last less first, smaller of the two edges), nonmonotonic_steps
* (steps <= 0 on either edge), rise_fall_diff_max_ps, skew_max_ps, delay0_rise_ps, delay31_rise_ps.
* A failed measurement sets that code to -1e6, which makes range and steps fail visibly.
* About 2.5 minutes per corner (32 transients of 6.8 ns).
.include $ROOT/circuits/dqs_dly.sp
.param code=0
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param tper=1.6667n trf=50p
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vin IN VSS pulse(0 {vdd} 0.3n {trf} {trf} {tper/2-trf} {tper})
Vd0 DLY0 VSS {vdd*b0}
Vd1 DLY1 VSS {vdd*b1}
Vd2 DLY2 VSS {vdd*b2}
Vd3 DLY3 VSS {vdd*b3}
Vd4 DLY4 VSS {vdd*b4}
Ibias VDD IBIAS 50u
XDUT IN DLY0 DLY1 DLY2 DLY3 DLY4 OUT OUTB IBIAS VDD VSS dqs_dly
Cl_out OUT VSS 60f
Cl_outb OUTB VSS 60f
.options method=gear reltol=1e-4
.control
set ncodes = 32
let rise = vector(32)
let fall = vector(32)
let skew = vector(32)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  tran 2p 6.8n
  let vh = v(vdd)[0]/2
  let tin = -1
  let tinf = -1
  let tor = -1
  let tof = -1
  let tbf = -1
  let tbr = -1
  meas tran tin when v(in)=$&vh rise=3
  meas tran tinf when v(in)=$&vh fall=2
  meas tran tor when v(out)=$&vh rise=3
  meas tran tof when v(out)=$&vh fall=2
  meas tran tbf when v(outb)=$&vh fall=3
  meas tran tbr when v(outb)=$&vh rise=2
  let rise[code] = (tor - tin)*1e12
  let fall[code] = (tof - tinf)*1e12
  let skew[code] = max(abs(tbf - tor), abs(tbr - tof))*1e12
  if tin < 0 or tor < 0 or tof < 0 or tinf < 0 or tbf < 0 or tbr < 0
    let rise[code] = -1e6
  end
  let r = rise[code]
  let f = fall[code]
  let s = skew[code]
  echo "dqsdly.code$&code rise_ps=$&r fall_ps=$&f skew_ps=$&s"
  let code = code + 1
end
* figures: worst of the two edges
let smax = 0
let smin = 1e6
let nonmono = 0
let k = 1
while k < 32
  let km = k - 1
  let sr = rise[k] - rise[km]
  let sf = fall[k] - fall[km]
  if sr > smax
    let smax = sr
  end
  if sf > smax
    let smax = sf
  end
  if sr < smin
    let smin = sr
  end
  if sf < smin
    let smin = sf
  end
  if sr <= 0 or sf <= 0
    let nonmono = nonmono + 1
  end
  let k = k + 1
end
let rr = rise[31] - rise[0]
let rf = fall[31] - fall[0]
let range = min(rr, rf)
let dutyerr = 0
let skewmax = 0
let k = 0
while k < 32
  if abs(rise[k] - fall[k]) > dutyerr
    let dutyerr = abs(rise[k] - fall[k])
  end
  if skew[k] > skewmax
    let skewmax = skew[k]
  end
  let k = k + 1
end
echo "dqsdly.step_max_ps = $&smax"
echo "dqsdly.step_min_ps = $&smin"
echo "dqsdly.range_ps = $&range"
echo "dqsdly.nonmonotonic_steps = $&nonmono"
echo "dqsdly.rise_fall_diff_max_ps = $&dutyerr"
echo "dqsdly.skew_max_ps = $&skewmax"
let d0 = rise[0]
let d31 = rise[31]
echo "dqsdly.delay0_rise_ps = $&d0"
echo "dqsdly.delay31_rise_ps = $&d31"
.endc
.end

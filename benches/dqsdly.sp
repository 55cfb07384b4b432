dqsdly: strobe delay line dqs_dly, every code, delay IN 50 % -> OUT 50 % on both edges
* Sign-off bench `dqsdly`, run through ospod's runner (`python -m ospod.char.dly bench`: sign-off's header with
* models, .temp, .param vdd and vddq, and its netlist of the cells), which prints the figures below as this deck
* gives them; the model stage of the benches model and lane runs this same deck (ospod.char.deck_body) and reads the
* per-code lines, each bench its own run (benches share no results). By hand:
*   .venv/bin/python -m ospod.spice benches/dqsdly.sp --corner tt|slow|fast --out build/run/strobe/dqsdly-CORNER
* Bench elements (not IP): a 600 MHz rail-to-rail square wave on IN with 50 ps edges (ideal source, standing
* in for dqs_rx's output), IBIAS = 50 uA ideal from VDD, ideal static code sources, 60 fF on OUT and on OUTB
* (in the lane each drives two slicer clocks, 12.2 fF each, two clkdiv2 clock inputs, 4.9 fF each, and
* 20 fF of route: 54 fF).
* The code: six static sources, which the control loop sets to VDD or 0 (alter) and then reruns the transient,
* for each of the 64 codes. (Until 2026-12-22 the code was a parameter that the loop set with alterparam and a
* reset before each transient: on the extraction at tt, codes 0-7, every line the same to the digit with alter
* and no reset, for 16 % less CPU, 16.3 against 19.5 CPU-s; the reset set the whole circuit up again each code.)
* IN starts high (the DC operating point), falls at 0.1 ns, rises at 0.93 ns and falls again at 1.77 ns; the deck
* measures that rising edge (IN's first, after one falling edge) and that second falling edge (after a
* rise and a fall), so each edge has one opposite edge of history before it. (Until 2026-12-21 the deck started low
* and measured IN's second rising and falling edges, at 1.97 and 2.8 ns: the same history and 1.5 ns more a code.
* On the schematic with its former wire-load estimates, all 64 codes, the two decks agreed at tt on step max
* 15.749 / 15.587 ps (new / old), step min 10.024 / 10.024, range 935.29 / 935.3 ps, code 0 1507.23 / 1507.23 ps,
* and at slow on step max 22.786 / 22.819, range 1055.88 / 1055.3 ps; a code's first rising edge straight from
* the operating point differs by up to 0.8 ps, so it is not used.)
* Each run stops at 1.9 ns plus the previous code's longer delay (6.2 ns for code 0 or after a failed code),
* so a code more than about 0.13 ns later than the one before (five times the step's limit) fails its measurement
* instead of passing. (Until 2026-12-22 it stopped at 2.2 ns plus that delay: on the extraction at tt, all 64
* codes, every line the deck printed was the same to the digit, for 8 % less CPU, 162.5 against 176.7 CPU-s; the
* time step is held at 10 ps, so the stop time moves no time point.)
* Prints, for each code, a line "dqsdly code C rise_ps R fall_ps F skew_ps S" (no '=', not a figure), and
* the figures (sign-off names them dqsdly.NAME): step_max_ps (largest step of either edge), step_min_ps, range_ps (last code less
* first, the smaller of the two edges), nonmonotonic_steps (steps <= 0 on either edge),
* rise_fall_diff_max_ps, skew_max_ps (OUT against OUTB), delay0_rise_ps, delay63_rise_ps.
* A failed measurement sets that code's delays to -1e6, so that range, steps and monotonicity fail. The sweep
* ends at the first step that is not positive (the line is then not monotonic and the rows fail whatever follows:
* a short run under a fault such as swapped load weights); the codes not run are marked -1e6 and
* nonmonotonic_steps counts the steps of the codes run.
* Integration: trapezoidal, reltol 1e-3, 10 ps largest step. Against reltol 1e-4 at tt (the earlier setting) every
* code's delay moved by -0.18 to +0.38 ps and the range by 0.0 ps, for 25 % less CPU; a 20 ps largest step moved
* the delays by 2.1 to 4.5 ps and 30 ps by up to 11.8 ps, so the step stays at 10 ps; gear gave delays 0.8 to
* 2.9 ps longer (design note "dqs_dly bench: tolerance and time step").
* KLU as the linear solver: on the extraction, all 64 codes at tt, slow and fast side by side (2026-12-22, by hand),
* every code's delays and every figure the same to the printed digit as with the default solver, for 1-8 % less
* CPU (154-159 against 161-168 CPU-s a corner).
* Each code's operating point goes straight to gmin stepping (noopiter): the direct Newton start never converged
* here and cost about 10 % of the run; codes 0-7 at tt gave the same delays to the printed digit.
* CPU a corner: see signoff/dqs_dly.toml's bench dly (the extracted drawing: 494 MOSFETs, one a finger); on that
* extraction at tt this deck took 500 CPU-seconds against the former deck's 624 (side by side on two cores), with the
* same figures to 0.13 ps (step max) and 0.01 ps (range).
.include $ROOT/circuits/dqs_dly.sp
.param tper=1.6667n trf=50p
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vin IN VSS pulse({vdd} 0 0.1n {trf} {trf} {tper/2-trf} {tper})
* the code's bits, DLY0 least significant (set by the control loop)
Vd0 DLY0 VSS 0
Vd1 DLY1 VSS 0
Vd2 DLY2 VSS 0
Vd3 DLY3 VSS 0
Vd4 DLY4 VSS 0
Vd5 DLY5 VSS 0
Ibias VDD IBIAS 50u
XDUT IN DLY0 DLY1 DLY2 DLY3 DLY4 DLY5 OUT OUTB IBIAS VDD VSS dqs_dly
Cl_out OUT VSS 60f
Cl_outb OUTB VSS 60f
.options method=trap reltol=1e-3 noopiter
.options klu
.control
let ncodes = 64
let rise = vector(64)
let fall = vector(64)
let skew = vector(64)
let code = 0
let tstop = 6.2e-9
let vsup = @vvdd[dc]
while code < ncodes
  let lv0 = vsup*(code - 2*floor(code/2))
  let lv1 = vsup*(floor(code/2) - 2*floor(code/4))
  let lv2 = vsup*(floor(code/4) - 2*floor(code/8))
  let lv3 = vsup*(floor(code/8) - 2*floor(code/16))
  let lv4 = vsup*(floor(code/16) - 2*floor(code/32))
  let lv5 = vsup*(floor(code/32) - 2*floor(code/64))
  alter vd0 dc = $&lv0
  alter vd1 dc = $&lv1
  alter vd2 dc = $&lv2
  alter vd3 dc = $&lv3
  alter vd4 dc = $&lv4
  alter vd5 dc = $&lv5
  tran 10p $&tstop
  let vh = v(vdd)[0]/2
  let tin = -1
  let tinf = -1
  let tor = -1
  let tof = -1
  let tbf = -1
  let tbr = -1
  meas tran tin when v(in)=$&vh rise=1
  meas tran tinf when v(in)=$&vh fall=2
  meas tran tor when v(out)=$&vh rise=1
  meas tran tof when v(out)=$&vh fall=2
  meas tran tbf when v(outb)=$&vh fall=1
  meas tran tbr when v(outb)=$&vh rise=2
  let rise[code] = (tor - tin)*1e12
  let fall[code] = (tof - tinf)*1e12
  let skew[code] = max(abs(tbf - tor), abs(tbr - tof))*1e12
  if tin < 0 or tor < 0 or tof < 0 or tinf < 0 or tbf < 0 or tbr < 0
    let rise[code] = -1e6
    let fall[code] = -1e6
  end
  let r = rise[code]
  let f = fall[code]
  let s = skew[code]
  echo "dqsdly code $&code rise_ps $&r fall_ps $&f skew_ps $&s"
  let tstop = 6.2e-9
  if r > 0 and f > 0
    let tstop = 1.8e-9 + max(r, f)*1e-12 + 0.1e-9
  end
  let code = code + 1
  if code > 1
    let km = code - 2
    let kc = code - 1
    if rise[kc] - rise[km] <= 0 or fall[kc] - fall[km] <= 0
      break
    end
  end
end
* a step that is not positive (or a failed code) ends the sweep: the line is not monotonic, so the rows fail
* whatever the codes after it give, and the codes not run are marked failed (-1e6), as a failed measurement is
let measured = code
if measured < ncodes
  echo "dqsdly stopped after code $&kc: its step is not positive; codes $&code to 63 not run (marked -1e6)"
end
while code < ncodes
  let rise[code] = -1e6
  let fall[code] = -1e6
  let skew[code] = 0
  let code = code + 1
end
* figures: worst of the two edges, over the codes run
let smax = 0
let smin = 1e6
let nonmono = 0
let k = 1
while k < measured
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
let last = ncodes - 1
let rr = rise[last] - rise[0]
let rf = fall[last] - fall[0]
let range = min(rr, rf)
let dutyerr = 0
let skewmax = 0
let k = 0
while k < ncodes
  if abs(rise[k] - fall[k]) > dutyerr
    let dutyerr = abs(rise[k] - fall[k])
  end
  if skew[k] > skewmax
    let skewmax = skew[k]
  end
  let k = k + 1
end
echo "step_max_ps = $&smax"
echo "step_min_ps = $&smin"
echo "range_ps = $&range"
echo "nonmonotonic_steps = $&nonmono"
echo "rise_fall_diff_max_ps = $&dutyerr"
echo "skew_max_ps = $&skewmax"
let d0 = rise[0]
let dl = rise[last]
echo "delay0_rise_ps = $&d0"
echo "delay63_rise_ps = $&dl"
.endc
.end

vref_tt: vref_dac, VREF of every code, static current, and settling after code steps
* XD1: the code from DC sources, stepped through 0..63 by .op in the control loop; the log gets
*   a line 'code K vref V iddq I idd J' for each code: VREF, the current from VDDQ, and the current
*   that the code sources at VDD give (the VDD-domain drivers' share: the high bits' currents).
* XD2: the code from PWL sources, a transient of code steps: 33 -> 34 at 20 ns (one step up),
*   34 -> 0 at 320 ns, 0 -> 63 at 820 ns (full range up), end at 1.42 us. VREF loaded by 4 x 45 fF
*   (the gates of four slicers' INN devices, by estimate) and 20 fF of route.
*   benches/rx_check.py vref reads vref_codes.txt and vref_step.txt.
.include $ROOT/circuits/vref_dac.sp

VDDQ vddq 0 {vddq}
VSS vss 0 0
VK0 k0 0 0
VK1 k1 0 0
VK2 k2 0 0
VK3 k3 0 0
VK4 k4 0 0
VK5 k5 0 0
XD1 k0 k1 k2 k3 k4 k5 vref1 vddq vss vref_dac

* code 33 = 100001, 34 = 100010, 0 = 000000, 63 = 111111 (bit edges 100 ps)
VP0 p0 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 820n 0 820.1n {vdd})
VP1 p1 0 PWL(0 0 20n 0 20.1n {vdd} 320n {vdd} 320.1n 0 820n 0 820.1n {vdd})
VP2 p2 0 PWL(0 0 820n 0 820.1n {vdd})
VP3 p3 0 PWL(0 0 820n 0 820.1n {vdd})
VP4 p4 0 PWL(0 0 820n 0 820.1n {vdd})
VP5 p5 0 PWL(0 {vdd} 320n {vdd} 320.1n 0 820n 0 820.1n {vdd})
XD2 p0 p1 p2 p3 p4 p5 vref2 vddq vss vref_dac
CL2 vref2 0 200f

.csparam vddc={vdd}

.control
shell rm -f vref_codes.txt
let code = 0
dowhile code < 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  let u0 = b0*vddc
  let u1 = b1*vddc
  let u2 = b2*vddc
  let u3 = b3*vddc
  let u4 = b4*vddc
  let u5 = b5*vddc
  alter vk0 = $&u0
  alter vk1 = $&u1
  alter vk2 = $&u2
  alter vk3 = $&u3
  alter vk4 = $&u4
  alter vk5 = $&u5
  op
  let vv = v(vref1)
  let ii = -i(vddq)
  let jj = -(b0*i(vk0) + b1*i(vk1) + b2*i(vk2) + b3*i(vk3) + b4*i(vk4) + b5*i(vk5))
  echo code $&code vref $&vv iddq $&ii idd $&jj >> vref_codes.txt
  destroy all
  let code = code + 1
end
tran 0.1n 1.42u
linearize v(vref2)
wrdata vref_step.txt v(vref2)
.endc
.end

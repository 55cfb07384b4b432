cpin_dq -- DQ pin capacitance, all legs off (hi-Z), pad and ESD included
* pod_driver with every PUEN and PDEN at 0 (D at 0, codes at the typical 7 / 7), behind pad_esd.
* An AC voltage at PAD on a DC level of 0.2, 0.5 and 0.8 VDDQ; C = -Im(I)/(2 pi f) at 600 MHz
* (the Nyquist frequency of 1.2 Gb/s) and at 100 MHz. Sign-off figure cpin.dq_pf: the largest of the
* three at 600 MHz (the legs and pre-driver, the pad with the kit's ESD diodes: where sign-off simulates the drawn
* cells, their extractions). The driver's DQ is on pad_esd's PAD; its receivers' branch RX is left open here (the
* slicers are not in this bench, as before the secondary protection).
.include $ROOT/circuits/pod_leg_pd.sp
.include $ROOT/circuits/pod_leg_pu.sp
.include $ROOT/circuits/pod_legs.sp
.include $ROOT/circuits/pod_predrv.sp
.include $ROOT/circuits/pod_driver.sp
.include $ROOT/circuits/pad_esd.sp
.csparam vq=vddq
VDD VDD 0 {vdd}
VDDQ VDDQ 0 {vddq}
VD D 0 0
VOFF OFF 0 0
VC7 C7 0 {vdd}
XDRV D OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF C7 C7 C7 OFF C7 C7 C7 OFF
+ PAD VDD VDDQ 0 pod_driver
XPAD PAD RX VDDQ 0 pad_esd
VP PAD 0 DC 0.6 AC 1
* KLU as the linear solver, for the array's wire resistance: the same figures for less CPU (measured: ospod/spice.py, KLU)
.options klu
.control
let fr = vector(3)
let fr[0] = 0.2
let fr[1] = 0.5
let fr[2] = 0.8
let cpv = vector(3)
let j = 0
while j < 3
  let vv = fr[j]*vq
  alter VP dc = vv
  ac lin 6 100e6 600e6
  let cc = -imag(i(VP))/(2*pi*frequency)*1e12
  let c100 = cc[0]
  let c600 = cc[5]
  let fj = fr[j]
  echo "cpin at $&fj VDDQ: 100 MHz $&c100 pF, 600 MHz $&c600 pF"
  let cpv[j] = real(c600)
  destroy all
  let j = j + 1
end
let cpin_0p2_pf = cpv[0]
let cpin_0p5_pf = cpv[1]
let cpin_0p8_pf = cpv[2]
let dq_pf = vecmax(cpv)
print cpin_0p2_pf cpin_0p5_pf cpin_0p8_pf dq_pf
.endc
.end

ron_leg -- RON of one pod_leg_pd and one pod_leg_pu, every code 0..15, DQ at 0.2/0.5/0.8 VDDQ (by hand; sign-off: ospod.ron)
* G on (pull-down G at VDD, pull-up G at 0); the same code is applied to both legs by the control
* loop. Prints every RON, then for each leg the code closest to 240 ohm at 0.5 VDDQ (the fixed code
* at this corner), its RON at 0.2/0.5/0.8 VDDQ, the mismatch (RON_pu - RON_pd)/240 at 0.5 VDDQ,
* and the rppd current with the whole VDDQ across the leg (the chosen codes, and code 15: the largest current,
* which sizes the resistor's width against the kit's ratings, SG13G2 Process Specification sections 2.8
* and 2.15: rppd 1.2 mA per um of width, contacts 0.3 mA each, Metal1 1 mA per um).
* The pull-up's off gates are at VDDQ (pod_predrv drives them from VDDQ).
.include $ROOT/circuits/pod_leg_pd.sp
.include $ROOT/circuits/pod_leg_pu.sp
.csparam vq=vddq
.csparam vg=vdd
XPD DQD GD C0 C1 C2 C3 0 pod_leg_pd
XPU DQU GU B0 B1 B2 B3 VQ 0 pod_leg_pu
Vq VQ 0 {vddq}
VGD GD 0 {vdd}
VGU GU 0 0
VC0 C0 0 0
VC1 C1 0 0
VC2 C2 0 0
VC3 C3 0 0
VB0 B0 0 {vddq}
VB1 B1 0 {vddq}
VB2 B2 0 {vddq}
VB3 B3 0 {vddq}
VDD DQD 0 0.6
VDU DQU 0 0.6
.control
let rpd = vector(48)
let rpu = vector(48)
let fr = vector(3)
let fr[0] = 0.2
let fr[1] = 0.5
let fr[2] = 0.8
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter VC0 dc = b0*vg
  alter VC1 dc = b1*vg
  alter VC2 dc = b2*vg
  alter VC3 dc = b3*vg
  alter VB0 dc = (1-b0)*vq
  alter VB1 dc = (1-b1)*vq
  alter VB2 dc = (1-b2)*vq
  alter VB3 dc = (1-b3)*vq
  let j = 0
  while j < 3
    let f = fr[j]
    alter VDD dc = f*vq
    alter VDU dc = f*vq
    op
    let k = 3*code + j
    let rpd[k] = f*vq/(-i(VDD))
    let rpu[k] = (1-f)*vq/i(VDU)
    destroy all
    let j = j + 1
  end
  let a = rpd[3*code]
  let b = rpd[3*code+1]
  let c = rpd[3*code+2]
  let d = rpu[3*code]
  let e = rpu[3*code+1]
  let g = rpu[3*code+2]
  echo "code $&code  pd 0.2/0.5/0.8: $&a $&b $&c   pu 0.2/0.5/0.8: $&d $&e $&g"
  let code = code + 1
end
* the code closest to 240 ohm at 0.5 VDDQ, for each leg
let bpd = 0
let bpu = 0
let code = 1
while code < 16
  if abs(rpd[3*code+1]-240) < abs(rpd[3*bpd+1]-240)
    let bpd = code
  end
  if abs(rpu[3*code+1]-240) < abs(rpu[3*bpu+1]-240)
    let bpu = code
  end
  let code = code + 1
end
let pd_code = bpd
let pu_code = bpu
let ron_pd_0p2 = rpd[3*bpd]
let ron_pd_0p5 = rpd[3*bpd+1]
let ron_pd_0p8 = rpd[3*bpd+2]
let ron_pu_0p2 = rpu[3*bpu]
let ron_pu_0p5 = rpu[3*bpu+1]
let ron_pu_0p8 = rpu[3*bpu+2]
let mismatch_pct = 100*(ron_pu_0p5 - ron_pd_0p5)/240
let pd_code0_0p5 = rpd[1]
let pd_code15_0p5 = rpd[46]
let pu_code0_0p5 = rpu[1]
let pu_code15_0p5 = rpu[46]
print pd_code pu_code ron_pd_0p2 ron_pd_0p5 ron_pd_0p8 ron_pu_0p2 ron_pu_0p5 ron_pu_0p8 mismatch_pct
print pd_code0_0p5 pd_code15_0p5 pu_code0_0p5 pu_code15_0p5
* rppd current with the whole VDDQ across the leg, at the chosen codes and at code 15 (the largest)
let b0 = bpd - 2*floor(bpd/2)
let b1 = floor(bpd/2) - 2*floor(bpd/4)
let b2 = floor(bpd/4) - 2*floor(bpd/8)
let b3 = floor(bpd/8)
alter VC0 dc = b0*vg
alter VC1 dc = b1*vg
alter VC2 dc = b2*vg
alter VC3 dc = b3*vg
let b0 = bpu - 2*floor(bpu/2)
let b1 = floor(bpu/2) - 2*floor(bpu/4)
let b2 = floor(bpu/4) - 2*floor(bpu/8)
let b3 = floor(bpu/8)
alter VB0 dc = (1-b0)*vq
alter VB1 dc = (1-b1)*vq
alter VB2 dc = (1-b2)*vq
alter VB3 dc = (1-b3)*vq
alter VDD dc = vq
alter VDU dc = 0
op
let ipd_cal_ma = -i(VDD)*1000
let ipu_cal_ma = i(VDU)*1000
let j_cal_ma_per_um = max(ipd_cal_ma, ipu_cal_ma)/9.2
print ipd_cal_ma ipu_cal_ma j_cal_ma_per_um
alter VC0 dc = vg
alter VC1 dc = vg
alter VC2 dc = vg
alter VC3 dc = vg
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
op
let ipd_code15_ma = -i(VDD)*1000
let ipu_code15_ma = i(VDU)*1000
let j_code15_ma_per_um = max(ipd_code15_ma, ipu_code15_ma)/9.2
let contacts_needed = ceil(max(ipd_code15_ma, ipu_code15_ma)/0.3)
print ipd_code15_ma ipu_code15_ma j_code15_ma_per_um contacts_needed
.endc
.end

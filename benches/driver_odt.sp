driver_odt -- DC resistance of pod_driver at 0.5 VDDQ: ODT (2/4/6 pull-up legs), 6/7-leg drive, hi-Z
* Codes PUCAL / PDCAL: those the ZQ search ends at on the replica (tt 6 / 5, slow 12 / 12, fast 1 / 1,
* ospod.char.legs), chosen by vdd as in the other driver benches.
* ODT: D = 1, PUEN0..n-1 = 1, all PDEN = 0. Drive: 6 or 7 legs of one side. Hi-Z: all enables 0.
* Each case is a separate pod_driver with its own DQ source at 0.5 VDDQ; R = V/I seen at DQ.
.include $ROOT/circuits/pod_leg_pd.sp
.include $ROOT/circuits/pod_leg_pu.sp
.include $ROOT/circuits/pod_legs.sp
.include $ROOT/circuits/pod_predrv.sp
.include $ROOT/circuits/pod_driver.sp
.param pucode={vdd<1.17?12:(vdd>1.23?1:6)} pdcode={vdd<1.17?12:(vdd>1.23?1:5)}
.csparam vq=vddq
VDD VDD 0 {vdd}
VDDQ VDDQ 0 {vddq}
VH H 0 {vdd}
VL L 0 0
VPU0 PUC0 0 {vdd*(pucode-2*floor(pucode/2))}
VPU1 PUC1 0 {vdd*(floor(pucode/2)-2*floor(pucode/4))}
VPU2 PUC2 0 {vdd*(floor(pucode/4)-2*floor(pucode/8))}
VPU3 PUC3 0 {vdd*floor(pucode/8)}
VPD0 PDC0 0 {vdd*(pdcode-2*floor(pdcode/2))}
VPD1 PDC1 0 {vdd*(floor(pdcode/2)-2*floor(pdcode/4))}
VPD2 PDC2 0 {vdd*(floor(pdcode/4)-2*floor(pdcode/8))}
VPD3 PDC3 0 {vdd*floor(pdcode/8)}
* ODT 120 ohm: two pull-up legs
XO2 H H H L L L L L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 Q2 VDD VDDQ 0 pod_driver
VQ2 Q2 0 {0.5*vddq}
* ODT 60 ohm: four pull-up legs
XO4 H H H H H L L L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 Q4 VDD VDDQ 0 pod_driver
VQ4 Q4 0 {0.5*vddq}
* ODT 40 ohm: six pull-up legs
XO6 H H H H H H H L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 Q6 VDD VDDQ 0 pod_driver
VQ6 Q6 0 {0.5*vddq}
* drive high, 34.3 ohm: seven pull-up legs (PDEN also 1: D = 1 keeps them off)
XU7 H H H H H H H H H H H H H H H PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 U7 VDD VDDQ 0 pod_driver
VU7 U7 0 {0.5*vddq}
* drive low, 40 ohm: six pull-down legs (PUEN also 1: D = 0 keeps them off)
XD6 L H H H H H H L H H H H H H L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 D6 VDD VDDQ 0 pod_driver
VD6 D6 0 {0.5*vddq}
* drive low, 34.3 ohm: seven pull-down legs
XD7 L H H H H H H H H H H H H H H PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 D7 VDD VDDQ 0 pod_driver
VD7 D7 0 {0.5*vddq}
* hi-Z: all enables 0, D = 1 and D = 0
XZ1 H L L L L L L L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 Z1 VDD VDDQ 0 pod_driver
VZ1 Z1 0 {0.5*vddq}
XZ0 L L L L L L L L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 Z0 VDD VDDQ 0 pod_driver
VZ0 Z0 0 {0.5*vddq}
.control
op
let r_odt2 = 0.5*vq/i(VQ2)
let r_odt4 = 0.5*vq/i(VQ4)
let r_odt6 = 0.5*vq/i(VQ6)
let r_pu7 = 0.5*vq/i(VU7)
let r_pd6 = 0.5*vq/(-i(VD6))
let r_pd7 = 0.5*vq/(-i(VD7))
let ileak_hiz_d1_na = i(VZ1)*1e9
let ileak_hiz_d0_na = i(VZ0)*1e9
print r_odt2 r_odt4 r_odt6 r_pu7 r_pd6 r_pd7 ileak_hiz_d1_na ileak_hiz_d0_na
.endc
.end

driver_split -- pod_driver in hi-Z and seven-leg drive, DC: off-leg leakage, RON and supply currents
* Run at matched and split supplies by benches/driver_split.py (VDD and VDDQ are the header's vdd and
* vddq). The codes are on the one '.param pucode= pdcode=' line (the script sets the codes that the ZQ
* search ends at on the replica at the same supplies). Each case is its own pod_driver with its own
* VDD and VDDQ sources, so that each supply current is read apart.
*   Z0: hi-Z (every enable 0), D = 0, DQ forced to 0 V: the off pull-up legs' leakage out of DQ
*   Z1: hi-Z, D = 1, DQ at 0 V (the data inverted inside the pre-driver: the other state of its gates)
*   ZH: hi-Z, D = 0, DQ at VDDQ: the off pull-down legs' leakage into DQ
*   U7 / D7: seven legs driving high / low, DQ at 0.5 VDDQ: RON = V / I
.include $ROOT/circuits/pod_leg_pd.sp
.include $ROOT/circuits/pod_leg_pu.sp
.include $ROOT/circuits/pod_legs.sp
.include $ROOT/circuits/pod_predrv.sp
.include $ROOT/circuits/pod_driver.sp
.param pucode={vdd<1.17?12:(vdd>1.23?1:6)} pdcode={vdd<1.17?12:(vdd>1.23?1:5)}
.csparam vq=vddq
.csparam vg=vdd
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
XZ0 L L L L L L L L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 QZ0 DZ0 QQZ0 0 pod_driver
VDZ0 DZ0 0 {vdd}
VQZ0 QQZ0 0 {vddq}
VPZ0 QZ0 0 0
XZ1 H L L L L L L L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 QZ1 DZ1 QQZ1 0 pod_driver
VDZ1 DZ1 0 {vdd}
VQZ1 QQZ1 0 {vddq}
VPZ1 QZ1 0 0
XZH L L L L L L L L L L L L L L L PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 QZH DZH QQZH 0 pod_driver
VDZH DZH 0 {vdd}
VQZH QQZH 0 {vddq}
VPZH QZH 0 {vddq}
XU7 H H H H H H H H H H H H H H H PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 QU7 DU7 QQU7 0 pod_driver
VDU7 DU7 0 {vdd}
VQU7 QQU7 0 {vddq}
VPU7 QU7 0 {0.5*vddq}
XD7 L H H H H H H H H H H H H H H PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3 QD7 DD7 QQD7 0 pod_driver
VDD7 DD7 0 {vdd}
VQD7 QQD7 0 {vddq}
VPD7 QD7 0 {0.5*vddq}
.control
op
let leak_pu_d0_na = i(VPZ0)*1e9
let leak_pu_d1_na = i(VPZ1)*1e9
let leak_pd_na = -i(VPZH)*1e9
let iddq_hiz_d0_na = -i(VQZ0)*1e9
let iddq_hiz_d1_na = -i(VQZ1)*1e9
let idd_hiz_d0_na = -i(VDZ0)*1e9
let idd_hiz_d1_na = -i(VDZ1)*1e9
let ron_pu7_ohm = 0.5*vq/i(VPU7)
let ron_pd7_ohm = 0.5*vq/(-i(VPD7))
print leak_pu_d0_na leak_pu_d1_na leak_pd_na iddq_hiz_d0_na iddq_hiz_d1_na idd_hiz_d0_na idd_hiz_d1_na
print ron_pu7_ohm ron_pd7_ohm
.endc
.end

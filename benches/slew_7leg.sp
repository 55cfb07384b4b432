slew_7leg -- pod_driver, seven legs at the calibrated codes, into 25 ohm to VDDQ/2 through the pad
* D: one rising and one falling data edge (ideal source, 50 ps 0-100 % edges, like a CMOS
* serialiser output). All PUEN and PDEN high. The codes are on the one '.param pucode= pdcode=' line:
* the sign-off bench `slew` (ospod/ron.py) sets it to the codes that the logic finds on the model; run
* by hand, the line holds the codes the ZQ search ends at on the replica at each corner (tt 6 / 5,
* slow 12 / 12, fast 1 / 1 for pull-up / pull-down, from `python -m ospod.char.legs`), chosen by vdd.
* Slew measured at PAD between 0.4 and 0.6 VDDQ, in V/ns.
.include $ROOT/circuits/pod_leg_pd.sp
.include $ROOT/circuits/pod_leg_pu.sp
.include $ROOT/circuits/pod_legs.sp
.include $ROOT/circuits/pod_predrv.sp
.include $ROOT/circuits/pod_driver.sp
.include $ROOT/circuits/pad_esd.sp
.param pucode={vdd<1.17?12:(vdd>1.23?1:6)} pdcode={vdd<1.17?12:(vdd>1.23?1:5)}
VDD VDD 0 {vdd}
VDDQ VDDQ 0 {vddq}
VTT VTT 0 {vddq/2}
VD D 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
VEN EN 0 {vdd}
VPU0 PUC0 0 {vdd*(pucode-2*floor(pucode/2))}
VPU1 PUC1 0 {vdd*(floor(pucode/2)-2*floor(pucode/4))}
VPU2 PUC2 0 {vdd*(floor(pucode/4)-2*floor(pucode/8))}
VPU3 PUC3 0 {vdd*floor(pucode/8)}
VPD0 PDC0 0 {vdd*(pdcode-2*floor(pdcode/2))}
VPD1 PDC1 0 {vdd*(floor(pdcode/2)-2*floor(pdcode/4))}
VPD2 PDC2 0 {vdd*(floor(pdcode/4)-2*floor(pdcode/8))}
VPD3 PDC3 0 {vdd*floor(pdcode/8)}
XDRV D EN EN EN EN EN EN EN EN EN EN EN EN EN EN PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3
+ PAD VDD VDDQ 0 pod_driver
XPAD PAD RX VDDQ 0 pad_esd
RL PAD VTT 25
.csparam vq=vddq
.csparam vg=vdd
* KLU as the linear solver, for the array's wire resistance: the same figures for less CPU (measured: ospod/spice.py, KLU)
.options klu
.control
tran 2p 5n
let v40 = 0.4*vq
let v50 = 0.5*vq
let v60 = 0.6*vq
let vg50 = 0.5*vg
meas tran t40r when v(pad)=$&v40 rise=1
meas tran t60r when v(pad)=$&v60 rise=1
meas tran t60f when v(pad)=$&v60 fall=1
meas tran t40f when v(pad)=$&v40 fall=1
meas tran vhigh avg v(pad) from=2.6n to=2.95n
meas tran vlow avg v(pad) from=0.6n to=0.95n
meas tran tpd_r trig v(d) val=$&vg50 rise=1 targ v(pad) val=$&v50 rise=1
meas tran tpd_f trig v(d) val=$&vg50 fall=1 targ v(pad) val=$&v50 fall=1
let rise_v_per_ns = 0.2*vq/(t60r-t40r)*1e-9
let fall_v_per_ns = 0.2*vq/(t40f-t60f)*1e-9
print rise_v_per_ns fall_v_per_ns vhigh vlow tpd_r tpd_f
wrdata slew_7leg.dat v(pad) v(d) v(xdrv.pu0g) v(xdrv.pd0g) v(xdrv.pu0c2) v(xdrv.pd0c2) i(vddq)
.endc
.end

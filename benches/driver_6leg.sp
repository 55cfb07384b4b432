driver_6leg -- pod_driver at 40 ohm (six legs) into a 40 ohm line and 60 ohm to VDDQ, 1.2 Gb/s
* D: a fixed 24-bit pattern (12 ones, 13 edges) at 1.2 Gb/s from an ideal source with 50 ps
* edges. PUEN0..5 = PDEN0..5 = 1, PUEN6 = PDEN6 = 0; PUCAL / PDCAL = the codes the ZQ search ends at on
* the replica at each corner (tt 6 / 5, slow 12 / 12, fast 1 / 1; ospod.char.legs), chosen by vdd.
* Load: pad_esd, an ideal lossless 40 ohm line (300 ps), 60 ohm to VDDQ at the far end (its own
* source VTERM, so that the far-termination power is reported apart). No DRAM pin capacitance.
* Prints levels at the pad and the far end, D-to-PAD delay at mid-swing, average supply currents
* over the 24 bits, energy per bit, and the D input capacitance from the charge on one D edge.
.include $ROOT/circuits/pod_leg_pd.sp
.include $ROOT/circuits/pod_leg_pu.sp
.include $ROOT/circuits/pod_legs.sp
.include $ROOT/circuits/pod_predrv.sp
.include $ROOT/circuits/pod_driver.sp
.include $ROOT/circuits/pad_esd.sp
.param pucode={vdd<1.17?12:(vdd>1.23?1:6)} pdcode={vdd<1.17?12:(vdd>1.23?1:5)}
.param ui=833.333p
VDD VDD 0 {vdd}
VDDQ VDDQ 0 {vddq}
VTERM VTN 0 {vddq}
VD D 0 PWL(0n 0 1.8333n 0 1.8833n {vdd} 2.6667n {vdd} 2.7167n 0 3.5n 0 3.55n {vdd} 5.1667n {vdd}
+ 5.2167n 0 6.8333n 0 6.8833n {vdd} 9.3333n {vdd} 9.3833n 0 11.833n 0 11.883n {vdd} 12.667n {vdd}
+ 12.717n 0 14.333n 0 14.383n {vdd} 16n {vdd} 16.05n 0 16.833n 0 16.883n {vdd} 17.667n {vdd}
+ 17.717n 0 18.5n 0 18.55n {vdd} 20.167n {vdd} 20.217n 0)
VEN EN 0 {vdd}
VOFF OFF 0 0
VPU0 PUC0 0 {vdd*(pucode-2*floor(pucode/2))}
VPU1 PUC1 0 {vdd*(floor(pucode/2)-2*floor(pucode/4))}
VPU2 PUC2 0 {vdd*(floor(pucode/4)-2*floor(pucode/8))}
VPU3 PUC3 0 {vdd*floor(pucode/8)}
VPD0 PDC0 0 {vdd*(pdcode-2*floor(pdcode/2))}
VPD1 PDC1 0 {vdd*(floor(pdcode/2)-2*floor(pdcode/4))}
VPD2 PDC2 0 {vdd*(floor(pdcode/4)-2*floor(pdcode/8))}
VPD3 PDC3 0 {vdd*floor(pdcode/8)}
XDRV D EN EN EN EN EN EN OFF EN EN EN EN EN EN OFF PUC0 PUC1 PUC2 PUC3 PDC0 PDC1 PDC2 PDC3
+ PAD VDD VDDQ 0 pod_driver
XPAD PAD RX VDDQ 0 pad_esd
T1 PAD 0 FAR 0 Z0=40 TD=300p
RT FAR VTN 60
.tran 2p 21n
.meas tran voh_pad avg v(pad) from=8.2n to=9.2n
.meas tran vol_pad avg v(pad) from=11.0n to=11.8n
.meas tran voh_far avg v(far) from=8.4n to=9.3n
.meas tran vol_far avg v(far) from=11.2n to=12.1n
.meas tran tpd_fall trig v(d) val='0.5*vdd' fall=1 targ v(pad) val='0.7*vddq' fall=1
.meas tran tpd_rise trig v(d) val='0.5*vdd' rise=2 targ v(pad) val='0.7*vddq' rise=2
.meas tran ivdd_avg avg i(VDD) from=1n to=21n
.meas tran ivddq_avg avg i(VDDQ) from=1n to=21n
.meas tran iterm_avg avg i(VTERM) from=1n to=21n
.meas tran qd integ i(VD) from=1.80n to=2.3n
.meas tran cin_d_ff param='-qd/vdd*1e15'
.meas tran p_vdd_mw param='-ivdd_avg*vdd*1e3'
.meas tran p_vddq_mw param='-ivddq_avg*vddq*1e3'
.meas tran p_term_mw param='-iterm_avg*vddq*1e3'
.meas tran e_bit_pj param='(p_vdd_mw+p_vddq_mw+p_term_mw)*1e-3*ui*1e12'
.end

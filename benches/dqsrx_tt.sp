dqsrx: DQS receiver, POD-level complementary 600 MHz strobe with 200 ps edges, delay and duty
* Run: .venv/bin/python -m ospod.spice benches/dqsrx_tt.sp --corner tt --out build/run/strobe/dqsrx-tt
* Stimulus (ideal sources): DQS_T and DQS_C complementary, low 0.4*vddq (40 ohm DRAM drive against
* 60 ohm termination to VDDQ), high vddq, 1.6667 ns period, 200 ps 0-100 % edges.
* IBIAS: ideal 50 uA from VDD into the pin. Load on DQSR: 10 fF (dqs_dly input buffer and wire, estimated).
.include $ROOT/circuits/dqs_rx.sp
.param tper=1.6667n tedge=200p vlo={0.4*vddq} vhi={vddq}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vt DQS_T VSS pulse({vlo} {vhi} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
Vc DQS_C VSS pulse({vhi} {vlo} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
Ibias VDD IBIAS 50u
XDUT DQS_T DQS_C IBIAS DQSR VDD VSS dqs_rx
Cl DQSR VSS 10f
.options method=gear reltol=1e-4
.control
tran 1p 6n
let vh = v(vdd)[0]/2
let vd = v(dqs_t) - v(dqs_c)
meas tran tir when vd=0 rise=3
meas tran tif when vd=0 fall=3
meas tran tor when v(dqsr)=$&vh rise=3
meas tran tof when v(dqsr)=$&vh fall=3
meas tran tor4 when v(dqsr)=$&vh rise=4
let drise = (tor - tir)*1e12
let dfall = (tof - tif)*1e12
let per = (tor4 - tor)
let duty = (tof - tor)/per*100
let dcd = abs(drise - dfall)
meas tran ivdd avg vvdd#branch from=2n to=5.3333n
let pwr = -ivdd*v(vdd)[0]*1e6
echo "dqsrx.delay_rise_ps = $&drise"
echo "dqsrx.delay_fall_ps = $&dfall"
echo "dqsrx.dcd_ps = $&dcd"
echo "dqsrx.duty_pct = $&duty"
echo "dqsrx.power_uw = $&pwr"
.endc
.end

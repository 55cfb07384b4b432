dqsrx: DQS receiver, POD-level complementary 600 MHz strobe with 200 ps edges, delay, duty and the strobe gate EN
* Run: .venv/bin/python -m ospod.spice benches/dqsrx_tt.sp --corner tt|slow|fast --out build/run/strobe/dqsrx-CORNER
* Stimulus (ideal sources, bench elements): DQS_T and DQS_C complementary, low 0.4*vddq (40 ohm DRAM drive
* against 60 ohm termination to VDDQ), high vddq, 1.6667 ns period, 200 ps 0-100 % edges.
* IBIAS: ideal 50 uA from VDD into the pin. Load on DQSR: 10 fF (dqs_dly input inverter and wire, estimated).
* Three runs: (1) EN high throughout: delays, duty, power; (2) idle: both pins held at VDDQ (ODT, no DRAM
* drive) and EN low: DQSR must stay low and the receiver draw no tail current; (3) EN rises at 3.05 ns with
* the strobe toggling: DQSR must stay low before it and the first strobe edge after it must come out on time.
.include $ROOT/circuits/dqs_rx.sp
.param tper=1.6667n tedge=200p vlo={0.4*vddq} vhi={vddq}
.param swing=1 en0=1 ten=1u
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vt DQS_T VSS pulse({vhi-swing*(vhi-vlo)} {vhi} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
Vc DQS_C VSS pulse({vhi} {vhi-swing*(vhi-vlo)} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
Ven EN VSS pwl(0 {vdd*en0} {ten} {vdd*en0} {ten+50p} {vdd})
Ibias VDD IBIAS 50u
XDUT DQS_T DQS_C IBIAS EN DQSR VDD VSS dqs_rx
Cl DQSR VSS 10f
.options method=gear reltol=1e-4
.control
* ---- (1) enabled ----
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
* ---- (2) idle: both pins at VDDQ, EN low ----
alterparam swing = 0
alterparam en0 = 0
reset
tran 1p 3n
meas tran qmax max v(dqsr) from=0.5n to=3n
meas tran ioff avg vvdd#branch from=1n to=3n
let qmaxmv = qmax*1000
let offua = -ioff*1e6
echo "dqsrx.idle_dqsr_max_mv = $&qmaxmv"
echo "dqsrx.idle_current_ua = $&offua"
* ---- (3) EN rises at 3.05 ns with the strobe toggling ----
alterparam swing = 1
alterparam en0 = 0
alterparam ten = 3.05n
reset
tran 1p 6n
let vh = v(vdd)[0]/2
let vd = v(dqs_t) - v(dqs_c)
meas tran qpre max v(dqsr) from=0.5n to=3.05n
meas tran tx when vd=0 rise=3
meas tran tq when v(dqsr)=$&vh rise=1
let qpremv = qpre*1000
let dwake = (tq - tx)*1e12
echo "dqsrx.gated_dqsr_max_mv = $&qpremv"
echo "dqsrx.first_edge_delay_ps = $&dwake"
.endc
.end

ser4_cin_tt: ser4 input capacitances and CK-to-Q delay against load, ideal clocks
* Bench (ideal sources allowed here): CK/CKB 600 MHz and CKD/CKDB 300 MHz PULSE sources, 40 ps
* edges; CKD rises 100 ps after CK (about clkdiv2's delay). Two ser4 on the same clocks:
*   X1: D0..D3 = 1 0 1 1 (static), Q and QB on 25 fF
*   X2: same data, Q and QB on 50 fF (drive check)
*   X3: D0 toggled by Vd0x in the middle of CKD-high (latch L0 transparent), D1..D3 static; Q on 25 fF
* Input capacitance = charge drawn by the port's source over one edge / swing. Clock sources drive
* X1, X2, X3 (three loads). Wire loads inside ser4 are included; the ports' own routing is not.
* Run: .venv/bin/python -m ospod.spice benches/ser4_cin_tt.sp --corner tt --out build/run/ser4/cin_tt
.include $ROOT/circuits/ser4.sp
.param tck=1.6666667n
Vdd VDD 0 {vdd}
Vck CK 0 PULSE(0 {vdd} 0.5n 40p 40p 0.7933333n {tck})
Vckb CKB 0 PULSE({vdd} 0 0.5n 40p 40p 0.7933333n {tck})
Vckd CKD 0 PULSE(0 {vdd} 0.6n 40p 40p 1.6266667n {2*tck})
Vckdb CKDB 0 PULSE({vdd} 0 0.6n 40p 40p 1.6266667n {2*tck})
V1 D1H 0 {vdd}
V0 D0L 0 0
Vd0x D0X 0 PULSE(0 {vdd} 1.0n 40p 40p 3.293333n {4*tck})
X1 D1H D0L D1H D1H CK CKB CKD CKDB Q1 QB1 VDD 0 ser4
X2 D1H D0L D1H D1H CK CKB CKD CKDB Q2 QB2 VDD 0 ser4
X3 D0X D0L D1H D1H CK CKB CKD CKDB Q3 QB3 VDD 0 ser4
CQ1 Q1 0 25f
CQB1 QB1 0 25f
CQ2 Q2 0 50f
CQB2 QB2 0 50f
CQ3 Q3 0 25f
CQB3 QB3 0 25f
.control
tran 1p 20n
meas tran vhi find v(ck) at=10.8n
* clock charges over one edge: CK rises at 10.52 ns, CKD falls at 12.29 ns (magnitudes taken)
meas tran q_ck integ i(vck) from=10.45n to=10.85n
meas tran q_ckb integ i(vckb) from=10.45n to=10.85n
meas tran q_ckd integ i(vckd) from=12.2n to=12.6n
meas tran q_ckdb integ i(vckdb) from=12.2n to=12.6n
* D0 of X3 rises at 14.35 ns (CKD high from 13.93 ns to 15.6 ns, L0 transparent)
meas tran q_d0 integ i(vd0x) from=14.3n to=14.7n
let cin_ck = abs(q_ck)/(3*vhi)
let cin_ckb = abs(q_ckb)/(3*vhi)
let cin_ckd = abs(q_ckd)/(3*vhi)
let cin_ckdb = abs(q_ckdb)/(3*vhi)
let cin_d0 = abs(q_d0)/vhi
print cin_ck cin_ckb cin_ckd cin_ckdb cin_d0
* CK (0.6 V) to the next Q crossing, for CK edges at 10.52 ns (fall of CK at 11.35 ns) etc.
meas tran d25_a trig v(ck) val=0.6 rise=7 targ v(q1) val=0.6 td=10.52n cross=1
meas tran d50_a trig v(ck) val=0.6 rise=7 targ v(q2) val=0.6 td=10.52n cross=1
meas tran d25_b trig v(ck) val=0.6 fall=7 targ v(q1) val=0.6 td=11.36n cross=1
meas tran d50_b trig v(ck) val=0.6 fall=7 targ v(q2) val=0.6 td=11.36n cross=1
meas tran q1_a find v(q1) at=11.2n
meas tran q1_b find v(q1) at=12.0n
* output edge (20-80 %) at 25 fF
meas tran t20r when v(q1)=0.24 td=10n rise=1
meas tran t80r when v(q1)=0.96 td=10n rise=1
meas tran t80f when v(q1)=0.96 td=10n fall=1
meas tran t20f when v(q1)=0.24 td=10n fall=1
let tr2080 = t80r - t20r
let tf8020 = t20f - t80f
print tr2080 tf8020
meas tran idd avg i(vdd) from=5.5n to=18.8333n
.endc
.end

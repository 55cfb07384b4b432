ser4_window_tt: ser4 data window, D0..D3 changing at eight times relative to CKD rising
* Bench (ideal sources allowed here): CK/CKB 600 MHz PULSE, 40 ps edges, CK rising first at 0.5 ns.
* CKD/CKDB are ideal 300 MHz PULSE sources crossing vdd/2 141 ps after every second CK rising
* crossing (0.661 ns, 4.0 ns, ...), which is where clkdiv2 puts them at tt (benches/ser4_tt.sp), so
* that eight ser4 can share them without loading a divider. Instance k gets the PRBS7 nibbles
* (seed 0x7F, 24 nibbles) changing a fixed offset after each CKD rising crossing:
*   -60, -30, 0, +30, +1500, +1560, +1620, +1680 ps (CKD falls at +1667 ps).
* Each Q and QB on 25 fF. Written by `.venv/bin/python benches/ser4_check.py windowpwl`.
* Run:   .venv/bin/python -m ospod.spice benches/ser4_window_tt.sp --corner tt --out build/run/ser4/window_tt
* Check: .venv/bin/python benches/ser4_check.py window build/run/ser4/window_tt/ser4_window.txt
.include $ROOT/circuits/ser4.sp

.param tck=1.6666667n
Vdd VDD 0 {vdd}
Vck CK 0 PULSE(0 {vdd} 0.5n 40p 40p 0.7933333n {tck})
Vckb CKB 0 PULSE({vdd} 0 0.5n 40p 40p 0.7933333n {tck})
Vckd CKD 0 PULSE(0 {vdd} 0.641n 40p 40p 1.6266667n {2*tck})
Vckdb CKDB 0 PULSE({vdd} 0 0.641n 40p 40p 1.6266667n {2*tck})
X0 W0D0 W0D1 W0D2 W0D3 CK CKB CKD CKDB Q0 QB0 VDD 0 ser4
CQ0 Q0 0 25f
CQB0 QB0 0 25f
X1 W1D0 W1D1 W1D2 W1D3 CK CKB CKD CKDB Q1 QB1 VDD 0 ser4
CQ1 Q1 0 25f
CQB1 QB1 0 25f
X2 W2D0 W2D1 W2D2 W2D3 CK CKB CKD CKDB Q2 QB2 VDD 0 ser4
CQ2 Q2 0 25f
CQB2 QB2 0 25f
X3 W3D0 W3D1 W3D2 W3D3 CK CKB CKD CKDB Q3 QB3 VDD 0 ser4
CQ3 Q3 0 25f
CQB3 QB3 0 25f
X4 W4D0 W4D1 W4D2 W4D3 CK CKB CKD CKDB Q4 QB4 VDD 0 ser4
CQ4 Q4 0 25f
CQB4 QB4 0 25f
X5 W5D0 W5D1 W5D2 W5D3 CK CKB CKD CKDB Q5 QB5 VDD 0 ser4
CQ5 Q5 0 25f
CQB5 QB5 0 25f
X6 W6D0 W6D1 W6D2 W6D3 CK CKB CKD CKDB Q6 QB6 VDD 0 ser4
CQ6 Q6 0 25f
CQB6 QB6 0 25f
X7 W7D0 W7D1 W7D2 W7D3 CK CKB CKD CKDB Q7 QB7 VDD 0 ser4
CQ7 Q7 0 25f
CQB7 QB7 0 25f

* instance 0: D changes -60 ps after CKD rises
VW00 W0D0 0 PWL(0.0000n {vdd} 7.2477n {vdd} 7.2877n 0 17.2477n 0 17.2877n {vdd} 20.5810n {vdd} 20.6210n 0 27.2477n 0
+ 27.2877n {vdd} 30.5810n {vdd} 30.6210n 0 37.2477n 0 37.2877n {vdd} 43.9143n {vdd} 43.9543n 0 47.2477n 0
+ 47.2877n {vdd} 53.9143n {vdd} 53.9543n 0 57.2477n 0 57.2877n {vdd} 60.5810n {vdd} 60.6210n 0 63.9143n 0
+ 63.9543n {vdd} 70.5810n {vdd} 70.6210n 0 73.9143n 0 73.9543n {vdd})
VW01 W0D1 0 PWL(0.0000n {vdd} 7.2477n {vdd} 7.2877n 0 10.5810n 0 10.6210n {vdd} 13.9143n {vdd} 13.9543n 0 20.5810n 0
+ 20.6210n {vdd} 23.9143n {vdd} 23.9543n 0 27.2477n 0 27.2877n {vdd} 37.2477n {vdd} 37.2877n 0 40.5810n 0
+ 40.6210n {vdd} 50.5810n {vdd} 50.6210n 0 57.2477n 0 57.2877n {vdd} 63.9143n {vdd} 63.9543n 0 70.5810n 0
+ 70.6210n {vdd} 73.9143n {vdd} 73.9543n 0 77.2477n 0 77.2877n {vdd})
VW02 W0D2 0 PWL(0.0000n {vdd} 7.2477n {vdd} 7.2877n 0 27.2477n 0 27.2877n {vdd} 30.5810n {vdd} 30.6210n 0 47.2477n 0
+ 47.2877n {vdd} 53.9143n {vdd} 53.9543n 0 67.2477n 0 67.2877n {vdd} 70.5810n {vdd} 70.6210n 0 73.9143n 0
+ 73.9543n {vdd} 77.2477n {vdd} 77.2877n 0)
VW03 W0D3 0 PWL(0.0000n {vdd} 3.9143n {vdd} 3.9543n 0 13.9143n 0 13.9543n {vdd} 17.2477n {vdd} 17.2877n 0 20.5810n 0
+ 20.6210n {vdd} 27.2477n {vdd} 27.2877n 0 33.9143n 0 33.9543n {vdd} 43.9143n {vdd} 43.9543n 0 47.2477n 0
+ 47.2877n {vdd} 50.5810n {vdd} 50.6210n 0 53.9143n 0 53.9543n {vdd} 57.2477n {vdd} 57.2877n 0 63.9143n 0
+ 63.9543n {vdd})
* instance 1: D changes -30 ps after CKD rises
VW10 W1D0 0 PWL(0.0000n {vdd} 7.2777n {vdd} 7.3177n 0 17.2777n 0 17.3177n {vdd} 20.6110n {vdd} 20.6510n 0 27.2777n 0
+ 27.3177n {vdd} 30.6110n {vdd} 30.6510n 0 37.2777n 0 37.3177n {vdd} 43.9443n {vdd} 43.9843n 0 47.2777n 0
+ 47.3177n {vdd} 53.9443n {vdd} 53.9843n 0 57.2777n 0 57.3177n {vdd} 60.6110n {vdd} 60.6510n 0 63.9443n 0
+ 63.9843n {vdd} 70.6110n {vdd} 70.6510n 0 73.9443n 0 73.9843n {vdd})
VW11 W1D1 0 PWL(0.0000n {vdd} 7.2777n {vdd} 7.3177n 0 10.6110n 0 10.6510n {vdd} 13.9443n {vdd} 13.9843n 0 20.6110n 0
+ 20.6510n {vdd} 23.9443n {vdd} 23.9843n 0 27.2777n 0 27.3177n {vdd} 37.2777n {vdd} 37.3177n 0 40.6110n 0
+ 40.6510n {vdd} 50.6110n {vdd} 50.6510n 0 57.2777n 0 57.3177n {vdd} 63.9443n {vdd} 63.9843n 0 70.6110n 0
+ 70.6510n {vdd} 73.9443n {vdd} 73.9843n 0 77.2777n 0 77.3177n {vdd})
VW12 W1D2 0 PWL(0.0000n {vdd} 7.2777n {vdd} 7.3177n 0 27.2777n 0 27.3177n {vdd} 30.6110n {vdd} 30.6510n 0 47.2777n 0
+ 47.3177n {vdd} 53.9443n {vdd} 53.9843n 0 67.2777n 0 67.3177n {vdd} 70.6110n {vdd} 70.6510n 0 73.9443n 0
+ 73.9843n {vdd} 77.2777n {vdd} 77.3177n 0)
VW13 W1D3 0 PWL(0.0000n {vdd} 3.9443n {vdd} 3.9843n 0 13.9443n 0 13.9843n {vdd} 17.2777n {vdd} 17.3177n 0 20.6110n 0
+ 20.6510n {vdd} 27.2777n {vdd} 27.3177n 0 33.9443n 0 33.9843n {vdd} 43.9443n {vdd} 43.9843n 0 47.2777n 0
+ 47.3177n {vdd} 50.6110n {vdd} 50.6510n 0 53.9443n 0 53.9843n {vdd} 57.2777n {vdd} 57.3177n 0 63.9443n 0
+ 63.9843n {vdd})
* instance 2: D changes 0 ps after CKD rises
VW20 W2D0 0 PWL(0.0000n {vdd} 7.3077n {vdd} 7.3477n 0 17.3077n 0 17.3477n {vdd} 20.6410n {vdd} 20.6810n 0 27.3077n 0
+ 27.3477n {vdd} 30.6410n {vdd} 30.6810n 0 37.3077n 0 37.3477n {vdd} 43.9743n {vdd} 44.0143n 0 47.3077n 0
+ 47.3477n {vdd} 53.9743n {vdd} 54.0143n 0 57.3077n 0 57.3477n {vdd} 60.6410n {vdd} 60.6810n 0 63.9743n 0
+ 64.0143n {vdd} 70.6410n {vdd} 70.6810n 0 73.9743n 0 74.0143n {vdd})
VW21 W2D1 0 PWL(0.0000n {vdd} 7.3077n {vdd} 7.3477n 0 10.6410n 0 10.6810n {vdd} 13.9743n {vdd} 14.0143n 0 20.6410n 0
+ 20.6810n {vdd} 23.9743n {vdd} 24.0143n 0 27.3077n 0 27.3477n {vdd} 37.3077n {vdd} 37.3477n 0 40.6410n 0
+ 40.6810n {vdd} 50.6410n {vdd} 50.6810n 0 57.3077n 0 57.3477n {vdd} 63.9743n {vdd} 64.0143n 0 70.6410n 0
+ 70.6810n {vdd} 73.9743n {vdd} 74.0143n 0 77.3077n 0 77.3477n {vdd})
VW22 W2D2 0 PWL(0.0000n {vdd} 7.3077n {vdd} 7.3477n 0 27.3077n 0 27.3477n {vdd} 30.6410n {vdd} 30.6810n 0 47.3077n 0
+ 47.3477n {vdd} 53.9743n {vdd} 54.0143n 0 67.3077n 0 67.3477n {vdd} 70.6410n {vdd} 70.6810n 0 73.9743n 0
+ 74.0143n {vdd} 77.3077n {vdd} 77.3477n 0)
VW23 W2D3 0 PWL(0.0000n {vdd} 3.9743n {vdd} 4.0143n 0 13.9743n 0 14.0143n {vdd} 17.3077n {vdd} 17.3477n 0 20.6410n 0
+ 20.6810n {vdd} 27.3077n {vdd} 27.3477n 0 33.9743n 0 34.0143n {vdd} 43.9743n {vdd} 44.0143n 0 47.3077n 0
+ 47.3477n {vdd} 50.6410n {vdd} 50.6810n 0 53.9743n 0 54.0143n {vdd} 57.3077n {vdd} 57.3477n 0 63.9743n 0
+ 64.0143n {vdd})
* instance 3: D changes 30 ps after CKD rises
VW30 W3D0 0 PWL(0.0000n {vdd} 7.3377n {vdd} 7.3777n 0 17.3377n 0 17.3777n {vdd} 20.6710n {vdd} 20.7110n 0 27.3377n 0
+ 27.3777n {vdd} 30.6710n {vdd} 30.7110n 0 37.3377n 0 37.3777n {vdd} 44.0043n {vdd} 44.0443n 0 47.3377n 0
+ 47.3777n {vdd} 54.0043n {vdd} 54.0443n 0 57.3377n 0 57.3777n {vdd} 60.6710n {vdd} 60.7110n 0 64.0043n 0
+ 64.0443n {vdd} 70.6710n {vdd} 70.7110n 0 74.0043n 0 74.0443n {vdd})
VW31 W3D1 0 PWL(0.0000n {vdd} 7.3377n {vdd} 7.3777n 0 10.6710n 0 10.7110n {vdd} 14.0043n {vdd} 14.0443n 0 20.6710n 0
+ 20.7110n {vdd} 24.0043n {vdd} 24.0443n 0 27.3377n 0 27.3777n {vdd} 37.3377n {vdd} 37.3777n 0 40.6710n 0
+ 40.7110n {vdd} 50.6710n {vdd} 50.7110n 0 57.3377n 0 57.3777n {vdd} 64.0043n {vdd} 64.0443n 0 70.6710n 0
+ 70.7110n {vdd} 74.0043n {vdd} 74.0443n 0 77.3377n 0 77.3777n {vdd})
VW32 W3D2 0 PWL(0.0000n {vdd} 7.3377n {vdd} 7.3777n 0 27.3377n 0 27.3777n {vdd} 30.6710n {vdd} 30.7110n 0 47.3377n 0
+ 47.3777n {vdd} 54.0043n {vdd} 54.0443n 0 67.3377n 0 67.3777n {vdd} 70.6710n {vdd} 70.7110n 0 74.0043n 0
+ 74.0443n {vdd} 77.3377n {vdd} 77.3777n 0)
VW33 W3D3 0 PWL(0.0000n {vdd} 4.0043n {vdd} 4.0443n 0 14.0043n 0 14.0443n {vdd} 17.3377n {vdd} 17.3777n 0 20.6710n 0
+ 20.7110n {vdd} 27.3377n {vdd} 27.3777n 0 34.0043n 0 34.0443n {vdd} 44.0043n {vdd} 44.0443n 0 47.3377n 0
+ 47.3777n {vdd} 50.6710n {vdd} 50.7110n 0 54.0043n 0 54.0443n {vdd} 57.3377n {vdd} 57.3777n 0 64.0043n 0
+ 64.0443n {vdd})
* instance 4: D changes 1500 ps after CKD rises
VW40 W4D0 0 PWL(0.0000n {vdd} 8.8077n {vdd} 8.8477n 0 18.8077n 0 18.8477n {vdd} 22.1410n {vdd} 22.1810n 0 28.8077n 0
+ 28.8477n {vdd} 32.1410n {vdd} 32.1810n 0 38.8077n 0 38.8477n {vdd} 45.4743n {vdd} 45.5143n 0 48.8077n 0
+ 48.8477n {vdd} 55.4743n {vdd} 55.5143n 0 58.8077n 0 58.8477n {vdd} 62.1410n {vdd} 62.1810n 0 65.4743n 0
+ 65.5143n {vdd} 72.1410n {vdd} 72.1810n 0 75.4743n 0 75.5143n {vdd})
VW41 W4D1 0 PWL(0.0000n {vdd} 8.8077n {vdd} 8.8477n 0 12.1410n 0 12.1810n {vdd} 15.4743n {vdd} 15.5143n 0 22.1410n 0
+ 22.1810n {vdd} 25.4743n {vdd} 25.5143n 0 28.8077n 0 28.8477n {vdd} 38.8077n {vdd} 38.8477n 0 42.1410n 0
+ 42.1810n {vdd} 52.1410n {vdd} 52.1810n 0 58.8077n 0 58.8477n {vdd} 65.4743n {vdd} 65.5143n 0 72.1410n 0
+ 72.1810n {vdd} 75.4743n {vdd} 75.5143n 0 78.8077n 0 78.8477n {vdd})
VW42 W4D2 0 PWL(0.0000n {vdd} 8.8077n {vdd} 8.8477n 0 28.8077n 0 28.8477n {vdd} 32.1410n {vdd} 32.1810n 0 48.8077n 0
+ 48.8477n {vdd} 55.4743n {vdd} 55.5143n 0 68.8077n 0 68.8477n {vdd} 72.1410n {vdd} 72.1810n 0 75.4743n 0
+ 75.5143n {vdd} 78.8077n {vdd} 78.8477n 0)
VW43 W4D3 0 PWL(0.0000n {vdd} 5.4743n {vdd} 5.5143n 0 15.4743n 0 15.5143n {vdd} 18.8077n {vdd} 18.8477n 0 22.1410n 0
+ 22.1810n {vdd} 28.8077n {vdd} 28.8477n 0 35.4743n 0 35.5143n {vdd} 45.4743n {vdd} 45.5143n 0 48.8077n 0
+ 48.8477n {vdd} 52.1410n {vdd} 52.1810n 0 55.4743n 0 55.5143n {vdd} 58.8077n {vdd} 58.8477n 0 65.4743n 0
+ 65.5143n {vdd})
* instance 5: D changes 1560 ps after CKD rises
VW50 W5D0 0 PWL(0.0000n {vdd} 8.8677n {vdd} 8.9077n 0 18.8677n 0 18.9077n {vdd} 22.2010n {vdd} 22.2410n 0 28.8677n 0
+ 28.9077n {vdd} 32.2010n {vdd} 32.2410n 0 38.8677n 0 38.9077n {vdd} 45.5343n {vdd} 45.5743n 0 48.8677n 0
+ 48.9077n {vdd} 55.5343n {vdd} 55.5743n 0 58.8677n 0 58.9077n {vdd} 62.2010n {vdd} 62.2410n 0 65.5343n 0
+ 65.5743n {vdd} 72.2010n {vdd} 72.2410n 0 75.5343n 0 75.5743n {vdd})
VW51 W5D1 0 PWL(0.0000n {vdd} 8.8677n {vdd} 8.9077n 0 12.2010n 0 12.2410n {vdd} 15.5343n {vdd} 15.5743n 0 22.2010n 0
+ 22.2410n {vdd} 25.5343n {vdd} 25.5743n 0 28.8677n 0 28.9077n {vdd} 38.8677n {vdd} 38.9077n 0 42.2010n 0
+ 42.2410n {vdd} 52.2010n {vdd} 52.2410n 0 58.8677n 0 58.9077n {vdd} 65.5343n {vdd} 65.5743n 0 72.2010n 0
+ 72.2410n {vdd} 75.5343n {vdd} 75.5743n 0 78.8677n 0 78.9077n {vdd})
VW52 W5D2 0 PWL(0.0000n {vdd} 8.8677n {vdd} 8.9077n 0 28.8677n 0 28.9077n {vdd} 32.2010n {vdd} 32.2410n 0 48.8677n 0
+ 48.9077n {vdd} 55.5343n {vdd} 55.5743n 0 68.8677n 0 68.9077n {vdd} 72.2010n {vdd} 72.2410n 0 75.5343n 0
+ 75.5743n {vdd} 78.8677n {vdd} 78.9077n 0)
VW53 W5D3 0 PWL(0.0000n {vdd} 5.5343n {vdd} 5.5743n 0 15.5343n 0 15.5743n {vdd} 18.8677n {vdd} 18.9077n 0 22.2010n 0
+ 22.2410n {vdd} 28.8677n {vdd} 28.9077n 0 35.5343n 0 35.5743n {vdd} 45.5343n {vdd} 45.5743n 0 48.8677n 0
+ 48.9077n {vdd} 52.2010n {vdd} 52.2410n 0 55.5343n 0 55.5743n {vdd} 58.8677n {vdd} 58.9077n 0 65.5343n 0
+ 65.5743n {vdd})
* instance 6: D changes 1620 ps after CKD rises
VW60 W6D0 0 PWL(0.0000n {vdd} 8.9277n {vdd} 8.9677n 0 18.9277n 0 18.9677n {vdd} 22.2610n {vdd} 22.3010n 0 28.9277n 0
+ 28.9677n {vdd} 32.2610n {vdd} 32.3010n 0 38.9277n 0 38.9677n {vdd} 45.5943n {vdd} 45.6343n 0 48.9277n 0
+ 48.9677n {vdd} 55.5943n {vdd} 55.6343n 0 58.9277n 0 58.9677n {vdd} 62.2610n {vdd} 62.3010n 0 65.5943n 0
+ 65.6343n {vdd} 72.2610n {vdd} 72.3010n 0 75.5943n 0 75.6343n {vdd})
VW61 W6D1 0 PWL(0.0000n {vdd} 8.9277n {vdd} 8.9677n 0 12.2610n 0 12.3010n {vdd} 15.5943n {vdd} 15.6343n 0 22.2610n 0
+ 22.3010n {vdd} 25.5943n {vdd} 25.6343n 0 28.9277n 0 28.9677n {vdd} 38.9277n {vdd} 38.9677n 0 42.2610n 0
+ 42.3010n {vdd} 52.2610n {vdd} 52.3010n 0 58.9277n 0 58.9677n {vdd} 65.5943n {vdd} 65.6343n 0 72.2610n 0
+ 72.3010n {vdd} 75.5943n {vdd} 75.6343n 0 78.9277n 0 78.9677n {vdd})
VW62 W6D2 0 PWL(0.0000n {vdd} 8.9277n {vdd} 8.9677n 0 28.9277n 0 28.9677n {vdd} 32.2610n {vdd} 32.3010n 0 48.9277n 0
+ 48.9677n {vdd} 55.5943n {vdd} 55.6343n 0 68.9277n 0 68.9677n {vdd} 72.2610n {vdd} 72.3010n 0 75.5943n 0
+ 75.6343n {vdd} 78.9277n {vdd} 78.9677n 0)
VW63 W6D3 0 PWL(0.0000n {vdd} 5.5943n {vdd} 5.6343n 0 15.5943n 0 15.6343n {vdd} 18.9277n {vdd} 18.9677n 0 22.2610n 0
+ 22.3010n {vdd} 28.9277n {vdd} 28.9677n 0 35.5943n 0 35.6343n {vdd} 45.5943n {vdd} 45.6343n 0 48.9277n 0
+ 48.9677n {vdd} 52.2610n {vdd} 52.3010n 0 55.5943n 0 55.6343n {vdd} 58.9277n {vdd} 58.9677n 0 65.5943n 0
+ 65.6343n {vdd})
* instance 7: D changes 1680 ps after CKD rises
VW70 W7D0 0 PWL(0.0000n {vdd} 8.9877n {vdd} 9.0277n 0 18.9877n 0 19.0277n {vdd} 22.3210n {vdd} 22.3610n 0 28.9877n 0
+ 29.0277n {vdd} 32.3210n {vdd} 32.3610n 0 38.9877n 0 39.0277n {vdd} 45.6543n {vdd} 45.6943n 0 48.9877n 0
+ 49.0277n {vdd} 55.6543n {vdd} 55.6943n 0 58.9877n 0 59.0277n {vdd} 62.3210n {vdd} 62.3610n 0 65.6543n 0
+ 65.6943n {vdd} 72.3210n {vdd} 72.3610n 0 75.6543n 0 75.6943n {vdd})
VW71 W7D1 0 PWL(0.0000n {vdd} 8.9877n {vdd} 9.0277n 0 12.3210n 0 12.3610n {vdd} 15.6543n {vdd} 15.6943n 0 22.3210n 0
+ 22.3610n {vdd} 25.6543n {vdd} 25.6943n 0 28.9877n 0 29.0277n {vdd} 38.9877n {vdd} 39.0277n 0 42.3210n 0
+ 42.3610n {vdd} 52.3210n {vdd} 52.3610n 0 58.9877n 0 59.0277n {vdd} 65.6543n {vdd} 65.6943n 0 72.3210n 0
+ 72.3610n {vdd} 75.6543n {vdd} 75.6943n 0 78.9877n 0 79.0277n {vdd})
VW72 W7D2 0 PWL(0.0000n {vdd} 8.9877n {vdd} 9.0277n 0 28.9877n 0 29.0277n {vdd} 32.3210n {vdd} 32.3610n 0 48.9877n 0
+ 49.0277n {vdd} 55.6543n {vdd} 55.6943n 0 68.9877n 0 69.0277n {vdd} 72.3210n {vdd} 72.3610n 0 75.6543n 0
+ 75.6943n {vdd} 78.9877n {vdd} 79.0277n 0)
VW73 W7D3 0 PWL(0.0000n {vdd} 5.6543n {vdd} 5.6943n 0 15.6543n 0 15.6943n {vdd} 18.9877n {vdd} 19.0277n 0 22.3210n 0
+ 22.3610n {vdd} 28.9877n {vdd} 29.0277n 0 35.6543n 0 35.6943n {vdd} 45.6543n {vdd} 45.6943n 0 48.9877n 0
+ 49.0277n {vdd} 52.3210n {vdd} 52.3610n 0 55.6543n 0 55.6943n {vdd} 58.9877n {vdd} 59.0277n 0 65.6543n 0
+ 65.6943n {vdd})

.control
set wr_singlescale
set wr_vecnames
tran 2p 90n
wrdata ser4_window.txt v(ck) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
.endc
.end

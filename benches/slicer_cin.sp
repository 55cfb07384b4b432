slicer_cin: small-signal input capacitance of INP and INN in the precharge and evaluate states
* XL: CLK = 0 (precharge, the state before the sampling edge). XH: CLK = VDD with INP 10 mV above
* INN (evaluated, latched). AC 1 V at 100 MHz on one input at a time; C = Im(I) / (2 pi f).
* The slicer's input capacitance during the edge itself is nonlinear: see the kickback bench.
.include $ROOT/circuits/slicer.sp
VDD vdd 0 {vdd}
VSS vss 0 0
VCL cl 0 0
VCH ch 0 {vdd}
VPL pl 0 DC 0.84 AC 1
VNL nl 0 DC 0.84
VPH ph 0 DC 0.85 AC 1
VNH nh 0 DC 0.84
VPL2 pl2 0 DC 0.84
VNL2 nl2 0 DC 0.84 AC 1
VPH2 ph2 0 DC 0.85
VNH2 nh2 0 DC 0.84 AC 1
XL pl nl cl ql qbl vdd vss slicer
XH ph nh ch qh qbh vdd vss slicer
XL2 pl2 nl2 cl ql2 qbl2 vdd vss slicer
XH2 ph2 nh2 ch qh2 qbh2 vdd vss slicer
.control
ac lin 1 100meg 100meg
let cinp_pre = abs(imag(i(vpl)))/(2*pi*100e6)
let cinp_eval = abs(imag(i(vph)))/(2*pi*100e6)
let cinn_pre = abs(imag(i(vnl2)))/(2*pi*100e6)
let cinn_eval = abs(imag(i(vnh2)))/(2*pi*100e6)
print cinp_pre cinp_eval cinn_pre cinn_eval
.endc
.end

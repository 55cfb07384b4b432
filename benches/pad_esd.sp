pad -- the drawn pad alone: its capacitance at the bond pad and its resistance from the bond pad to the landing
* Sign-off bench `pad` of signoff/pad_esd.toml (locked rows pad_capacitance and pad_series_resistance).
* XA, capacitance: an AC voltage on PAD at a DC level of 0.5 VDDQ, VDDQ and VSS at their supplies, nothing on the
*   receivers' branch RX (it hangs open: its rppd and small diodes are seen through the rppd); cap_ff is
*   -Im(I)/(2 pi f) at 600 MHz (the Nyquist frequency of 1.2 Gb/s), in fF. Printed beside it: the same at 100 MHz.
* XB, resistance: 1 mA DC into PAD, out through the receivers' branch into a source at 0.5 VDDQ on RX; r_ohm is
*   the drop from PAD (the bond pad's opening) to the node PAD_core of the extraction (the landing under the label
*   CORE, where the driver's strap lands) over 1 mA. The branch's rppd hangs from that landing, so the whole 1 mA
*   crosses it. PAD_core exists only in the extraction (layout/pad_esd_extract.py): on the schematic this run fails.
* The pad has no VDD supply; sign-off asks every deck to use {vdd}, so RX of XB sits at half the receivers' supply
* VDD (VDD = VDDQ at every corner of the locked file: the same level as 0.5 VDDQ).
.csparam vq=vddq
VDDQ VDDQ 0 {vddq}
XA PADA RXA VDDQ 0 pad_esd
VPA PADA 0 DC {0.5*vddq} AC 1
XB PADB RXB VDDQ 0 pad_esd
IB 0 PADB DC 1m
VRB RXB 0 DC {0.5*vdd}
.control
op
let r_ohm = (v(padb) - v(xb.pad_core)) / 1e-3
let v_pad = v(padb)
echo "pad bench: PAD at $&v_pad V with 1 mA through the receivers' branch"
print r_ohm
ac lin 6 100e6 600e6
let cc = -imag(i(vpa))/(2*pi*frequency)*1e15
let cap_100m_ff = real(cc[0])
let cap_ff = real(cc[5])
echo "pad bench: capacitance at 100 MHz $&cap_100m_ff fF"
print cap_ff
.endc
.end

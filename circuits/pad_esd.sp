* pad_esd -- the DQ (and ZQ) bond pad with the kit's ESD diodes and the receivers' secondary protection (ospod)
*
* Topology: PAD is the bond pad and its strap, one net: the kit's two 2 kV ESD diodes, diodevdd_2kv (PAD to VDDQ)
* and diodevss_2kv (VSS to PAD), subcircuit port order VDD PAD VSS, both loaded by the corner's DIO library
* (sg13g2_esd.lib); the driver's strap (pod_driver's DQ: its legs and ODT) lands on PAD at the core side of the
* strap. The receivers' branch RX (the two slicers of a DQ, or dqs_rx's input for a strobe pin) leaves PAD through
* the series resistor XRS (rppd) and is clamped by two small diodes, XDN (dantenna: n+ in the p-substrate, RX to
* VSS) and XDP (dpantenna: p+ in an NWell tied to VDDQ, RX to VDDQ). Nothing else stands between the pad and the
* thin-oxide receiver gates, and nothing stands in the driver's path.
*
* Ports:
*   PAD   inout   bond pad, strap and landing: the package and channel, the driver's DQ (its legs and ODT)
*   RX    output  the receivers' branch behind the secondary protection: slicer INP, or dqs_rx DQS_T / DQS_C
*   VDDQ  supply  POD supply: the ESD diodes' cathode side, the secondary dpantenna's NWell
*   VSS   supply  ground: the ESD diodes' anode side, the substrate of the dantenna and of the rppd
* The ZQ pin uses this cell: its RX is left unconnected (the zq_replica's legs and comparator take PAD), so its
* rppd and small diodes hang idle on the pin (about 3 fF more, seen through the rppd).
*
* One port for the bond pad and the landing: the layout's metal joins them, and sign-off's LVS refuses two ports on
* one net ("the ports PAD and CORE are shorted in the layout"), so the landing carries the label CORE on the PAD
* net and no port of its own. Its resistance from the bond pad is the extraction's (node PAD_core of
* layout/pad_esd_extract.py's netlist; the row pad.r_ohm, benches/pad_esd.sp).
*
* Devices and reasons:
*   XESDP diodevdd_2kv, XESDN diodevss_2kv: the kit's smaller (2 kV HBM) pair; the 4 kV pair doubles the junction
*        capacitance (about 30 + 33 fF at 0 V for the 2 kV pair, from the kit's cj0 and area) and the pin budget
*        is tight. The kit's 4 kV VDD diode subcircuit also ends with a different name from its opening line.
*   XRS rppd w=4u l=2.8u (about 199 ohm typical; 185-215 over the kit's rppd sheet spread): the secondary
*        protection's current limit. Sized from three needs:
*        - HBM (2 kV: 1.33 A peak into the pad, rise some 10 ns): the primary diodes carry it, and the pad rises to
*          their forward drop plus their series resistance and the supply clamp's drop, several volts. The
*          secondary diode on RX conducts (V_PAD - V_RX) / R: at 10 V on the pad, about 45 mA through 199 ohm,
*          which keeps RX within a diode drop and the small diode's own series drop of its rail.
*        - CDM (the package's charge leaving through the pin in about 1 ns, amperes at the pad): the gate of a
*          receiver sees its local supply move with the substrate; the secondary diodes tie RX to the local VSS and
*          VDDQ within a few hundred ps, and the rppd with the receivers' own capacitance (about 60 fF) delays what
*          reaches the gates by R C, about 12 ps, while the diodes clamp.
*        - The read input: R against the receivers' load must stay small against the 833 ps UI. Two slicers' input
*          pair (8/0.4 um each, about 25 fF each of gate), their wire, the small diodes and the rppd's own
*          substrate capacitance: about 60 fF, so R C = 12 ps and a 10-90 % rise of 2.2 R C = 26 ps, 3 % of the
*          UI, against a channel edge of some 150 ps at the pad. dqs_rx's input (4/0.13 um, about 6 fF) sees less.
*          The rppd also isolates each slicer's kickback from the 60 ohm ODT node: it decays with the same 12 ps
*          long before the next decision 833 ps later.
*          Simulated (a scratch AC deck, not a sign-off bench, tt, 2026-12-21: the drawn pad's extraction, two
*          schematic slicers on RX with 20 fF of estimated wire, PAD driven): with CLK low RX follows PAD to
*          -3 dB at 18.4 GHz (R C = 8.7 ps), 9.3 ps of group delay and 0.997 of the amplitude at 600 MHz; with CLK
*          high, linearised at the balanced latch (its Miller capacitance at the metastable point, an upper
*          bound), 7.3 GHz, 20.3 ps and 0.992. PAD then sees 177 / 233 fF.
*        Its width, 4 um, carries the tens of mA of an ESD pulse (about 11 mA per um of width at 45 mA); the DC
*        rating (1.2 mA/um, SG13G2 Process Specification, section 2.8) is not at stake: no DC current flows into
*        the receivers' gates. A higher R (slower read input) buys little more: the diodes clamp in any case.
*   XDN dantenna w=5u l=0.78u, XDP dpantenna w=5u l=0.78u: the secondary clamps, small so that they add little
*        (about 3 to 4 fF each at 0 V from the kit's area and perimeter coefficients; 2.7 fF of their wiring):
*        a 5 um strip each, 11.6 um of junction perimeter, with a row of twelve contacts along it, for the 45 mA
*        that the rppd lets through. The kit's diode models describe the reverse direction only (their own
*        remarks), so the clamping is reasoned here, not simulated; in the benches they are the junction
*        capacitance and leakage on RX.
*
* No wire-load capacitor: the cell is drawn (layout/pad_esd.py) and its extraction (layout/pad_esd_extract.py: the
* kit's KLayout deck for the devices, klayout.pex for the PAD net's wire resistance, the kit's Magic coefficients
* for the wiring capacitance) gives them. The former estimates (Cpad_est 80 fF, Rw_PAD 0.5 ohm) are gone.
*
* Simulated: signoff/pad_esd.toml's bench pad (benches/pad_esd.sp) on the extraction; the pin capacitance
* (benches/cpin_dq.sp) and the slew and driver benches hold it; see docs/design-notes/pad-esd-layout.md.
*
.subckt pad_esd PAD RX VDDQ VSS
XESDP VDDQ PAD VSS diodevdd_2kv
XESDN VDDQ PAD VSS diodevss_2kv
XRS PAD RX VSS rppd w=4u l=2.8u b=0
XDN VSS RX dantenna w=5u l=0.78u
XDP RX VDDQ dpantenna w=5u l=0.78u
.ends pad_esd

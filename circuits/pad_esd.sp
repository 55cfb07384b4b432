* pad_esd -- DQ bond pad with the kit's ESD diodes (ospod)
*
* Topology: PAD carries the estimated pad capacitance Cpad_est and the kit's two 2 kV ESD
* diodes, diodevdd_2kv (PAD to VDDQ) and diodevss_2kv (VSS to PAD), subcircuit port order
* VDD PAD VSS, both loaded by the corner's DIO library (sg13g2_esd.lib). PAD joins CORE
* (the driver's DQ and the receivers' input) through Rw_PAD, the estimated metal resistance.
*
* Ports:
*   PAD   inout  bond pad (to the package and channel)
*   CORE  inout  core side: the driver's DQ and the receive slicers
*   VDDQ  supply POD supply, ESD diode cathode
*   VSS   supply ground, ESD diode anode
*
* Devices and reasons:
*   XESDP diodevdd_2kv, XESDN diodevss_2kv: the kit's smaller (2 kV HBM) pair; the 4 kV pair doubles
*        the junction capacitance (about 30 + 33 fF at 0 V for the 2 kV pair, from the kit's
*        cj0 and area) and the pin-capacitance budget is tight. The kit's 4 kV VDD diode subcircuit
*        also ends with a different name from its opening line, one more reason to stay with 2 kV.
*   Cpad_est 80 fF (ideal, ESTIMATE): the kit's bondpad model is empty. An 80 x 80 um pad on
*        TopMetal2 over TopMetal1 with no lower metal under it gives about 36 fF of area and 12 fF
*        of fringe for TopMetal1 to substrate (the kit's magic extraction coefficients, 5.65 aF/um^2
*        and 37.4 aF/um), plus TopMetal2's own fringe; rounded up to 80 fF for vias and the strap.
*        To be replaced by the extracted pad.
*   Rw_PAD 0.5 ohm (ideal, ESTIMATE): about 100 um of 10 um-wide TopMetal1 and its vias from the
*        pad to the leg array.
* No wire-load capacitor besides Cpad_est: PAD and CORE are ports; the strap's own capacitance
* is in Cpad_est and in the driver's Cw_DQ.
*
* Simulated: as part of benches/cpin_dq.sp (hi-Z pin capacitance) and the slew and driver benches;
* see the results in pod_driver.sp and the design notes. Schematic, tt.
*
.subckt pad_esd PAD CORE VDDQ VSS
XESDP VDDQ PAD VSS diodevdd_2kv
XESDN VDDQ PAD VSS diodevss_2kv
* estimated pad capacitance (ideal; the kit's bondpad model is empty)
Cpad_est PAD VSS 80f
* estimated pad-to-core metal resistance (ideal)
Rw_PAD PAD CORE 0.5
.ends pad_esd

* ospod bench model (not IP): the DRAM end of one DQ or DQS pin.
*
* The specification's DRAM end: 40 ohm drive, 60 ohm POD termination to VDDQ, 1.4 pF pin.
* Plain resistors and capacitors: this is a bench model of another chip, not a block of the IP.
* The termination has its own supply node VTT (tied to a separate VDDQ source in the lane deck)
* so that the far-end POD current is measured apart and counted in the write energy.
*
* dram_term  PIN VTT VSS : write (the DRAM receives): 60 ohm from PIN to VDDQ, and the pin capacitance.
* dram_drive PIN SRC VSS : read (the DRAM drives): a 40 ohm output resistance from SRC, a bench source
*                          that swings between 0 and VDDQ with finite edges, and the pin capacitance.
*                          The DRAM's own termination is off while it drives.
* The write receiver that samples the pin on the write DQS is in ospod/lane.py (it reads the pin
* waveforms and samples DQ at each crossing of DQS_T - DQS_C against the bench VrefDQ).

.subckt dram_term PIN VTT VSS
Rtt  PIN VTT 60
Cpin PIN VSS 1.4p
.ends dram_term

.subckt dram_drive PIN SRC VSS
Ron  SRC PIN 40
Cpin PIN VSS 1.4p
.ends dram_drive

* dram_drive_oe PIN SRC OE VSS : read with the DRAM's output enable (the lane's burst deck, ospod.lane_gate): the
*                          same 40 ohm from SRC while OE is at 1 V, no drive at 0 V (the DRAM's driver off: the
*                          pin is left to the controller's ODT, as between read bursts), a conductance of
*                          V(OE)/40 ohm between (the bench's enable ramp). A behavioural conductance of the bench
*                          model (another chip's driver), not a block of the IP; and the pin capacitance.
.subckt dram_drive_oe PIN SRC OE VSS
Bon  PIN SRC I=V(OE,VSS)*V(PIN,SRC)/40
Cpin PIN VSS 1.4p
.ends dram_drive_oe

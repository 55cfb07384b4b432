# Driver codes changed mid-burst, and a read termination that was never off

- What was seen (reading ospod_regs, ospod_byte and the pre-driver as they were): the driver's codes (pdcal,
  pucal to pod_predrv) were the calibration's registers through the override mux, so a periodic calibration (or a
  write to OVR_ZQ) changed them at any clk75 edge, in the middle of a write burst or of a read. The four code lines
  do not switch at one instant: a binary step such as 7 to 8 can pass through 15 or 0 at the legs' calibration
  FETs for the skew between them, a glitch of the whole calibration range on a driving or terminating pin. And
  the read termination (LEGS.ODT on the pull-ups) was on whenever the byte was not writing, in idle, in FAIL and
  between bursts too, so there was never a cycle with every leg off in which a code could change unseen. A third
  finding on the way: the enables followed `drive` (mission and CTRL.WRITE) at once, so a write's last word
  (its four nibbles leave tx_nib until 3.3 ns after the next word clock, then ser4's latency) went out after the
  enables had already switched: its zeros were lost.
- Cause: no rule tied a code change to the enables, and the termination followed the absence of a write
  instead of a read.
- Fix (ospod_byte, ospod_regs):
  - the read termination is on only while the strobe gate is open (read training, framing, mission reads);
    elsewhere every leg is off: the pins float on the DRAM's own termination and the controller's legs draw no
    current (idle included);
  - a write's enables (and the strobe's driver) run from the word clock where it starts to two word clocks
    after it ends;
  - the driver's codes are registers in ospod_regs, loaded from the wanted pair (found, or the override) only in a
    cycle where every leg enable and the strobe driver are off (bus_quiet), both at one edge; code_hold is high
    for the cycle after, and ospod_byte holds every enable off in it. So every enable is off in the cycle before
    and the cycle after a code change, and the pre-driver, which gates every leg gate with its leg's enable
    (circuits/pod_predrv.sp: NAND3 / NOR3 of data, enable and code), holds every leg gate off while the code lines
    switch, in whatever order. A new code waits (ZQ_STATUS.PENDING) for the first quiet cycle; ZQ_CODES' "to the
    analog" fields show the codes applied.
  Choice: a hold cycle after the change instead of the enables' next value (which would have delayed every
  enable by a register and moved it against the data); the hold delays a burst's enables by one cycle only when
  a code has just changed, which a write absorbs (its first nibble leaves a word clock after drive rises) and a
  read meets in the DRAM's preamble.
- Checked (logic bench): tb_byte counts every change of pdcal / pucal and those with any leg enable or the strobe
  driver on in the cycle before or after; every case checks that count is 0 (codes_change_on_a_quiet_bus). The
  regs case: an override written while reading stays pending (ports unchanged, PENDING set) and reaches the ports
  once the gate closes; every leg off in mission with neither a read nor a write. The idle case: every leg off in
  idle. The pzq case: periodic calibrations with the bus carrying read and write bursts; each new code is applied
  in a gap between bursts, every read burst's words are PRBS7 from its first word and every write burst is decided
  right by the DRAM's receiver, both on the model at the codes in force (design note "Model: the read and write
  at the driver's codes in force").

# zq: the replica drew current outside calibration through its kept codes

- What was seen (design review of zq_replica, 2026-12-20): EN turned off only the ZQ-pin leg's main FET. The
  calibration FETs of all three replica legs took the codes PDCAL and PUCAL directly, so with the codes that the
  logic keeps after a calibration, the board's 240 ohm drew current through XPDZ's calibration FETs, and the
  branch from VDDQ through XPU and XPDR stayed on (PHASE 0 left XPU's calibration FETs and XPDR's on): about
  2.9 mA at tt. The reference ladder drew its 59 uA at all times. The header said that only the branch being
  compared draws current, which was false. The idle bench tied every ZQ code to 0, so idle_power_uw (282 uW at
  tt in run CI b42df22) left this current out.
- Cause: the enable gated one gate of one leg; the calibration FETs are in parallel with the main FET, so a leg
  is off only when all five of its gates are.
- Fix (circuits/zq_replica.sp): two branch enables, BPD = EN and not PHASE (XPDZ) and BPU = EN and PHASE (XPDR
  and XPU), gate every gate of their legs, as pod_predrv gates a leg with its enable: pull-down gates NOR2(not
  BPx, not PDCAL<i>) on VDD, pull-up gates NAND2(BPU, PUCAL<i>) on VDDQ. The ladder gets an NMOS foot switch
  (20 um, on with EN). Its on-resistance, 33 ohm at tt, lifted both taps by about 1 mV (the two SWAP states'
  thresholds and the two phases' would then differ); XRA2 is 0.25 um shorter than XRA1 for it, which put both
  thresholds at -10.16 / -10.13 mV against the design's -0.0085 VDDQ = -10.2 mV (schematic, tt). The idle deck
  (ospod.char.idle) now holds the calibrated codes on the disabled replica, as the registers do.
- Measured (schematic, `python -m ospod.zqrep --corner C`, 2026-12-20): with EN low and the found codes kept,
  4.8 nA at tt, 6.7 nA at slow, 10.7 nA at fast from VDDQ, VDD and the board's resistor together (row
  zqrep_off_current: at most 5 uA); 59.3 uA in the ladder with EN high.

# zq: the pull-up can't be matched against the pull-down on the ZQ pin

- What was seen: the issue asks for one replica pull-down leg and one replica pull-up leg, the pull-up
  calibrated against the calibrated pull-down. With one pull-down on the ZQ pin, PHASE 1 would see the
  bench 240 ohm (still on the pin, to VDDQ) in parallel with the pull-up: the node would compare
  Rpu || 240 against Rpd, not Rpu against Rpd.
- Cause: the board's resistor can't be taken off the pin without a switch in series with the leg being
  measured; a pass gate at mid-rail small enough to fit (VDD - VDDQ/2 of gate drive, about 0.6 V) adds
  tens of ohms, which would enter the PHASE 0 result.
- Fix: zq_replica has two pull-down replicas with the same code PDCAL: XPDZ on the pin (PHASE 0) and XPDR
  at an inner node M with the pull-up replica XPU (PHASE 1). Each phase turns on only its own legs (main
  FET gates from PHASE), so only one branch draws current. Both are instances of pod_leg_pd, the array's
  cell; their mismatch (not simulated: no mismatch run) enters the pull-up's calibration as it would with
  any copy.

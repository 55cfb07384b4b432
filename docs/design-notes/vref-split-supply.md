# vref_dac: code gates driven from VDD had 6 mV of headroom at split supplies

- What was seen: in the first cut the code bits CODE0..CODE5 (0 or VDD, from the VDD-domain logic) drove
  the tree's gates directly and six inverters on VDDQ made the complements. With VDD and VDDQ moving
  independently (5 % either way), a PMOS switch of the tree that must stay off has its gate at VDD while
  its source sits on a tap as high as 0.9 VDDQ: at VDD 1.14 / VDDQ 1.26 the top tap is 1.134 V, 6 mV under
  the gate. The code inverters' PMOS saw its gate 0.12 V under its source. At tt (schematic,
  benches/vref_tt.sp through `benches/rx_check.py split`) this cost nothing yet: every code within the
  log's printed digits of (72 + code)/150 VDDQ, and 5 to 8 nA more VDDQ current at VDD 1.14 / VDDQ 1.26
  than at matched 1.26 (84.660 against 84.655 uA). The margin, not a figure, was the failure: the off state
  of the top codes' switches rested on 6 mV, not on a threshold.
- Cause: the tree lives in the VDDQ domain (its taps are fractions of VDDQ) but took its gate levels from
  the VDD domain; nothing converted the code's level where it crosses into the DAC.
- Fix: a level shifter for each code bit at the DAC's inputs (vref_dac_ls: pass NMOS with its gate at VDDQ,
  a low-threshold inverter and a weak keeper PMOS closing a half latch, two output inverters), so that
  every tree gate swings 0 to VDDQ (true CbT and complement CbB): the off level is VDDQ, 0.1 VDDQ above
  the top tap at every split. No VDD pin was needed (the ports stay CODE0..CODE5 VREF VDDQ VSS); each CODE
  pin is now one pass NMOS's drain instead of 64 gates. The shifter's leakage into the VDD-level code
  driver is below 0.03 nA, and its static VDDQ current below 1 nA at every corner and split.

## Results after the fix (recorded)

`benches/rx_check.py split` (what `make vref-split` runs: benches/vref_tt.sp five times at the typical
corner's process, passives and temperature, tt / 27 degC, schematic), run 2026-12-19 on vref_dac with its
level shifters (this fix):

```
Vref DAC at split and matched supplies, corner tt (its process, passives and temperature), schematic, benches/vref_tt.sp
case                         VDD    VDDQ   worst |err| mV (code)  steps mV        IDDQ uA  code drivers nA  settle 33->34 / 34->0 / 0->63 to 1 mV, ns
split: VDD low, VDDQ high    1.14  1.26    0.010 (48)          8.40..8.41      84.7    -0.022..-0.000   91 / 410 / 182
split: VDD high, VDDQ low    1.26  1.14    0.005 ( 8)          7.60..7.60      76.6    -0.000..0.001   92 / 464 / 196
matched low                  1.14  1.14    0.005 ( 8)          7.60..7.60      76.6    -0.000..0.000   92 / 464 / 196
matched nominal              1.20  1.20    0.010 (54)          7.99..8.01      80.6    -0.000..0.000   91 / 440 / 188
matched high                 1.26  1.26    0.010 (48)          8.40..8.41      84.7    -0.000..0.000   90 / 410 / 182
```

IDDQ is the mean over the 64 codes (it moves by less than 0.01 uA from code to code); "code drivers" is
the current that the VDD-level code sources give (negative: taken in), at all codes. The settling times
are to within 1 mV of VREF at the end of each step's window (34 -> 0 is the slowest, as before the fix).
VREF's error at every code, from the same run (mV; the log prints six digits, so about 0.01 mV is its
resolution):

```
VREF error from (72 + code)/150 VDDQ at every code, mV:
code VDD low, VDDQ hi VDD high, VDDQ l      matched low  matched nominal     matched high
   0           -0.005           -0.004           -0.004           -0.005           -0.005
   1           -0.006           -0.004           -0.004           -0.005           -0.006
   2           -0.006           -0.004           -0.004           -0.005           -0.006
   3           -0.006           -0.004           -0.004           -0.005           -0.006
   4           -0.006           -0.004           -0.004           -0.005           -0.006
   5           -0.006           -0.004           -0.004           -0.005           -0.006
   6           -0.006           -0.004           -0.004           -0.005           -0.006
   7           -0.006           -0.005           -0.005           -0.005           -0.006
   8           -0.006           -0.005           -0.005           -0.005           -0.006
   9           -0.006           -0.005           -0.005           -0.005           -0.006
  10           -0.006           -0.005           -0.005           -0.006           -0.006
  11           -0.007           -0.005           -0.005           -0.006           -0.007
  12           -0.007           -0.005           -0.005           -0.006           -0.007
  13           -0.007           -0.005           -0.005           -0.006           -0.007
  14           -0.007           -0.005           -0.005           -0.006           -0.007
  15           -0.007           -0.005           -0.005           -0.006           -0.007
  16           -0.007           -0.005           -0.005           -0.006           -0.007
  17           -0.007           -0.005           -0.005           -0.006           -0.007
  18           -0.007           -0.005           -0.005           -0.006           -0.007
  19           -0.007           -0.005           -0.005           -0.006           -0.007
  20           -0.007           -0.005           -0.005           -0.006           -0.007
  21           -0.007           -0.005           -0.005           -0.006           -0.007
  22           -0.007           -0.005           -0.005           -0.006           -0.007
  23           -0.007           -0.005           -0.005           -0.006           -0.007
  24           -0.007           -0.005           -0.005           -0.006           -0.007
  25           -0.007           -0.005           -0.005           -0.006           -0.007
  26           -0.007           -0.005           -0.005           -0.006           -0.007
  27           -0.007           -0.005           -0.005           -0.006           -0.007
  28           -0.007           -0.005           -0.005           -0.006           -0.007
  29           -0.008           -0.005           -0.005           -0.006           -0.008
  30           -0.008           -0.005           -0.005           -0.006           -0.008
  31           -0.008           -0.005           -0.005           -0.006           -0.008
  32           -0.007           -0.005           -0.005           -0.006           -0.007
  33           -0.007           -0.005           -0.005           -0.006           -0.007
  34           -0.007           -0.005           -0.005           -0.006           -0.007
  35           -0.007           -0.005           -0.005           -0.006           -0.007
  36           -0.007           -0.005           -0.005           -0.006           -0.007
  37           -0.007           -0.005           -0.005           -0.006           -0.007
  38           -0.007           -0.005           -0.005           -0.006           -0.007
  39           -0.007           -0.005           -0.005           -0.006           -0.007
  40           -0.007           -0.005           -0.005           -0.006           -0.007
  41           -0.007           -0.005           -0.005           -0.006           -0.007
  42           -0.007           -0.005           -0.005           -0.006           -0.007
  43           -0.007           -0.005           -0.005           -0.006           -0.007
  44           -0.007           -0.005           -0.005           -0.006           -0.007
  45           -0.007           -0.005           -0.005           -0.006           -0.007
  46           -0.007           -0.005           -0.005           -0.006           -0.007
  47           -0.007           -0.005           -0.005           -0.006           -0.007
  48           -0.010           -0.005           -0.005           -0.006           -0.010
  49           -0.010           -0.005           -0.005           -0.006           -0.010
  50           -0.010           -0.005           -0.005           -0.006           -0.010
  51           -0.010           -0.005           -0.005           -0.006           -0.010
  52           -0.010           -0.005           -0.005           -0.005           -0.010
  53           -0.010           -0.005           -0.005           -0.005           -0.010
  54           -0.010           -0.004           -0.004           -0.010           -0.010
  55           -0.010           -0.004           -0.004           -0.010           -0.010
  56           -0.010           -0.004           -0.004            0.000           -0.010
  57           -0.010           -0.004           -0.004            0.000           -0.010
  58           -0.010           -0.004           -0.004            0.000           -0.010
  59           -0.010           -0.004           -0.004            0.000           -0.010
  60           -0.010            0.000            0.000            0.000           -0.010
  61           -0.010            0.000            0.000            0.000           -0.010
  62            0.000            0.000            0.000            0.000            0.000
```

The first cut (direct drive; the same command on the same day) for comparison:

```
Vref DAC at split and matched supplies, corner tt (its process, passives and temperature), schematic, benches/vref_tt.sp
case                         VDD    VDDQ   worst |err| mV (code)  steps mV        IDDQ uA  code drivers nA  settle 33->34 / 34->0 / 0->63 to 1 mV, ns
split: VDD low, VDDQ high    1.14  1.26    0.010 (48)          8.40..8.40      84.7    -0.000..0.104   82 / 410 / 181
split: VDD high, VDDQ low    1.26  1.14    0.005 (17)          7.60..7.60      76.6    -0.000..0.220   110 / 464 / 193
matched low                  1.14  1.14    0.005 ( 8)          7.60..7.60      76.6    -0.000..0.123   95 / 464 / 194
matched nominal              1.20  1.20    0.010 (54)          7.99..8.01      80.6    -0.000..0.151   94 / 439 / 187
matched high                 1.26  1.26    0.010 (48)          8.40..8.41      84.7    -0.000..0.188   94 / 410 / 180
```

Also run (schematic, DC sweep of the 64 codes, ospod.char.rx's deck with the supplies set): the slow
(ss, 95 degC, wcs) and fast (ff, 0 degC, bcs) corners at both splits keep every code within 0.03 mV of
(72 + code)/150 VDDQ, steps 8.39-8.41 mV (VDDQ 1.26) and 7.60 mV (VDDQ 1.14). One level shifter alone with
0.26 pF on each output (the tree's gates, by estimate): IN to OUTT 0.70 to 1.51 ns over tt, slow and fast
at both splits and matched 1.2 V, outputs at the full VDDQ, static VDDQ current 0.12 to 0.52 nA.
Not run at the splits: the kickback bench, and the slow and fast corners' settling transients.

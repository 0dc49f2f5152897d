# tiltrim datasheet

tiltrim is a 32.768 kHz RC sleep clock for the always-on domain of an SoC, a
hard macro on IHP SG13G2 built from sg13_lv devices only. A V2I loop forces
the 0.3 V reference VREF across a string of rsil and rhigh, a cascode 1:8
PMOS mirror charges a trimmed cmim array with one eighth of that current, and
a comparator with a one-shot resets the ramp when it reaches VREF again. The
period is

    T = 8 R C (1 + e_m) + t_d + t_r

where e_m is the mirror's ratio error, t_d the comparator delay and t_r the
reset pulse, which is also the width of the CLK pulse. VREF cancels to first
order. The TC of the string is trimmed by TCR[1:0] and TC[3:0], and the
frequency by RANGE[1:0] and FC[6:0]. A small SystemVerilog SAR,
`tiltrim_trim`, searches FC against a tester clock.

A linear TC code can't remove curvature, so the string carries a fixed
section of an rsil leg beside an rhigh leg at its NR end, about 19 % of R.
The squares of the two legs' TC1 add in their parallel conductance, which
gives the section a TC2 of about -6 ppm/K^2 and cancels the +1.35 ppm/K^2 of
the series string. The trimmed frequency is then left with a TC2 of +0.06 to +0.32 ppm/K^2
over the corners and samples, and the drift after trim falls from about
0.5 % to 0.26 % at worst (CI run on commit 87a54c4, extracted).

```
  VREF --+--||-- VSS (2 pF)
         |
         +----------------------------------------------+ INN
         |                                              |
    +----v-----+  PG   +-----------+  RAMP   +----------v--------+
    | OTA      |------>| mirror    |---+---->| comparator        |--> CLK
    | PMOS in  |       | 8:1       |   |     | and one-shot      |--+ RST
    +----^-----+       | cascode   |   |     +-------------------+  |
         | NR          +-----+-----+   |                            |
         +-------------------+         +--> cap array <-------------+
         |                                  RANGE[1:0], FC[6:0]
       rnet <-- TCR[1:0], TC[3:0]
```

![The drawn core](core.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog input | 0.3 V reference; the benches drive it through 10 kohm, and the macro holds 2 pF on it |
| EN | input | enable, active high. EN must rise after VDD and VREF are within their operating conditions. |
| TCR[1:0] | input | coarse TC window: 00 centre, 01 one window of 14 units towards rsil, 10 one window towards rhigh, 11 as 00 |
| TC[3:0] | input | fine TC code, two's complement, -8 to +7 |
| RANGE[1:0] | input | each bit adds one 5.8 pF range capacitor; the trim uses 00, 01 and 11 |
| FC[6:0] | input | fine frequency code, about 50 fF per LSB, 0.36 % per step |
| CLK | output | rises at each comparator trip and stays high for t_r |

The code inputs are static. A code change takes effect within the period in
progress, and the SAR waits two periods after each change. The nominal codes
are TCR 00, TC 0, RANGE 00 and FC 102.

`tiltrim_trim` runs in the tester's clock domain:

| Port | Direction | Description |
|---|---|---|
| clk | input | tester clock, 1.048576 MHz |
| rst_n | input | asynchronous reset, active low; every output is defined from it |
| start | input | a search starts on its rising edge |
| osc_clk | input | the macro's CLK |
| fc[6:0] | output | FC, driven to the macro's FC pins |
| busy, done | output | search running, search finished |
| count[12:0] | output | CLK pulses counted in the last window, 2048 at 32.768 kHz |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| VREF | | 0.3 | | V |
| Tester clock for the trim | | 1.048576 | | MHz |

## Electrical characteristics

Every figure below is from the CI run on commit 87a54c4 (`.ci/run` in a clean
clone), with all five blocks simulated from their extracted layout, unless a
row says otherwise. Min and max are taken over the three corners (tt at 1.2 V
and 27 C, slow at ss, 1.08 V, -40 C with wcs passives, fast at ff, 1.32 V,
85 C with bcs passives) and, where the condition says so, over five mismatch
samples at typical. Typ is the typical corner. The trim rows are read at
1.2 V after each die's own trim.

| Parameter | Conditions | Min | Typ | Max | Unit | View |
|---|---|---|---|---|---|---|
| Frequency error after trim, against 32.768 kHz | 1.2 V, 27 C; corners and samples | -0.096 | -0.059 | +0.101 | % | extracted |
| Drift after trim, -40 to 85 C against 27 C | 1.2 V; corners and samples | 0.051 | 0.100 | 0.259 | % | extracted |
| Untrimmed frequency, nominal codes | 1.2 V, 27 C; slow, tt, fast | 24791 | 32587 | 44978 | Hz | extracted |
| Supply sensitivity | 1.08 to 1.32 V at each corner's temperature | 0.112 | 0.112 | 0.316 | %/V | extracted |
| Frequency shift under supply ripple | 50 mVpp, 1 MHz square through 10 ohm | -0.023 | -0.010 | -0.000 | % | extracted |
| Worst period deviation under that ripple | as above | 0.047 | 0.047 | 0.090 | % | extracted |
| Supply current, running | each corner's supply and temperature | 2.96 | 3.86 | 5.21 | uA | extracted |
| Supply current, EN low | 1.2 V, 27 C, typical | | 9.37 | | nA | extracted |
| Start-up, EN rising to the first valid CLK edge | each corner, EN rising after VDD and VREF have settled | 17.8 | 22.4 | 28.2 | us | extracted |
| CLK high time (t_r) | nominal codes, each corner | 129 | 174 | 240 | ns | extracted |
| Comparator delay plus reset, share of the period | nominal codes, each corner | 0.88 | 1.09 | 1.73 | % | extracted |
| Frequency step between adjacent trim codes | every corner; the array alone also with 5 samples at 4 corners | 0.375 | 0.378 | 0.381 | % | extracted |
| V2I loop phase margin | every TC code, each corner | 65.3 | 71.7 | 75.6 | deg | extracted |
| Model against transistors, trimmed codes | -40 to 85 C, each corner | 0.080 | 0.080 | 0.216 | % | model against extracted |
| RAMP leakage, mean over 0, VREF/2 and VREF | worst code, each corner | 2.2 | 2.2 | 84.1 | pA | extracted |

The supply current at the fast corner (1.32 V, 85 C) is above the 4.5 uA that
the specification gives for the typical corner. RAMP runs from -0.34 to
-0.21 mV after reset up to 301.7 to 302.9 mV at the trip, against VREF at
299.8 mV, over the three corners at the nominal codes (`osc` bench).

The trim logic `tiltrim_trim` goes through the kit's stock OpenROAD flow with
0 routing violations, 760.6 ns of setup slack and 0.111 ns of hold slack at
the slow and fast Liberty corners with a 5 % derate. It holds 386 cells on a
175 um square (flow bench of the same run). Its logic bench on the model
reported 0 failures over 36 dies and its reset test 0 unknown outputs.

## Trim codes and procedure

Each die is trimmed once at test, at 1.2 V. The procedure (`tiltrim/trim.py`)
sees the die only through frequency readings, as a tester does, and uses a
real-number model whose parameters come from block runs: R(T) of the string
at all 64 (TCR, TC) codes, C of the base, range and FC capacitors with every
pin on RAMP, the mirror's ratio error, and t_d and t_r against temperature and
supply. The model is `rtl/tiltrim_model.sv`, and `tiltrim/model.py` holds the
same equation for the code picks.

1. The die is read at 27 and 85 C at the nominal codes.
2. The die's TC1 is taken from the ratio of the two readings, and the model
   picks the (TCR, TC) code whose frequency stays closest to its 27 C value
   over -40 to 85 C, with the string's own TC2.
3. The die is read again at 27 and 85 C at the picked code, and the pick is
   corrected once. On a die whose rsil and rhigh moved apart, each exchanged
   unit also moves R, which the second reading catches.
4. The model, anchored to the last 27 C reading, picks RANGE, and the SAR
   searches FC on it. The SAR counts CLK pulses over 2^16 tester cycles
   (62.5 ms, 2048 counts at target) through a toggle flop and a two-flop
   synchroniser, and keeps each bit while the count is at least 2048.
5. The SAR's code and the next FC are read at 27 C, and the nearer one is
   kept.
6. The codes are written, and the die is checked at -40, 0, 27, 55 and 85 C.

On a tester the procedure costs four to six frequency readings of one 62.5 ms
window each (one or two of them at 85 C, the rest at 27 C), the SAR's seven
windows with two oscillator periods of wait before each (0.44 s at 27 C), and
the check at five temperatures, which production can cut to the two trim
temperatures. The temperature soaks take far longer than the counting.

The code table of every trimmed die of the sign-off is below (CI run on
commit 87a54c4, extracted). The model error is the magnitude of the worst of
the five check temperatures.

| Die | Untrimmed (Hz) | Untrimmed TC (ppm/K) | TCR | TC | RANGE | FC | Readings | Error (%) | Drift (%) | Model error (%) | Settling (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | 44978.4 | -87.91 | 00 | +3 | 11 | 13 | 10 | 0.04554 | 0.2592 | 0.2157 | -3.648e-05 |
| slow | 24791.24 | 110.5 | 00 | -4 | 00 | 9 | 10 | 0.1011 | 0.06303 | 0.1805 | -7.843e-05 |
| tt | 32587.05 | 31.03 | 00 | -1 | 00 | 100 | 10 | -0.05862 | 0.09956 | 0.08021 | -5.196e-05 |
| tt sample 1 | 32650.67 | 33.81 | 00 | -1 | 00 | 101 | 10 | -0.0514 | 0.05145 | 1.575 | -5.178e-05 |
| tt sample 2 | 32079.84 | 50.37 | 00 | -1 | 00 | 94 | 10 | -0.009177 | 0.1239 | 0.9414 | 3.007e-05 |
| tt sample 3 | 32598.7 | 34.65 | 00 | -1 | 00 | 100 | 10 | -0.09558 | 0.05582 | 0.6478 | 3.421e-05 |
| tt sample 4 | 32102 | 43.9 | 00 | -1 | 00 | 94 | 10 | 0.03232 | 0.09505 | 0.521 | 0.0005068 |
| tt sample 5 | 32749.98 | 28.44 | 00 | -1 | 00 | 102 | 10 | 0.01347 | 0.06333 | 2.426 | -3.481e-05 |

## Start-up, CLK and disabled state

With EN low, PG and the cascode bias are pulled to VDD, the bias nets of the
OTA, the comparator and the follower to VSS, RAMP to VSS through the reset
pair, and CLK is low. A few inner nodes behind off devices settle between the
rails (the README lists them), and none is left floating. The supply current
with EN low is 9.37 nA at 1.2 V, 27 C and typical (`disabled` bench,
extracted). It grows with heat: the crossings of `make crossings` on commit
47db4a8 (schematic array) read 15.8 nA at ss, 85 C and 155 nA at ff, 85 C,
1.08 V. The TC code stays applied while disabled.

After EN rises the V2I loop starts, and the first CLK edge comes 17.8 us
(fast) to 28.2 us (slow) later. CLK is high for t_r, 129 to 240 ns, so a logic
block that counts CLK must not sample it with a slower clock. `tiltrim_trim`
turns each pulse into an edge with a toggle flop for that reason.

The start-up figures hold for EN rising after VDD and VREF have settled. If
VREF is absent when EN rises, CLK stops after one pulse and stays low until
EN is taken low and high again. With EN tied to VDD, the first edge after a
supply ramp comes well after these figures.

![CLK from EN rising at each corner](startup.png)

CLK from EN rising at each corner, nominal codes, from the `startup` bench of
the CI run on commit 87a54c4 (extracted), drawn by `doc/curves.py`.

## Curves

![Frequency after trim against temperature](drift.png)

Frequency after trim against its 27 C value at the five check temperatures,
for each corner (dotted: the five samples at typical), from the trim bench of
the CI run on commit 87a54c4 (extracted), drawn by `doc/curves.py`.

![Frequency against supply](supply.png)

Frequency against supply at each corner's temperature and estimated trim
codes, from the `supply` bench of the same run (extracted), drawn by
`doc/curves.py`.

The drawn core above is from `layout/picture.py`.

## What is not met

- The RAMP leakage budget of 118 pA holds at every corner without mismatch
  (84.1 pA at fast). With mismatch the RAMP follower's offset (sigma 5.4 mV)
  lets the reset pair leak more: 20 samples of the array alone at the fast
  corner gave a mean of 223 pA and a worst of 628 pA (block runs outside CI).
- At the mismatch samples the block runs draw their own statistical values,
  so the fitted model describes a different die and is 0.48 to 2.4 % off on
  the five samples. The trim is not affected, because the SAR runs on
  the model anchored to the die's own reading and the final code is checked
  on the die. Model agreement is held at the three corners.
- The supply current at the fast corner and the disabled current at the hot
  crossings are above the typical figures, which the specification gives at
  the typical corner only.
- Only the V2I loop's stability is shown. The OTA's two gain-boost loops and
  the RAMP follower print no phase margin yet.
- The macro has no drawn top cell, pins on its edge or LEF. The five blocks
  are drawn and signed off one by one, and the wiring between them is an
  estimate.
- No antenna rule is checked on the drawn blocks.

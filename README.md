# tiltrim

tiltrim is a trimmed 32.768 kHz RC sleep clock for the always-on domain of a
low-power radio SoC, built as a hard macro on IHP SG13G2 with sg13_lv devices
only (1.08 to 1.32 V, -40 to 85 C). A V2I loop forces the 0.3 V reference VREF
across a string of rsil and rhigh whose TC is trimmed by a coarse 2-bit and a
fine 4-bit code, and whose curvature is cancelled by a parallel rsil and
rhigh section at its NR end. A cascode PMOS mirror copies one eighth of that current into
a trimmed cmim array, and a comparator resets the ramp when it reaches VREF
again, so the period is

    T = 8 R C (1 + e_m) + t_d + t_r

and VREF cancels to first order. A one-shot makes CLK a pulse of width t_r.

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

All five blocks are drawn, and every figure of the oscillator is simulated
with their extracted netlists. A real-number SystemVerilog model of the same
equation, fitted to block runs, serves the trim, and a SystemVerilog SAR
(`rtl/tiltrim_trim.sv`) searches FC against a tester clock. The datasheet
for integrators is `doc/datasheet.md`.

![The drawn core](doc/core.png)

The drawn core from `make picture` (`layout/picture.py`): the capacitor array
on top with its switch strip, fine tile columns and the base and range
plates, the mirror's unit array with the bias rows below it, the OTA and the
comparator underneath, and the resistor network on the right with its switch
row and code channel on top.

## Results

Every figure below comes from the `signoff run signoff/tiltrim.toml` that
`.ci/run` made on commit 87a54c4 in a clean clone with an empty HOME, and is
the worst value of its row at each corner (over the five mismatch samples for
the `_mismatch` rows and the two stretch rows without a limit).
`python3 doc/results.py build/signoff/tiltrim/spec/values.csv` prints the
table from that run. In the view column, "extracted" means the oscillator, or
a bench of one block, with all five blocks from their extracted layout;
"model against extracted" is the real-number model with block-run parameters
against the extracted oscillator; "RTL" the SAR in Icarus; "routed layout"
the SAR after the stock OpenROAD flow. "no figure" at slow or fast means that
the row holds at typical only, runs its samples at typical or runs at no
corner. Every row was met, the two stretch rows with limits too, and every
planted fault was caught.

| Row | Bench | View | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|---|---|
| freq_typical | osc | extracted | at least 31784.96, at most 33751.04 | 32587 | no figure | no figure | Hz |
| trimmed_freq | trim | extracted | at least -0.3, at most 0.3 | -0.05862 | 0.1011 | 0.04554 | % |
| trimmed_freq_mismatch | trim | extracted | at least -0.3, at most 0.3 | -0.09558 | no figure | no figure | % |
| drift | trim | extracted | at most 1.0 | 0.09956 | 0.06303 | 0.2592 | % |
| drift_mismatch | trim | extracted | at most 1.0 | 0.1239 | no figure | no figure | % |
| drift_stretch | trim | extracted | at most 0.5 (stretch) | 0.09956 | 0.06303 | 0.2592 | % |
| supply_sensitivity | supply | extracted | at most 1.0 | 0.1113 | 0.234 | 0.3163 | %/V |
| ripple_shift | ripple | extracted | at least -0.3, at most 0.3 | -0.01033 | -0.0002753 | -0.02261 | % |
| ripple_period | ripple | extracted | at most 0.5 (stretch) | 0.04731 | 0.05673 | 0.08982 | % |
| supply_current | osc | extracted | at most 4.5 | 3.859 | no figure | no figure | uA |
| dead_time | osc | extracted | at most 2.0 | 1.0915 | 1.7261 | 0.87824 | % |
| trim_step | caparray | extracted | at most 0.4 | 0.37756 | 0.37716 | 0.37839 | % |
| v2i_phase_margin | v2i | extracted | at least 50 | 71.656 | 65.329 | 75.344 | deg |
| startup | startup | extracted | at most 100 | 22.352 | 28.18 | 17.828 | us |
| comparator_offset | comparator | extracted | none (stretch) | 5.7479 | no figure | no figure | mV |
| mirror_error | mirror | extracted | none (stretch) | 0.26853 | no figure | no figure | % |
| model_agreement | trim | model against extracted | at most 0.3 | 0.08021 | 0.1805 | 0.2157 | % |
| logic_bench | logic | RTL | at most 0 | 0 | no figure | no figure |  |
| logic_reset | logic | RTL | at most 0 | 0 | no figure | no figure |  |
| flow_routing | flow | routed layout | at most 0 | 0 | no figure | no figure |  |
| flow_setup | flow | routed layout | at least 0 | 760.63 | no figure | no figure | ns |
| flow_hold | flow | routed layout | at least 0 | 0.111 | no figure | no figure | ns |
| settling | osc | extracted | at least -0.005, at most 0.005 | -3.0417e-06 | 6.4551e-06 | 4.0728e-07 | % |
| settling_trim | trim | extracted | at least -0.005, at most 0.005 | -5.196e-05 | -7.843e-05 | -3.648e-05 | % |
| settling_supply | supply | extracted | at least -0.005, at most 0.005 | 2.194e-05 | -3.644e-05 | -5.54e-06 | % |
| drift_target | trim | extracted | at most 0.3 | 0.09956 | 0.06303 | 0.2592 | % |
| drift_target_mismatch | trim | extracted | at most 0.3 | 0.1239 | no figure | no figure | % |
| ramp_leakage | rampleak | extracted | at most 118 | 2.1656 | 4.4634 | 84.106 | pA |
| ramp_settling | rampleak | extracted | at most 0.005 | 0.0023011 | 0.0021983 | 0.00024081 | % |
| disabled_current | disabled | extracted | at most 10 | 9.3734 | no figure | no figure | nA |
| ota_gain_low_supply | ota | extracted | at least 66 | 95.5 | 95.522 | 87.88 | dB |

The trim of the same run chose these codes (`doc/results.py --codes`). The
untrimmed frequency and TC are read at the nominal codes at 1.2 V, the error
after trim at 27 C, the drift over -40 to 85 C, and the model error is the
worst of the five check temperatures. Readings counts the die's oscillator
transients. The settling column is the worst of the die's readings.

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

The model error per check temperature (-40, 0, 27, 55, 85 C) is 0.065,
0.080, 0.067, 0.040, -0.013 % at tt, 0.165, 0.181, 0.175, 0.171, 0.175 % at
slow and 0.096, 0.081, 0.044, -0.032, -0.216 % at fast. At the mismatch
samples each block run draws its own statistical values, so the fitted model
describes another die and reads -2.4 to -0.48 %. The trim does not depend on
that, because the SAR runs on the model anchored to the die's own 27 C
reading and the final code is read on the die, and the model_agreement row is
held at the three corners.

With the curvature section in the string, the drift after trim is 0.100 %
at tt, 0.063 % at slow and 0.259 % at fast, and 0.051 to 0.124 % over the
five samples, against 0.506, 0.543 and 0.488 % and up to 0.562 % on the
string without it (CI run on commit 7399fd5). The TC2 of the trimmed
frequency, fitted to the five check temperatures, is +0.138, +0.056 and
+0.321 ppm/K^2 at tt, slow and fast and +0.065 to +0.160 ppm/K^2 over the
samples. The fast corner keeps the least margin against the 0.3 % of
`drift_target`. Its model error moves from +0.096 % at -40 C to -0.216 % at
85 C, so the model sees less curvature than the die has, and the TC1 that the
procedure fits from the 27 and 85 C readings leaves +0.259 % at -40 C where
the model predicted 0.032 %. The same pattern (0.097 to -0.212 %) stood at
fast before the section. The worst settling figure of any frequency read in
the run is 5.1e-4 % (sample 4 of the trim), against 0.005 %.

`make steady` ran 1.5 ms (45 periods) at the fast corner's trimmed codes on
commit 1517947 (extracted core, schematic array). Its last 4 periods read
32611 Hz, the same as the trim bench's window of 4 periods after start-up to
within 4e-6 %, and its period moves by -0.004 ppm a period at the end.

RAMP runs from -0.27 mV after reset to 302.4 mV at the trip at typical
(-0.21 to 302.9 mV at slow, -0.34 to 301.7 mV at fast) in the `osc` runs of
the same CI, against VREF at 299.8 mV. At the fast corner the `rampleak`
bench reads a mean RAMP leakage of 84.1 pA against 118 pA at the worst code.
Taken one path at a time on the schematic array (the `rampleak` bench on
commit 1517947, whose per-path part is now `make leak-paths`), each at its
worst code, the reset pair leaks 17.3 pA, the
off bits 64.8 pA, the on bits 26.7 pA and the follower's input 3.3 pA.

### Drawn blocks

Each drawn block has a configuration of its own (`signoff/tiltrim_ota.toml`
and so on) in which signoff runs the kit's DRC deck, LVS, extraction and one
row on the block alone, at tt, slow, fast and `slow_hot` on the extracted
netlist.

| Block | Row | Limit | tt | slow | fast | slow_hot | Devices | Area (um^2) | Wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|
| `tiltrim_ota` | DC gain | at least 66 dB | 100.5 | 104.0 | 86.7 | 89.9 | 25 | 5295 | 192 |
| `tiltrim_comparator` | t_d + t_r | at most 610 ns | 342 | 412 | 288 | 370 | 87 | 1979 | 210 |
| `tiltrim_mirror` | ratio error, 5 samples | within 0.5 % | 0.252 | 0.278 | 0.232 | 0.229 | 46 | 16620 | 735 |
| `tiltrim_caparray` | trim step, 5 samples | at most 0.4 % | 0.379 | 0.380 | 0.381 | 0.380 | 163 | 53154 | 983 |
| `tiltrim_rnet` | TC switch with 71 to 78 mV on its source | at most 60 ohm | 38.6 | 49.7 | 38.2 | 56.7 | 244 | 27050 | 2215 |

The figures are extracted, from the same CI run, and the mirror's and the
array's are the worst of their five samples. The array is drawn with 193
devices: the schematic's 163, 27 dummy tiles, and the nulling resistor in
four segments that LVS merges into one. `slow_hot` is ss, 85 C, 1.08 V with bcs
passives, a crossing kept as a fourth corner of these configurations. Every
block has no DRC violation and matches its schematic. Most of the mirror's
wiring is on PG (540 fF, nearly all to VDD), where the extraction counts the
gate-to-well capacitance of the 50 um units, and most of the network's is the
poly of the rsil columns over the substrate.

`layout/rules.py` measures LU.b and the wide-line spaces on the five GDS
files in CI, beside the kit's deck, and found no violation. Its own cases are
the small layouts of `tests/cases/rule_layouts.py`, one clean and one for each
rule, run by `tests/test_rules.py`.

### Disabled state

With EN low, PG and the cascode bias sit at VDD, the OTA, comparator and
follower bias nets at VSS, RAMP at VSS through the reset pair and CLK low.
The `disabled` bench takes the operating point, prints every node, and reads
the supply current from a 20 us transient. In the CI run it reads
9.38 nA at typical against the 10 nA budget. The TC code stays applied while
disabled, and the 18 um TC switches tunnel more from their gates than the
16 um ones did (8.95 nA in the run on commit 6efa96e). Of the nodes that the
bench prints, all but 21 sit within 50 mV of a rail. The others are the pass
and bias units' drains behind their cascodes in the mirror (1.149 V), the
mirror's start-up node (1.057 V), two comparator nodes at 1.124 V and three at
72 to 110 mV, and in the capacitor array the guard follower's load (1.041 V)
and its input pair's two sides (94 and 96 mV). At the crossings the current
reaches 15.8 nA at ss, 85 C and 155 nA at ff, 85 C, 1.08 V, where leakage
grows with heat. The budget is set at 27 C.

### Crossings

`make crossings` runs each block's short bench once at the corners that the
ranges allow beyond the three of the sign-off: ss at -40 and 85 C and 1.08 V
with bcs passives, ff at -40 C and 1.32 V with wcs passives, ff at 85 C and
1.08 V, and typical transistors with res wcs and cap bcs and the reverse. The
table below is from that target on commit 47db4a8 (E: the four drawn blocks
extracted and the capacitor array from its schematic; S: schematic, for the
benches that read device operating points). `signoff sim` also prints the
rows that the specification holds at typical only (untrimmed frequency,
supply and disabled current) as missed at these corners, which are not
limits there.

| Figure | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs |
|---|---|---|---|---|---|---|
| R at TCR 00, TC 0 (kohm, S) | 159.6 | 162.0 | 244.1 | 162.0 | 239.9 | 160.0 |
| worst TC switch (ohm, E) | 49.2 | 56.6 | 30.4 | 49.3 | 38.7 | 38.7 |
| its source (mV, E) | 77 | 78 | 80 | 78 | 72 | 74 |
| reset residual (mV, S) | 0.110 | 0.142 | 0.073 | 0.118 | 0.089 | 0.096 |
| t_d (ns, E) | 226 | 217 | 156 | 152 | 184 | 191 |
| t_r (ns, E) | 161 | 153 | 156 | 137 | 145 | 164 |
| mirror ratio error (%, E) | -0.0017 | -0.0028 | -0.0011 | -0.0031 | -0.0009 | -0.0010 |
| V2I phase margin, worst code (deg, E) | 68.9 | 75.7 | 68.6 | 76.2 | 73.0 | 73.5 |
| disabled current (nA, E) | 0.45 | 15.84 | 21.92 | 154.76 | 9.39 | 9.39 |
| untrimmed frequency (Hz, E) | 45258 | 44560 | 24331 | 44386 | 30105 | 37042 |
| dead time (%, E) | 1.49 | 1.36 | 1.17 | 0.91 | 1.22 | 1.06 |
| settling (%, E) | -1.4e-06 | -2.3e-06 | -9.1e-06 | -3.3e-07 | 3.2e-06 | -4.2e-06 |
| supply current (uA, E) | 4.48 | 4.56 | 3.43 | 5.07 | 3.23 | 4.80 |
| OTA folding sink above VDSAT (mV, S) | 204.1 | 127.3 | 126.0 | 10.2 | 93.6 | 107.2 |
| OTA output cascode above VDSAT (mV, S) | 73 | 146 | 534 | 302 | 360 | 297 |
| OTA PMOS load above VDSAT (mV, S) | 29.3 | 308.4 | 32.3 | 66.6 | 41.4 | 48.1 |
| mirror units above VDSAT (mV, S) | 54.7 | 53.6 | 60.1 | 72.7 | 60.9 | 72.3 |

Two cases failed on the first pass and were mended. The top TC switch read
64.4 ohm at ss, 85 C, 1.08 V with bcs passives, where the low passives carry
the most current, against the 60 ohm of the network's row. The switches are
now 18 um, and that crossing is a fourth corner (`slow_hot`) of every drawn
block's own configuration. The OTA's folding sink sat 4.8 mV below its
saturation voltage at ff, 85 C, 1.08 V. Its gain-boost devices are now 14 um
long, which gives it 10 mV, and the row `ota_gain_low_supply` holds the
OTA's gain in the loop at 1.08 V at every corner (87.9 dB at the fast corner
when run by hand).

The sheets of a die can move apart. `make trim-split` trims two such dies
(rsil 14 % high with rhigh 25 % low, and the reverse) with the sheet
resistances overridden in the deck. On commit eb554ee (extracted), the
first, whose untrimmed TC is -307 ppm/K, trims to TCR 10, TC -4, RANGE 01,
FC 32 with -0.123 % at 27 C and 0.045 % of drift. The second, at
+316 ppm/K, trims to TCR 01, TC +2, RANGE 00, FC 80 with -0.007 % and
0.143 % of drift. The TC2 of their trimmed frequency is +0.101 and
+0.052 ppm/K^2. Before the curvature section (commit b591c1e) the two dies
drifted 0.513 and 0.484 %.

`make trim-crossing` trims a die at ff with wcs passives, a crossing of the
specification's ranges (corner `ff_wcs` of `benches/crossings.toml`). On an
earlier commit the model's mirror run at -40 C landed there in a false
operating point, the procedure picked TCR 01, TC -8 while predicting 38.7 %
of drift, and the die drifted +3.2 % at -40 C with a model error of 40 %
(`doc/failures.md`). With the operating-point checks the same crossing
trims, on commit 74eba89 (extracted), to TCR 00, TC -3, RANGE 00, FC 8 with
+0.156 % at 27 C, 0.239 % of drift (predicted 0.150 %), a model error of
0.157 % and a TC2 of the trimmed frequency of +0.49 ppm/K^2.

### Headroom and waveforms

The `headroom` bench stops the first ramp 10 mV below VREF, where the
cascodes have least room, and prints how far each key device sits above its
saturation voltage. It reads device operating points, so it runs on the
schematic. Run by hand with `signoff sim signoff/tiltrim.toml headroom
--schematic` on commit 21b66e0, it gives:

| Device | tt | slow | fast |
|---|---|---|---|
| mirror pass and ramp units | 66 mV | 46 mV | 92 mV |
| ramp cascode | 524 mV | 490 mV | 557 mV |
| OTA folding sink | 100 mV | 193 mV | 15 mV |
| OTA output cascode | 333 mV | 129 mV | 536 mV |
| OTA PMOS load | 44 mV | 25 mV | 62 mV |
| OTA load cascode | 258 mV | 368 mV | 153 mV |
| comparator tail | 363 mV | 231 mV | 502 mV |

The pass and ramp units sit at the same VDS to within 0.1 mV at every
corner, so the cascodes hold the 1:8 ratio. The OTA folding sink has least
room at the fast corner and at ff, 85 C, 1.08 V (10 mV, see the crossings),
because its gain-boost loop holds the sink's drain one weak-inversion VGS
above ground and that VGS is smallest when hot and fast.

![Drift after trim against temperature](doc/drift.png)

Drift after trim at the five check temperatures, from the trim bench of the
CI run on commit 87a54c4 (extracted), drawn by `doc/curves.py`. The dotted
lines are the five mismatch samples at typical.

![RAMP, VREF and CLK at typical](doc/osc_tt.png)

RAMP and CLK at typical and the nominal codes, from the `osc` run of the CI
run on commit 87a54c4 (extracted), drawn by `tiltrim/plot.py`.

## Blocks

| Block | Contents |
|---|---|
| `tiltrim_ota` | PMOS-input folded-cascode OTA with gain-boosted NMOS cascodes, 200 nA tail, drives the pass gate PG; the input pair sits in its own well tied to its source |
| `tiltrim_mirror` | cascode PMOS mirror on PG: 8 pass units into the string, 1 ramp unit, 2 units for the comparator bias and 1 for the one-shot, the OTA and follower bias, cascode bias, enable holds and start-up |
| `tiltrim_rnet` | 200 kohm string: a curvature section of 68 rsil units beside 8 rhigh segments at the NR end, a fixed series part, two coarse pairs of 14 units (TCR) and four binary fine pairs (TC); every pair switches through 18 um NMOS switches with minimum PMOS halves, and six switches conduct at every code |
| `tiltrim_caparray` | 13.7 pF base, two 5.8 pF range capacitors, 7-bit binary array of 50 fF units with series switch pairs, reset pair whose middle node G follows RAMP through a follower |
| `tiltrim_comparator` | ramp comparator with a current-starved output stage, one-shot that charges a 55 fF cmim from a mirror unit to VREF, arming and pulse latches, CLK and RST drivers |

The top level adds a 2 pF shunt capacitor on VREF and a 5 pF decoupling
capacitor on VDD, both cmim.

## Layout

`layout/draw.py` writes one GDS a block into `build/gds` (`make layout`),
with the devices from the kit's PCells through the klayout module and the
wires, ties and labels drawn by each block's module beside it. No GDS is
committed.

| Block | Arrangement |
|---|---|
| `tiltrim_mirror` | 5 x 5 array of 50 um units with the ramp unit in the centre, the 8 pass units around it and a ring of dummies, the comparator and one-shot units in the ring's bottom row, each cascode beside its unit; bias, enable and start-up in two rows below |
| `tiltrim_ota` | NMOS row and PMOS row across one Metal3 channel; input pair, folding sinks and PMOS loads each drawn A B B A; the input pair in its own ITAIL well |
| `tiltrim_comparator` | NMOS and PMOS rows in sections aligned across the channel, input pair A B B A, both cmims on their rails |
| `tiltrim_caparray` | switch strip (NMOS row, Metal3 channel, PMOS row) over the fine array, one bit a column symmetric about the middle inside a ring of dummy tiles, bits 0 to 2 in the dummy row by the strip; base and range plates to the right; the three PMOS with their own bodies each in a well of its own |
| `tiltrim_rnet` | one row of rsil columns and full-height rhigh columns in which every group (both section legs, the fixed rhigh and rsil, each pair's rsil and rhigh) is split into two halves mirrored about the middle, so that the two materials share a centroid at every code; dummy rsil columns at both ends; switch row and inverters above, centred on the middle, string nodes on Metal3 channels above and below the array |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog input | 0.3 V reference, driven through 10 kohm in the benches |
| EN | input | enable, active high. EN must rise after VDD and VREF are within their operating conditions. |
| TCR[1:0] | input | coarse TC window: 00 centre, 01 one window towards rsil, 10 one window towards rhigh, 11 as 00 |
| TC[3:0] | input | fine TC code, two's complement, -8 to +7 |
| RANGE[1:0] | input | each bit adds one 5.8 pF range capacitor |
| FC[6:0] | input | fine frequency code, 50 fF per LSB |
| CLK | output | rising at each comparator trip, high for t_r |

The nominal codes are TCR 00, TC 0, RANGE 00 and FC 102, which centre the
typical corner.

## Getting started

The project needs ngspice (45), the IHP SG13G2 kit under `PDK_ROOT`, Python
3.11 with `venv`, and the sign-off command `signoff`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

    make test      # unit tests of the measurement, trim and rule code
    make layout    # the drawn core, build/gds
    make sim       # tiltrim at typical: frequency, current, dead time, doc/osc_tt.png

`make sim CORNER=slow` runs another corner, and `make signoff` the whole
sign-off of the oscillator. `make rules` measures LU.b and the wide-line
spaces on the GDS, and `make picture` redraws `doc/core.png`. Outside CI,
`make crossings` runs each block's short bench at the corners beyond the
three of the sign-off, `make trim-split` trims the two dies whose sheets
moved apart, `make steady` runs 1.5 ms at the fast corner's trimmed codes,
and `make leak-paths` reads the RAMP leakage path by path on the schematic.
`make dies` refits the model at the three corners into `tests/cases/dies`,
and `make plots` redraws the datasheet's curves from the last sign-off.
`make tables` and `make sizes` sweep the sg13_lv gm/ID tables and turn the
budgets into device sizes, and `make netlists` rewrites the two generated
netlists, `ip/tiltrim_rnet.spice` and `ip/tiltrim_caparray.spice`, from the
scripts beside them. The logic needs Icarus Verilog, and the flow
OpenROAD-flow-scripts, whose `flow` folder `FLOW_HOME` names.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block and the top level `tiltrim.spice`, hand-written except the string and the capacitor array, which the scripts beside them type out |
| `layout/` | the layout script, one drawing module a block, the rule measure and the picture |
| `benches/` | ngspice testbenches, one per row group, and the corners of the crossings |
| `tiltrim/` | measurement code, the block runs and fit of the model, the trim procedure and the command benches |
| `rtl/` | the SAR `tiltrim_trim.sv` and the real-number model `tiltrim_model.sv` |
| `flow/` | the stock OpenROAD flow's configuration, SDC and timing script for the SAR |
| `design/` | gm/ID tables and sizing |
| `signoff/` | the sign-off configurations, the locked limits, the block corners and the pending list |
| `tests/` | unit tests, the logic benches, the model dies, their generated inputs and the planted faults |
| `doc/` | datasheet, design review, design failures, plots and their generators |

## Trim

The `trim` bench trims each corner and mismatch sample as production would,
at 1.2 V. It first fits the real-number model to block runs at its own
corner (`tiltrim/blocks.py`, `tiltrim/model.py`): R(T) of the string at all
64 (TCR, TC) codes at -40, 27 and 85 C, C of the base, range and FC
capacitors with the mirror's, the comparator's and the wire's share of RAMP,
the ramp current against VREF / 8 R, and t_d and t_r of the comparator with
the bias of that corner, at three temperatures and at 1.14 and 1.26 V. Then
it follows six steps, seeing the die only through frequency readings:

1. read the die at 27 and 85 C at the nominal codes;
2. pick (TCR, TC) on the model, with the die's TC1 from the two readings;
3. read again at the pick and correct it once;
4. run the SAR (`rtl/tiltrim_trim.sv`, in Icarus) on the model anchored to
   the last 27 C reading, at the RANGE that the model picks;
5. read the SAR's FC and the next one on transistors and keep the nearer;
6. write the codes and check them at -40, 0, 27, 55 and 85 C.

Readings of one step do not depend on each other, so they run side by side,
and a die costs four rounds of transients. When the model predicts more
than the specification's 1 % of drift for its own pick, the procedure stops
with an error before step 4 and writes no codes, because such a pick means
that a block run or a reading is wrong. The bench also prints the TC1 and
TC2 of the trimmed frequency (`freq_tc1_ppm`, `freq_tc2_ppm`), fitted as a
quadratic about 27 C to the five check temperatures. Every block run of the
V2I loop checks its operating point (NR within 10 mV of VREF, PG and the
booster outputs inside their ranges, no singular matrix), and the fit
refuses a ramp current that moves more than 0.25 % across RAMP or a mirror
error over 4 %.

`trim.model_err_pct` compares the model with block-run parameters only, never
the anchored copy, against the transistors at the trimmed codes and the five
temperatures. `tests/test_trim.py` runs the procedure on model dies with
shifted sheet resistance, rsil and rhigh moved apart and shifted TC, and
lists the dies it misses in `tests/cases/procedure_misses.txt`. `make dies`
refreshes the three corner models in `tests/cases/dies`, which the logic
bench and these tests use.

## Logic and flow

`tiltrim_trim` counts CLK through a toggle flop, because CLK is high for only
t_r (about 150 ns), shorter than a tester-clock period. The toggle crosses
into the tester-clock domain through two flops, and both of its edges are
counted over 2^16 cycles of 1.048576 MHz, 2048 at target. The `logic` bench
(`tiltrim/logic.py`) runs it on the model of every die file and of shifted
copies, checks each final code against the model's, and runs a reset test
that looks for X or Z on any output. The `flow` bench (`flow/run.sh`) runs the
stock OpenROAD flow for ihp-sg13g2 on it, with both clocks asynchronous in
`flow/constraint.sdc`, and times the routed layout at the slow and fast
Liberty corners with a 5 % derate.

## CI

`.ci/run` installs what it needs, runs `make test`, draws the core and
measures its rules, then runs `signoff run` on every configuration in
`signoff/`, prints `signoff/pending`, and prints the CPU time of every
simulation by bench (through the ngspice shim in `.ci/cpu`).

The drawn blocks' five configurations run beside the oscillator's, each
with a log of its own that `.ci/run` prints when the oscillator's ends.

On 8 cores the whole of `.ci/run` on commit f6e37f8 took 2680 s of wall
time and 296 minutes of CPU time in a clean clone with an empty HOME, of
which 17246 s were ngspice runs. It ended with SIGNOFF PASS on all six
configurations and exit 0, with every figure equal to those of the run on
commit 87a54c4 above (2897 s and 323 minutes on a busier machine). This
still misses the 30 minutes that CI aims at, and stands in
`signoff/pending`. The run on commit 7399fd5, before the changes below, took
3460 s and 386 minutes.

| Bench | Runs | CPU (s) | CPU on commit 7399fd5 (s) |
|---|---|---|---|
| trim (block runs of the model and readings, 8 dies) | 236 | 8638 | 14573 |
| ripple | 10 | 2889 | 3220 |
| mirror | 5 | 1395 | 285 |
| planted faults | 9 | 902 | 734 |
| supply | 14 | 837 | 1573 |
| osc | 3 | 498 | 499 |
| startup | 3 | 441 | 442 |
| rampleak | 3 | 367 | 316 |
| comparator | 5 | 365 | 414 |
| comparator (block) | 4 | 286 | 273 |
| ota | 3 | 193 | 140 |
| v2i | 3 | 158 | 100 |
| caparray (block, with its fault) | 40 | 106 | 102 |
| rnet_switch (block) | 4 | 79 | 33 |
| disabled | 1 | 47 | 21 |
| caparray | 3 | 31 | 33 |
| mirror_ratio (block) | 20 | 11 | 9 |
| ota_gain (block) | 4 | 2 | 2 |

The period readings of the `trim` and `supply` benches now run at reltol
1e-3 and end at the last edge that they measure, which took the trim bench
from 14573 to 8638 s and the supply bench from 1573 to 837 s. The ripple
bench keeps 1e-4 for its 40 ppm shift. The trim reads the transients of one
step side by side, so a die takes four rounds of readings after its block
runs. The oscillator transients of the `osc` and `startup` decks cost what
they did, but the benches that solve the string in DC or AC (`ota`, `v2i`,
`disabled`, `rnet_switch`) take 1.4 to 2.4 times as long, because the
redrawn network has 244 devices against 187 and 2215 fF of wiring against
1437 fF. The `mirror` bench rose most: on three of its five samples the
first operating point needed source stepping on the extracted network.
The logic bench (36 dies in Icarus, about a minute) and the flow (about two
minutes on two cores) run beside the simulations.

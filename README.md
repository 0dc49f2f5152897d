# tiltrim

tiltrim is a trimmed 32.768 kHz RC sleep clock for the always-on domain of a
low-power radio SoC, built as a hard macro on IHP SG13G2 with sg13_lv devices
only (1.08 to 1.32 V, -40 to 85 C). A V2I loop forces the 0.3 V reference VREF
across a string of rsil and rhigh whose TC is trimmed by a 4-bit code. A
cascode PMOS mirror copies one eighth of that current into a trimmed cmim
array, and a comparator resets the ramp when it reaches VREF again, so the
period is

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
       rnet <-- TC[3:0]
```

## Results

The circuit is simulated as a schematic (transistors, kit resistors and
capacitors, junction areas and estimated wire loads). No layout is drawn yet.

Every figure below comes from the schematic, from the `signoff run
signoff/tiltrim.toml` that `.ci/run` made on commit ce490a5 in a clean clone,
and is the worst value of its row at each corner (over the five mismatch
samples for the `_mismatch` rows and the two stretch rows without a limit).
`doc/results.py` prints the table from that run's
`build/signoff/tiltrim/spec/values.csv`. A row is measured only where the
specification asks, so "no figure" at slow or fast means that the row holds
at typical only or runs its samples at typical. The last six rows have no
figure yet, because the model, the SAR and its flow are not built, and stand
in `signoff/pending`.

| Row | Bench | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|---|
| freq_typical | osc | at least 31784.96, at most 33751.04 | 32687 | no figure | no figure | Hz |
| trimmed_freq | trim | at least -0.3, at most 0.3 | 0.01463 | 0.09068 | -0.001584 | % |
| trimmed_freq_mismatch | trim | at least -0.3, at most 0.3 | 0.1045 | no figure | no figure | % |
| drift | trim | at most 1.0 | 0.7079 | 0.5537 | 0.7475 | % |
| drift_mismatch | trim | at most 1.0 | 0.8427 | no figure | no figure | % |
| drift_stretch | trim | at most 0.5 (stretch) | 0.7079 | 0.5537 | 0.7475 | % |
| supply_sensitivity | supply | at most 1.0 | 0.1286 | 0.1919 | 0.3078 | %/V |
| ripple_shift | ripple | at least -0.3, at most 0.3 | -0.001499 | -0.003633 | -0.012 | % |
| ripple_period | ripple | at most 0.5 (stretch) | 0.01518 | 0.009454 | 0.07954 | % |
| supply_current | osc | at most 4.5 | 3.4264 | no figure | no figure | uA |
| dead_time | osc | at most 2.0 | 1.0219 | 1.581 | 0.84038 | % |
| trim_step | caparray | at most 0.4 | 0.36348 | 0.36344 | 0.36358 | % |
| v2i_phase_margin | v2i | at least 50 | 72.922 | 67.775 | 76.123 | deg |
| startup | startup | at most 100 | 32.481 | 41.428 | 25.6 | us |
| comparator_offset | comparator | none (stretch) | -3.0124 | no figure | no figure | mV |
| mirror_error | mirror | none (stretch) | -0.13501 | no figure | no figure | % |
| model_agreement | trim | at most 0.3 | no figure | no figure | no figure | % |
| logic_bench | logic | at most 0 | no figure | no figure | no figure |  |
| logic_reset | logic | at most 0 | no figure | no figure | no figure |  |
| flow_routing | flow | at most 0 | no figure | no figure | no figure |  |
| flow_setup | flow | at least 0 | no figure | no figure | no figure | ns |
| flow_hold | flow | at least 0 | no figure | no figure | no figure | ns |

The trim chose TC 0, RANGE 00, FC 101 at typical, TC -6, RANGE 00, FC 10 at
slow and TC +7, RANGE 11, FC 17 at fast. The slow corner sits ten codes above
the bottom of the array, and the fast corner needs the last TC code, because
the untrimmed frequency falls by 392 ppm/K there against 86 ppm/K at typical.
The drift curves bow down at both ends of the range, as the TC2 of the string
does, and a linear TC code can't remove that, so the 0.5 % stretch row is not
met.

The `headroom` bench stops the first ramp 10 mV below VREF, where the
cascodes have least room, and prints how far each key device sits above its
saturation voltage. Run by hand with `signoff sim` (schematic), it gives:

| Device | tt | slow | fast |
|---|---|---|---|
| mirror pass and ramp units | 66 mV | 45 mV | 95 mV |
| ramp cascode | 524 mV | 491 mV | 554 mV |
| OTA folding sink | 90 mV | 189 mV | 0.7 mV |
| OTA output cascode | 343 mV | 134 mV | 552 mV |
| OTA PMOS load | 45 mV | 25 mV | 65 mV |
| comparator tail | 363 mV | 231 mV | 502 mV |

The pass and ramp units sit at the same VDS to within 0.1 mV at every
corner, so the cascodes hold the 1:8 ratio. The OTA folding sink reaches the
edge of saturation at the fast corner, where the gain-boost loop holds its
drain one weak-inversion VGS above ground and that VGS is smallest. The gain
there is still 86 dB against the 66 dB that the supply budget needs.

In the `osc` deck at the slow corner, run by hand with RST, IOS and VDD
saved as well (schematic), the RAMP peaks 2 mV above VREF, the reset takes
it below 0.01 mV well inside the 203 ns pulse, and VDD dips by 3 mV through
its 10 ohm. The one-shot node overshoots VREF by about 90 mV, because the
one-shot comparator's own delay (about 45 ns) adds to the charge time, so
that part of t_r does not scale with R C.

![Drift after trim against temperature](doc/drift.png)

Drift after trim at the five check temperatures, from the trim bench of the
same CI run (schematic), drawn by `doc/drift.py`. The dotted lines are the
five mismatch samples at typical.

![RAMP, VREF and CLK at typical](doc/osc_tt.png)

RAMP and CLK at typical and the nominal codes, from `make sim` (the `osc`
bench through `signoff sim` at tt, schematic).

The `ota`, `rnet` and `headroom` benches carry no row, so `signoff run`
skips them. Run with `signoff sim signoff/tiltrim.toml ota --corner slow` on
this circuit, they give an OTA gain of 96.8, 95.7 and 86.3 dB and a TC switch of 40.8, 48.9
and 41.2 ohm at tt, slow and fast.

## Blocks

| Block | Contents |
|---|---|
| `tiltrim_ota` | PMOS-input folded-cascode OTA with gain-boosted NMOS cascodes, 200 nA tail, drives the pass gate PG |
| `tiltrim_mirror` | cascode PMOS mirror on PG: 8 pass units into the string, 1 ramp unit, 2 units for the comparator bias and 1 for the one-shot; cascode bias, enable and start-up |
| `tiltrim_rnet` | 200 kohm string of rsil and rhigh with four binary TC pairs; each switch conducts through a 16 um NMOS |
| `tiltrim_caparray` | 13.7 pF base, two 5.8 pF range capacitors, 7-bit binary array of 50 fF units, NMOS reset switch |
| `tiltrim_comparator` | ramp comparator with a current-starved output stage, one-shot that charges a 55 fF cmim from a mirror unit to VREF, arming and pulse latches, CLK and RST drivers |

The top level adds a 2 pF shunt capacitor on VREF and a 5 pF decoupling
capacitor on VDD, both cmim.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog input | 0.3 V reference, driven through 10 kohm in the benches |
| EN | input | enable, active high |
| TC[3:0] | input | TC code, two's complement, -8 to +7 |
| RANGE[1:0] | input | each bit adds one 5.8 pF range capacitor |
| FC[6:0] | input | fine frequency code, 50 fF per LSB |
| CLK | output | rising at each comparator trip, high for t_r |

The nominal codes are TC 0, RANGE 00 and FC 102, which centre the typical
corner.

## Getting started

The project needs ngspice (45), the IHP SG13G2 kit under `PDK_ROOT`, Python
3.11 with `venv`, and the sign-off command `signoff`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

Two commands do all the set-up:

    make sim     # tiltrim at typical: frequency, current, dead time, doc/osc_tt.png
    make test    # unit tests of the measurement and trim code

`make sim CORNER=slow` runs another corner. `make signoff` runs the whole
sign-off, as CI does with `.ci/run`, and `make drift` redraws the drift plot
from its trim logs. `make tables` sweeps the sg13_lv gm/ID,
gm/gds, current density and delay tables, and `make sizes` turns the budgets
into device sizes from them. `make netlists` rewrites the two generated
netlists, `ip/tiltrim_rnet.spice` and `ip/tiltrim_caparray.spice`, from the
scripts beside them.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block and the top level `tiltrim.spice`, hand-written except the string and the capacitor array, which the scripts beside them type out |
| `benches/` | ngspice testbenches, one per row group |
| `tiltrim/` | measurement code, the trim procedure and the command benches |
| `design/` | gm/ID tables and sizing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their generated inputs and the planted faults |
| `doc/` | design review, design failures and plots |

## Trim

The `trim` bench trims each corner and mismatch sample as production would.
It measures the die at 27 and 85 C at the nominal codes, picks the TC code
from the resistor network's own R(T) per code, and searches RANGE and FC at
27 C by a bracketing bisection on transistor transients. The codes are then
checked at -40, 0, 27, 55 and 85 C. The SystemVerilog SAR and the real-number
model that will replace the bisection are not built yet.

## CI

`.ci/run` installs what it needs, runs `make test`, then `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.

On 8 cores the whole of `.ci/run` took 923 s of wall time and 112 minutes
of CPU time in a clean clone with an empty HOME (commit ce490a5). The longest
bench is `trim`, which runs once per corner and mismatch sample, about 15
transients each. One oscillator transient of 8 measured periods (367.5 us of
simulated time, with start-up and two discarded edges) took 56 s of CPU time
at typical, from `tiltrim.oscillator.run` on one thread.

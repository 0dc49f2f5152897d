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

Figures come from the schematic (transistors, kit resistors and capacitors,
junction areas and estimated wire loads), not from a drawn layout, which does
not exist yet. Each names the run that made it.

RESULTS_TABLE

The rows that are still open are listed in `signoff/pending`, which CI prints.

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
sign-off, as CI does with `.ci/run`. `make tables` sweeps the sg13_lv gm/ID,
gm/gds, current density and delay tables, and `make sizes` turns the budgets
into device sizes from them. `make netlists` rewrites the two generated
netlists, `ip/tiltrim_rnet.spice` and `ip/tiltrim_caparray.spice`, from the
scripts beside them.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top level `tiltrim.spice` |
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

CI_TIMES

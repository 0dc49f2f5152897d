# Design failures

Each entry is a failure met in simulation, with its cause and the fix. Runs are
schematic runs unless they say otherwise.

## Oscillator transient stalls at node vdd

The first whole-oscillator transients stopped with "timestep too small,
trouble with node vdd" at the first comparator edge. The benches feed VDD
through 10 ohm, and the only capacitance left on the supply node was junction
capacitance, so each logic edge moved VDD by tens of millivolts in picoseconds.
We added a 5 pF cmim decoupling capacitor from VDD to VSS in the top level
(`XCDEC` in `ip/tiltrim.spice`). It is part of the macro, and the comparator
bench carries the same capacitor because it loads the comparator as the top
level does.

## Period spread from solver tolerances

With ngspice's default absolute tolerances the period of the same deck moved
by about 0.1 % between solver settings, which is a third of the trimmed
frequency limit. The 187 nA ramp current and its 19 pF capacitor need charge
and current tolerances far below the defaults. Every oscillator run now uses
gear integration with `abstol=1e-14 chgtol=1e-16` and `reltol=1e-4` (benches
`osc`, `startup`, `ripple` and the command benches through `tiltrim/sim.py`),
except the period readings of the command benches, which take `reltol=1e-3`
with a fallback to 1e-4 on a stall (see 'Simulation time of the oscillator
transients'). The capacitor
array bench uses the same options, because its leakage run stalled at the fast
corner on a floating bottom plate without them.

## Reset switch leakage at the fast corner

The plan asked for a reset switch with L of at least 0.5 um, to keep its
leakage on RAMP below 118 pA at ff, 85 C. In this kit the longer device leaks
more, not less. At the fast corner the `caparray` bench read 45 nA settled for
W 6 um, L 0.5 um against 1.2 nA for W 1.5 um, L 0.13 um, both sized for the
same reset at slow and cold. Two 0.13 um devices in series read 0.9 nA, so the
stack gains little. We keep the single 0.13 um switch. The remaining 1.2 nA is
0.5 % of the ramp current at ff, 85 C, ten times the leakage share of the drift
budget, and stays listed in `signoff/pending` until the source of the leakage
is split out and reduced.

## Comparator bench stalls and empty figures

The comparator bench stalled with "timestep too small" on VDD or inner nodes
in four of five mismatch samples, and left `td_ns` empty in others. It had
two instances, each left unbiased while the other was measured, so latches
and bias nodes floated and the operating point failed. Mismatch is also drawn
per instance, so the offset copy never had the delay copy's offset. With a
negative offset the ramp never crossed VREF, so a delay taken from that
crossing found nothing. One instance now gives every figure: it resets its own
ramp in the loop runs and follows a slow source in the offset sweep, which a
breakpoint ends at the trip. The bias currents flow from time zero, the supply
steps use `alterparam` and `reset`, and t_d is taken from the ramp crossing
the comparator's own trip level. All 15 runs (three corners, five samples)
then finished cleanly.

## Dead time over 2 % at the slow corner

At ss, -40 C, 1.08 V with wcs passives the `osc` bench read t_d 405 ns and t_r
331 ns, 2.41 % of the trimmed period. The comparator ran on one mirror unit
(about 150 nA there), and the one-shot plate of 8 x 8 um made t_r track the
untrimmed R C, which is a third longer than the trimmed period at that corner.
The comparator now takes two mirror units on ICMP and the one-shot plate is
6 x 6 um. The same bench then read t_d 279 ns, t_r 203 ns and 1.58 % at slow,
and 1.02 % at tt, for 0.5 uA more supply current at tt.

## Operating point fails at the slow corner

After the one-shot plate changed, the `osc` deck at the slow corner stopped
before time zero: gmin stepping met a singular matrix in the resistor string,
source stepping failed, and so did the transient operating point. The likely
cause is that with EN low most of the core carries no current, so its nodes
are held only by leakage. It was not traced further.
Every oscillator transient now starts from a cold, unpowered state (`uic`)
with VDD applied at time zero and EN rising 1 us later, which is also the
power-up the macro sees. The same deck then ran in 29 s of CPU.

## Transient stalls at a comparator trip

With the cold start in place, about one oscillator run in five at -40 and 0 C
still stopped with "timestep too small, trouble with node vdd", always at the
same trip of the same deck and with no fast edge anywhere yet. Tighter or
looser tolerances, `gmin`, `rshunt`, `cshunt`, a shorter maximum step and
trapezoidal integration each failed on at least one of the failing decks. The
KLU solver ran all three failing decks, and on a deck that ran with both solvers the
frequencies agreed within 1e-7. Every oscillator transient now uses KLU.
KLU still stalled in two of six trim runs at the slow corner, in cold checks,
and in two of five comparator samples at the slow corner. A tighter
truncation-error tolerance (`trtol=1`, default 7) took both comparator
samples through, with KLU and without it, and gave the same delay, width and
offset as the tighter voltage tolerance to 0.1 ns and 0.1 uV. It also took
the trim check that had stalled with KLU, with KLU and a tighter voltage
tolerance, and with the default solver and that tolerance. Every oscillator
transient and the comparator bench now use KLU with `trtol=1`. The command
benches rerun a stalled transient with the default solver and `trtol=1`, then
with KLU and a 0.1 uV voltage tolerance, and fail if all three stall. Each
rerun is logged beside the first attempt.

## Operating point with EN low fails at the slow corner

With EN low and the supply up, the DC solution of the whole macro failed at
ss, -40 C, 1.08 V with a singular matrix in the resistor string, while tt and
fast solved. The string itself solves at zero current on its own, so the cause
was elsewhere. With EN low the bias nets of the mirror, OTA and comparators
(VCAS, nbias, ITAIL, IBN, VCP, the cascode gates and the first-stage nodes)
were held only by leakage, which at -40 C is far below the solver's gmin.
Every such net now has a small switch that holds it, with EN low, towards the
rail that keeps its own branch off. The `disabled` bench then solves at all
three corners and reads 7.4 nA at typical.

## Block benches land in the state without current

After the holds went in, the `mirror` and `v2i` benches at the slow corner
gave wrong figures in some of their operating points. Between two `alter`
steps the DC solution fell into the self-biased loop's state without current
(PG near 0.9 V, the string at 0 V), where the ramp current read -101 nA and
every other code of the loop gain had no crossing. A DC solution has no
start-up, so the benches that solve the loop at DC now give PG a nodeset of
0.6 V. All 48 codes of the `v2i` bench then solve at every corner.

## Centre TC1 of the string with the coarse pairs

With the two 14-unit coarse pairs, the fixed string was re-proportioned for
TC1 of -45 ppm/K at the centre code. Whole rsil units move TC1 by about
30 ppm/K each, so 55 units give -42.9 ppm/K and 54 would give about -72. We
kept 55 units.

## Temperature steps in the rnet bench

`option temp = -40` with spaces stops with "bad type given for option temp",
and a loop variable named `temp` clashes with the option, because ngspice
keeps options as shell variables. The bench writes `option temp=-40` and calls
its loop variable `celsius`. An `if` line also does not expand `{$var}`
inside a vector name, so the value is copied into a plain vector with `let`
first.

## RAMP follower with a PMOS input pair

The first follower for the guard node G was a two-stage amplifier with a PMOS
input pair and NMOS loads. At ff, 85 C its offset at RAMP = 0 was 6.5 to
8 mV, because the NMOS loads have only 0.05 to 0.1 V of VGS there and an
early voltage near 2 V even at L 8 um, so they left saturation. The follower
now lifts RAMP and G by matched PMOS source followers into a cascoded NMOS
pair. Its systematic offset is -0.26 to +0.87 mV for RAMP between 50 mV and
VREF at every corner, and it was stable only after a 1 Mohm rhigh went in
series with its 100 fF Miller capacitor (35 to 39 degrees of margin without
it, at least 58 with it).

## Gate current of the tie switches

With the gates of the switches that tie an off plate to RAMP driven to VDD,
their gate current into RAMP was about 10 pA a device at the fast corner,
180 pA with every bit off, which alone exceeded the 118 pA budget. Those gates
now swing to TIE, a node about 0.5 V above G.

## Guard node across the reset

Three ways of handling G across the reset pulse failed in the `caparray`
bench. Pulling G to VSS with the follower output forced high left G at
-15 mV for 1.5 us after the pulse. Tying G to RAMP for 2.4 us after the pulse
made RAMP supply G's own leakage, 154 pA. Tying G to RAMP through 200 kohm
made the follower fight the tie and overshoot by 160 mV. The middle node of
the reset pair is now G itself, so the pair pulls G down with RAMP, and the
follower's output stage is preset to its RAMP = 0 bias during the pulse.

## No ramp crossing with a comparator offset

With mismatch, three of five trim samples at typical stopped with "no ramp
crossing before the edge". Their comparators tripped about 2 mV below VREF,
so with 160 ns of delay the ramp peaked just under VREF and never crossed it,
and the delay was taken from that crossing. The delay is now taken from the
ramp extended as a line through its crossings of 0.5 and 0.9 VREF, which
gives the same figure on a ramp that crosses and a shorter one (down to
negative) on a comparator that trips early.

## Simulation time of the second circuit

The guarded array and the string with coarse pairs roughly doubled the device
count, and an oscillator transient of 330 us at typical went from 48 s to
131 s of CPU time with the same number of solver iterations. Replacing the
string by one resistor took a 100 us run from 44 s to 29 s, and replacing the
array by a capacitor and one switch took it to 23 s, so the time is device
evaluation. The trim now reads 4 periods per transient in place of 6.

## Simulation time of the oscillator transients

CI took 3460 s on 8 cores on commit 7399fd5, mostly in oscillator
transients. The period readings of the `trim` and `supply` benches now run
at `reltol=1e-3` and end at the last edge that they measure, which took the
`supply` bench to 0.41 of its CPU at tt and 0.37 at fast and moved its
frequencies by 8 to 39 ppm (schematic, commits 48cee57 and af2a1d4). Three
settings were tried and dropped:

- The `startup` deck at 1e-3 stalled 45 us into the run at slow, and a plain
  deck can't fall back, so it keeps 1e-4.
- The `ripple` bench's clean and rippled runs at 1e-3 moved the ripple
  frequency by 65 ppm and its shift from +0.0041 % to -0.0033 %, as large as
  the figure itself, so they keep 1e-4.
- A rippled run that stops at each edge and resumes loses ripple corners,
  because ngspice widens its breakpoint tolerance after a resume, so the
  rippled run stops only once.

At slow every schematic reading stalled at 1e-3 30 to 93 us in and was
solved again at 1e-4, which costs 10 to 18 s a reading.

## Via pads under the minimum metal area

The first drawn blocks failed M1.d, M2.d and M3.d wherever a via pad stood
alone, most of all the inner pads of a stacked via, because a 0.29 um square
pad holds only 0.084 um^2. The stacks now use 0.38 um pads (or pads stretched
to 0.29 x 0.5 um), and a Metal1 pad on a narrow diffusion reaches past the
Activ. Missing end pads where a vertical wire leaves a via (M2.c1, M4.c1)
were fixed the same way.

## PMOS gate cut from its contact

In the resistor network the poly leg from each minimum PMOS switch up to its
gate contact started 0.05 um above the PCell's poly, so the gate floated.
DRC reported it as Gat.e and Gat.b, and LVS as six code ports each missing a
PMOS gate. The leg now starts inside the PCell's poly.

## Oversized Via2 in the mirror

Two VDD lines of the mirror 0.1 to 0.4 um apart had Via2 cuts that overlapped
into one oversized cut (V2.a). Lines of one net now share an x position
exactly or keep the full 0.5 um pitch.

## Comparator delay after extraction

The first drawn comparator ordered its NMOS and PMOS rows independently, so
nets ran 10 to 20 um along 15 channel tracks and the current-starved nodes
carried 10 to 12 fF each. It read t_d + t_r of 637 ns at the slow corner
against 610 ns. Sections aligned across both rows, tracks moved closer to the
rows and 0.2 um tracks cut the wiring from 314 fF to 210 fF and the delay to
412 ns at slow (comparator bench, extracted).

## Mirror bench servo in a false state

The first mirror bench set PG with an unclamped servo, and the operating
point settled at PG = -107 V, where gate tunnelling reverses the current in
NR. The servo is now clamped between 0.2 V and VDD - 0.2 V.

## Mirror row judged at typical only

A row with `samples = 5` runs its mismatch samples at the typical corner
alone, so the mirror ratio row first left slow and fast unsimulated. It now
names its three corners.

## Loop benches slow on the extracted core

With the four blocks extracted, the `v2i` bench at typical ran for more than
25 minutes where the schematic took 2, and had done 45 of its 48 codes. Its
operating points and AC sweeps ran on ngspice's default Sparse solver, and
the extracted coupling capacitors fill in its matrix. With `option klu` the
same bench takes 44 s and gives the same phase margin to 0.01 degree. The
`ota` bench now uses KLU as well, as the transients already did.

## Benches that probe devices on the extracted core

The `rnet` and `headroom` benches read device currents and operating points
(`@n.xdut...`), which the extracted netlist renumbers, so they stopped with
"no such device". They carry no row, and `make crossings` runs them on the
schematic (`--schematic`). The `rnet_switch` bench of the network's own
configuration reads only node voltages and runs on the extracted block.

## TC switch over its limit at slow and hot

The crossings put the network's own switch bench at ss, 85 C, 1.08 V with
bcs passives, where the low passives carry the most current (78 mV on the
top switch's source) and heat lowers the mobility. The 16 um switch read
64.4 ohm there against 60 (`make crossings`, extracted network), while the
slow corner read 56.1. The switches are now 18 um, which reads 56.6 ohm at
that crossing and 49.6 at slow, and the crossing is a fourth corner,
`slow_hot`, of every drawn block's own configuration.

## Block runs of the model stall without KLU

The model's V2I-loop run (OTA, mirror and string extracted, RAMP held by a
source) took 35 s an operating point at 1.2 V and had not finished after
3 minutes at 1.14 V on the default Sparse solver. With `.option klu` in the
deck the same run takes 4 s at either supply and prints the same currents.
Every block deck of `tiltrim/blocks.py` now sets KLU.

## SAR that never started in its first testbench

The first SAR run on the model ended with no result after 0.6 s of simulated
time. The bench declared `rst_n` as 0 from time zero, so no falling edge
reached the asynchronous resets and the toggle flop stayed unknown, and every
count after it was lost. The bench now holds `rst_n` high for one tester
period and then pulls it low. Start is also changed on the falling tester
edge, to avoid a race with the flops that sample it.

## Drift floor from the string's curvature

The 0.5 % stretch row was tried three times on the same string, each
recorded in a CI or bench run:

1. Zeroing f(85) - f(27) with the TC code, the plan's first idea, leaves
   about 1.1 % at -40 C, because the TC2 of the string bows the curve
   (the plan's analysis, before any circuit).
2. A minimax pick over all 48 codes from the network's own R(T) at -40, 27
   and 85 C, with one correction after a second reading: 0.517 % at tt,
   0.533 % at slow and 0.482 % at fast on the extracted core (CI run on
   commit 1517947).
3. A minimax pick on the real-number model fitted to block runs, with the
   die's TC1 from its two readings: 0.506 % at tt, 0.543 % at slow and
   0.488 % at fast, and up to 0.562 % over five samples, with every block
   extracted (CI run on commit 7399fd5). The model's best code over all 48
   predicts 0.59 % at tt, so no code of the string reaches 0.5 %.

The fourth attempt removed the floor in the string itself. A fixed section
of 68 rsil units beside 8 rhigh segments, about 19 % of R at the NR end,
has a TC2 of about -6 ppm/K^2, because the squares of the two legs' TC1
add in the parallel conductance, and it cancels the +1.35 ppm/K^2 of the
series part. The fixed string was shortened to keep R at 200 kohm. The
`rnet` bench then reads a TC2 of -0.016 ppm/K^2 at the centre code, and the
model's block runs give the frequency a TC2 of +0.018, +0.008 and
+0.099 ppm/K^2 at tt, slow and fast (schematic). The first trim at typical
on the schematic drifted 0.090 % (`signoff sim signoff/tiltrim.toml trim
--corner tt --schematic` on commit 48d5ace), and on the extracted core the
drift is 0.100, 0.063 and 0.259 % at tt, slow and fast and at most 0.124 %
over the five samples (CI run on commit 87a54c4).

## Icarus ahead of ngspice in the co-simulation

The first `make sar-cosim` run stopped with "time reversal in Icarus Shim
VPI". The SAR's outputs used the bridges' default 1 ns delay, so when ngspice
rejected a time step and stepped back, Icarus had already run past it. The
outputs of the co-simulated SAR now wait 1 us, more than the 500 ns largest
time step of the deck.

## Two drawings at once

The CI run on commit 7f62ebc failed one planted fault because its build, a
redraw of the capacitor array, stopped with "No such file or directory" on
a module of the kit's PCell library while another fault's build redrew the
array beside it. The library writes each preprocessed module under the
temporary folder by a fixed name, and each import rewrites it, so the two
processes removed each other's file. `layout/kit.py` now gives every
drawing process a temporary folder of its own. Three drawings at once then
finished, and every figure of that run stands, because the fault build is
the only step that drew in parallel.

## RAMP leakage with mismatch

The reset pair's RAMP-side device sees the guard follower's offset across it
while it is off, so the follower's random offset sets the leakage of a
mismatched die. Two attempts are recorded, both from block runs of the
`caparray` and `rampleak` decks outside CI:

1. The follower as built: its offset has a sigma of 5.4 mV (30 samples at
   tt), and 20 samples of the array alone at the fast corner gave a mean
   leakage of 223 pA and a worst of 628 pA against 118 pA (7 of 20 within).
2. Four times the area of the follower's pair and loads: a sigma of 3.2 mV,
   but the follower's phase margin at the fast corner fell to 35 degrees.

An offset auto-zero, or larger devices with more bias current to hold the
margin, is not built. The row `ramp_leakage` holds the budget at every
corner without mismatch (84.1 pA at fast, CI run on commit 87a54c4).

## False operating point in the model's block runs

A trim at a crossing that the specification's ranges allow, ff transistors
with wcs passives trimmed at 1.2 V, drifted +3.2 % at -40 C on an earlier
commit. The mirror block run at -40 C had landed, after a singular-matrix
warning at the mirror's VCAS, in a point with NR at 0.117 V and the booster
output g5 at 1.3 mV, and read a ramp current of 152.9, 93.5 and 59.8 nA at
RAMP 0, 0.15 and 0.29 V. A transient from that point returns to NR = VREF
within 50 us, so the point is no state of the circuit. The fit took a
mirror error of 69 % at -40 C, and the procedure picked the last TC code
(TCR 01, TC -8) while predicting 38.7 % of drift for it.

Every loop run now starts from node sets at the working values (PG, NR at
VREF, g5 and g6), checks NR within 10 mV of VREF and PG, g5 and g6 inside
their ranges, and refuses a log with a singular-matrix warning. A refused
run is solved again with a larger solver shunt (1e15, then 1e14 and
1e13 ohm on every node, far below the circuit's own conductances), and it
fails only when all three are refused. The fit refuses a ramp current that
moves more than 0.25 % across RAMP or a mirror error over 4 %
(`tests/test_fit.py` feeds it the run above), and the procedure writes no
codes for a pick whose predicted drift exceeds 1 %. The same crossing now
trims to TCR 00, TC -3 with 0.222 % of drift on the schematic
(`make trim-crossing` run with `--schematic` on commit a4cc6be).

## False operating point in the V2I loop bench

With the redrawn string, the `v2i` bench at the slow corner stopped at
TCR 00, TC -8 on its new check, with NR at 0 V, and at two codes of the
TCR 10 window. KLU reported a singular matrix at nodes of the extracted
string, and the gmin stepping that followed landed in the loop's state
without current. A transient from TC +7 to TC -8 held NR at 0.2995 V, and
Sparse solved the same codes without a warning, at 65.5 to 65.7 degrees.
A refused point is now solved once more with Sparse, and the bench stops
only when both solvers are refused.

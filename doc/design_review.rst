Design review
=============

The plan was read by reviewers who had no part in it, with the requirements
and the plan alone. Each row is a failing case they showed by arithmetic on the
kit's model files, with the fix now in the design and the bench or run that
covers it. A second reading of the plan added cases 9 to 13. The netlists
and waveforms of the first circuit were then read, and the plan was changed
and reviewed again by a reader who had no part in the change. Cases 14 to 21
come from that. Cases 22 to 28 come from the layout of the analog core and
its extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - CLK is high for t_r (about 200 ns) against a 954 ns tester clock, so a
       SAR that samples CLK directly sees 16 to 26 % of the pulses and trims to
       the low-C rail.
     - blocking
     - A toggle flop on CLK feeds the SAR, which counts both edges of the
       synchronised toggle. The model's CLK is high for t_r.
     - ``logic`` bench (rows ``logic_bench`` and ``logic_reset``) on the
       model with the real pulse width; the single-edge fault
       ``tests/faults/logic_single_edge.patch``; ``make sar-cosim``, the SAR's
       count against the transistor oscillator at typical.
   * - 2
     - With one range bit, RANGE 0 and FC 0 to 1 step 0.401 %, and the reach is
       1.98:1 against 1.99:1 needed.
     - blocking
     - C_u of 50 fF (0.365 %), two range capacitors of 5.8 pF, windows from
       13.7, 19.5 and 25.3 pF.
     - ``caparray`` bench, row ``trim_step``, every corner.
   * - 3
     - At the fast corner the untrimmed period is about 22 us, so 450 ns of dead
       time is 2.04 %. A one-shot tied to R C shrinks to 139 ns there, which
       leaves 0.5 mV on the largest C after reset.
     - blocking
     - t_d at most 200 ns, t_r from a cmim charged by an I_R copy to VREF,
       reset sized for 23.8 pF. The plan's L of at least 0.5 um was
       dropped, because in this kit the 0.5 um switch leaks 45 nA at the fast
       corner against 1.2 nA for 0.13 um (see ``doc/failures.md``). The
       reset is now a pair of 0.13 um devices (case 17).
     - ``osc`` bench (``dead_pct`` and ``ramp_residual_mv``), ``caparray``
       bench (``reset_residual_mv``), ``rampleak`` bench (``leak_pa``),
       every corner.
   * - 4
     - A one-shot ending at a logic threshold and a plain comparator output
       move the dead time with VDD. With 60 dB of OTA gain the sum is 1.18 to
       1.31 %/V.
     - blocking
     - One-shot trip at VREF, current-starved comparator output stage, OTA
       gain of at least 66 dB.
     - ``supply`` bench, row ``supply_sensitivity``; ``comparator`` bench
       prints ``dtd_dvdd_ns_per_v`` and ``dtr_dvdd_ns_per_v``; ``ota`` bench,
       which carries no row and is run by hand.
   * - 5
     - The TC pairs sit between 0 and 25 mV, where the PMOS half of each
       transmission gate is off. Shared sizing gives 120 ohm a switch.
     - erodes supply margin
     - The NMOS half alone is sized for 60 ohm at slow and cold. The PMOS half
       stays minimum size.
     - ``rnet`` bench (``switch_ohm``), run by hand at every corner;
       ``supply`` bench.
   * - 6
     - A weak-inversion mirror unit of 10 um^2 has 2.1 % ratio sigma, and the
       error drifts as 1/T, which a 27 and 85 C fit can't see.
     - erodes drift
     - Units of about 200 um^2 in moderate inversion (gm/ID 8 to 10). The OTA
       output range must still cover PG at slow and cold.
     - ``mirror`` bench, row ``mirror_error`` (5 samples); ``trim`` bench, row
       ``drift_mismatch``; ``ota`` bench, run by hand, prints the output
       margin.
   * - 7
     - The block diagram drew the 2 pF VREF capacitor in series with RAMP.
     - minor
     - The capacitor is a shunt to VSS and RAMP is a separate net.
     - ``ip/tiltrim.spice``.
   * - 8
     - The composite TC2 of about 1.3 ppm/K^2 leaves 0.49 to 0.53 % over -40 to
       85 C with the best TC1, above the 0.5 % stretch row.
     - minor (stretch row)
     - None within this string. The row stays printed with its figure.
     - ``trim`` bench, row ``drift_stretch``.
   * - 9
     - The TC code covers dies whose rsil and rhigh move together. A die with
       typical rsil and rhigh 25 % low has TC1 near +340 ppm/K at code 0, and
       the end of the code range still leaves about +124 ppm/K, or 1.16 %
       drift at 85 C. No corner holds such a die.
     - blocking (drift)
     - Two coarse bits TCR[1:0] move the fine window by a 14-unit pair of
       rsil and rhigh each way, so the 48 codes reach -665 to +609 ppm/K at
       typical. The trim reads the die again at the picked code and corrects
       the pick once.
     - ``rnet`` bench (TC1 of all 64 codes and a split-sheet die);
       ``tests/test_trim.py`` on split-sheet model dies; ``make trim-split``
       on transistors, outside CI.
   * - 10
     - Dead time and supply rows taken at nominal codes flatter the slow
       corner, where trim shortens the period by a quarter.
     - blocking (dead_time, supply_sensitivity)
     - The ``supply`` and ``ripple`` benches run at codes estimated from a
       run at nominal codes. The ``osc`` bench reads the dead time against the
       shorter of the measured and the 32.768 kHz period, so the slow corner
       is judged at the trimmed period and the fast corner at its own.
     - ``osc``, ``supply`` and ``ripple`` benches, every corner.
   * - 11
     - The sign-off simulates only the schematic, so a wiring error or
       parasitics in the drawn core would pass trimmed_freq and drift.
     - blocking (trimmed_freq, drift)
     - The OTA, mirror, resistor network and comparator are drawn, each with
       a configuration of kind analog (DRC, LVS, extraction and one row), and
       every bench of the oscillator, the trim among them, runs on their
       extracted netlists. The capacitor array is still a schematic.
     - ``signoff/tiltrim_*.toml``; rows ``trimmed_freq`` and ``drift`` of
       ``signoff/tiltrim.toml``; ``layout_caparray`` in
       ``signoff/pending``.
   * - 12
     - A model anchored to the 27 C transistor frequency scales a wrong
       block parameter away, so the agreement row reads near zero.
     - blocking (model_agreement)
     - Not built yet. ``trim.model_err_pct`` must come from the model with
       block-run parameters only, and the anchored copy serves the code
       search alone.
     - Listed in ``signoff/pending`` (``tiltrim:spec:model_agreement``).
   * - 13
     - With no script of the project's own for LU.b and the wide-line spaces,
       a deck that omits either rule lets a latch-up risk ship.
     - blocking (release)
     - ``layout/rules.py`` measures both rules on the drawn GDS beside the
       kit's deck and fails on any violation.
     - ``make rules`` in CI; ``tests/test_rules.py`` on one clean layout and
       one with each violation.
   * - 14
     - At ff, 1.32 V, 85 C the period was still moving by 16 ppm a period
       after 48 periods, so the trim read the die off a moving period. The
       bottom plates of the off range and FC bits floated and settled through
       switch leakage.
     - blocking (drift, trimmed_freq)
     - Every off plate is tied to RAMP and every on plate goes to VSS, each
       through a series pair whose middle node is held, so no node of the
       array is left to leakage. Each frequency read also gives the mean
       period of the second half of its window against the first.
     - Rows ``settling``, ``settling_trim``, ``settling_supply`` (at most
       0.005 %) and ``ramp_settling`` (``rampleak`` bench, 30 periods);
       ``make steady``, 1.5 ms at the fast corner's trimmed codes.
   * - 15
     - RAMP leaked 1.2 nA settled and 4.4 nA at the top of the ramp at the
       fast corner, against 118 pA, and the untrimmed TC there was
       -392 ppm/K, which took the last TC code.
     - erodes drift
     - A follower copies RAMP onto a guard node G. The reset and the bit
       switches are series pairs whose middle node sits at G, so the device
       on the RAMP side sees only the follower offset.
     - Row ``ramp_leakage`` (``rampleak`` bench, each path on its own at
       RAMP = 0, VREF/2 and VREF); the trim bench prints the untrimmed TC.
   * - 16
     - With EN low the bias nets were held only by leakage, and the DC
       solution with EN low failed at the slow corner. An SoC sleeps there.
     - erodes robustness
     - Every bias net has a small switch that holds it towards the rail that
       keeps its own branch off. Only the inner nodes of stacks whose ends are
       held are left to their devices.
     - ``disabled`` bench (node voltages and current), row
       ``disabled_current``.
   * - 17
     - A reset pair whose middle node is held at VREF leaks into RAMP at the
       start of every ramp, where its RAMP-side device has 0.3 V across it.
     - blocks the leakage budget
     - The middle node is G, which follows RAMP.
     - ``rampleak`` bench at RAMP = 0, VREF/2 and VREF.
   * - 18
     - The reset was sized at ss, -40 C, but ss, 85 C, 1.08 V with bcs
       passives has the largest trimmed C and a higher on-resistance.
     - erodes drift at that crossing
     - The pair is sized for 23.8 pF to 0.3 mV in 150 ns at the worse of the
       two.
     - ``caparray`` bench at ss_cold_bcs and ss_hot_bcs (``make crossings``).
   * - 19
     - With the coarse pairs six switches conduct and the switched section
       spans up to 80 mV, so a switch sized at 25 mV reads more than 60 ohm.
     - erodes supply margin
     - Every NMOS switch is checked at the source voltage it sees. The 16 um
       switch reads 56.5 ohm at slow with 79 mV on its source.
     - ``rnet`` bench (``switch_ohm``, ``switch_source_mv``); row
       ``supply_sensitivity``.
   * - 20
     - A frequency search anchored at the nominal TC code misses on a
       split-sheet die, because each exchanged unit also changes R.
     - blocking (trimmed_freq on such dies)
     - The die is read again at 27 and 85 C at the picked code, the pick is
       corrected once, and the SAR runs on the model anchored to that 27 C
       reading.
     - ``tests/test_trim.py`` (split-sheet model dies, misses listed in
       ``tests/cases/procedure_misses.txt``); ``make trim-split``.
   * - 21
     - The coarse and fine codes give 44 slopes, not 46.
     - minor
     - The trim builds its index from the measured R(T) of all 48 codes.
     - ``tests/test_trim.py`` (``test_codes_cover_44_slopes``); ``rnet``
       bench.
   * - 22
     - An 8:1 mirror drawn as a row of units turns a linear gradient of VT
       across the array into a ratio error of the order of the gradient
       times the array's length.
     - erodes trimmed_freq over temperature
     - The units form a 5 x 5 array with the ramp unit in the centre, the 8
       pass units around it and a ring of dummies, each cascode beside its
       unit.
     - Row ``mirror_ratio`` of ``signoff/tiltrim_mirror.toml`` (extracted,
       5 samples at each corner).
   * - 23
     - rsil and rhigh drawn in two separate fields see different gradients,
       so the TC1 of the mix differs from the simulated one.
     - erodes drift
     - Every group of the string (both legs of the curvature section, the
       fixed rhigh and rsil, and each switched pair's rsil and rhigh) is
       split into two halves drawn as mirror images about the middle of the
       array, with dummy columns at both ends. Every rhigh column spreads
       its units over the full height of the rsil columns. The first
       drawing placed the fixed rhigh at the foot of the rsil columns and
       the pairs at the top, so the two centroids stood 12.7 to 33.6 um
       apart in y and -46.6 to +22.0 um in x over the 64 codes, although
       this row claimed a shared one.
     - ``make layout`` prints the centroid offset at TCR 00, TC 0 (x -0.02,
       y 0.00 um) and its worst over the 64 codes (x -0.03, y 0.00 um);
       ``signoff/tiltrim_rnet.toml`` (DRC, LVS, ``switch_resistance``);
       rows ``drift`` and ``trimmed_freq`` with the trim on the extracted
       network.
   * - 24
     - An offset of the OTA input pair or its loads is an error of VREF
       across the string, which moves with temperature.
     - erodes drift
     - The input pair, the folding sinks and the PMOS loads are each drawn
       A B B A.
     - Row ``ota_gain`` of ``signoff/tiltrim_ota.toml``; the ``v2i`` and
       ``osc`` benches on the extracted OTA.
   * - 25
     - N+ Activ of the switch rows and bias rows more than 20 um from a
       substrate tie (LU.b), or a wide line at the plain space.
     - blocking (latch-up, yield)
     - Substrate tie strips run along every NMOS row; wide lines keep
       their own spaces.
     - ``layout/rules.py`` in CI on the four blocks, and its cases in
       ``tests/test_rules.py``; the kit's DRC deck in each block's
       configuration.
   * - 26
     - The comparator's current-starved nodes are slow, so its routing
       capacitance adds to t_d + t_r, which the dead-time budget holds.
     - erodes dead_time
     - The NMOS and PMOS rows are built in sections aligned across the
       channel, with short 0.2 um tracks (210 fF of wiring in all).
     - Row ``comparator_delay`` of ``signoff/tiltrim_comparator.toml``;
       row ``dead_time``.
   * - 27
     - A pass unit of the mirror drawn onto the wrong net passes DRC and
       moves the ratio by one unit in eight.
     - blocking
     - LVS of the block against its schematic.
     - Planted fault ``tests/faults/mirror_unit_net.patch``, caught by LVS
       of ``signoff/tiltrim_mirror.toml``.
   * - 28
     - The extracted coupling capacitors fill in the sparse matrix, and the
       ``v2i`` bench (48 operating points and AC sweeps) went from 2 to
       about 30 minutes at typical with the Sparse solver.
     - CI time
     - The loop benches run KLU, 44 s at typical with the extracted core
       and the same phase margin to 0.01 degree.
     - ``v2i`` bench time in the CI log.

Review of the drawn core
------------------------

The drawn core was read again after it was signed off: its waveforms from a
clean CI run, its layout from the GDS that ``make layout`` writes, and the
trim procedure on 20 model dies with independent rsil and rhigh sheets. The
rows below keep the numbers of that reading, so they repeat numbers of the
table above. Its cases 20 to 24 (the OTA's antenna ratio, matching details
of the drawn blocks, the stability of every loop, the top cell and the
follower's offset) are not built yet and stand in ``signoff/pending``.
Case 30 comes from a later reading of start-up with EN raised before VDD or
VREF had settled.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The string's curvature is the floor of the drift: 0.506, 0.543 and
       0.488 % at tt, slow and fast and up to 0.562 % over the samples (CI
       run on commit 7399fd5). A continuous TC code would still leave 0.513
       to 0.522 % on every model die.
     - stretch row unmet
     - A fixed section of 68 rsil units beside 8 rhigh segments, about 19 %
       of R, at the NR end of the string. Its TC2 of about -6 ppm/K^2
       cancels the series string's +1.35. The ``rnet`` bench reads
       -0.016 ppm/K^2 for R at the centre code, and the model's block runs
       give the frequency +0.018, +0.008 and +0.099 ppm/K^2 at tt, slow and
       fast (schematic, commit 48cee57). Drift after trim is now 0.100,
       0.063 and 0.259 % at tt, slow and fast and at most 0.124 % over the
       samples (CI run on commit 87a54c4, extracted).
     - ``rnet`` bench (``tc2_centre_ppm``), ``trim`` bench
       (``freq_tc2_ppm``); rows ``drift_stretch``, ``drift_target`` and
       ``drift_target_mismatch``; ``make trim-split``.
   * - 19
     - rsil and rhigh share no centroid in the drawn network. Over the 64
       codes the offset ran from -12.7 to -33.6 um in y and from -46.6 to
       +22.0 um in x, while case 23 above claimed a shared one.
     - minor, a false claim
     - Every group is split into mirrored halves about the middle of the
       array (case 23 above). The offset is now -0.02 um in x and 0.00 um
       in y at TCR 00, TC 0, and at most 0.03 um over the 64 codes.
     - ``make layout`` prints both figures.
   * - 25
     - The drift budget's items add to 0.36 %, not 0.25 %. Quantisation
       (15 ppm/K) and the TC1 estimate (9 ppm/K) are both slope errors and
       add to 0.16 % at -40 C.
     - erodes the own row's margin
     - The own row holds 0.3 % at every corner and sample. The root sum of
       squares of the items is 0.15 %. The fast corner reads 0.259 %, the
       least margin, because the model's error moves by 0.31 % between -40
       and 85 C there (CI run on commit 87a54c4).
     - Rows ``drift_target`` and ``drift_target_mismatch``.
   * - 26
     - The two measured speed-ups of the oscillator transients give about
       218 minutes of CPU, short of 30 minutes on 8 cores.
     - minor
     - Readings at reltol 1e-3 that end at their last edge, the trim's
       readings of one step side by side, and the drawn blocks'
       configurations beside the oscillator's in CI. CI took 2680 s and 296
       minutes of CPU on commit f6e37f8, against 3460 s and 386 minutes,
       and still misses 30 minutes.
     - The CPU table and wall time that ``.ci/run`` prints;
       ``signoff/pending`` while the aim is missed.
   * - 27
     - reltol 1e-3 is not safe for a figure read as a voltage. The RAMP
       settling row holds 15 uV, and reltol 1e-3 allows 300 uV at the
       ramp's top.
     - erodes a row
     - reltol 1e-3 only in the period readings of the command benches. The
       ``osc``, ``startup``, ``rampleak`` and ``ripple`` runs and every
       block run keep 1e-4.
     - Row ``ramp_settling``; ``tests/test_sim.py``.
   * - 28
     - The model's block runs accept a false operating point. At ff with
       wcs passives the mirror run at -40 C read NR at 0.117 V and a ramp
       current falling from 152.9 to 59.8 nA across RAMP, and the trim
       drifted +3.2 % at -40 C.
     - blocks drift at that crossing
     - Every loop run and loop bench checks NR, PG and the booster outputs
       and refuses a singular matrix, the fit refuses a ramp current that
       moves more than 0.25 % or a mirror error over 4 %, and the
       procedure writes no codes for a pick predicted beyond 1 %.
     - ``tests/test_fit.py``; ``tests/test_trim.py``; ``make
       trim-crossing`` (TCR 00, TC -3 and 0.239 % of drift on commit
       74eba89, extracted).
   * - 30
     - No document says that EN must rise after VDD and VREF. A late VREF
       stops CLK after one pulse.
     - minor
     - The ports tables and the start-up row and section state the order.
     - ``doc/datasheet.md``, ``README.md``.

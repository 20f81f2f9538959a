Design review findings
======================

The plan was reviewed before any circuit existed, and a second reading of the plan
added one more case (S1). The first landing of the whole macro was reviewed in turn
(R17 to R29), the crossed corners added C1, our own jitter runs added P1, the
generator's reference model added M1, and the repeated walk run added W1. A review of
the built specification added R30 to R36, of which R31 to R33 and R35 concern the
selectable exclusion band, and the costing of the generator's logic added L1. Each serious
finding has a test or a run in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - DAC bits drawn as one instance with ``m = 2^k`` carry the kit's per-instance width
       error 2^k times, so the worst transition's DNL reaches 0.33 to 0.50 LSB sigma.
     - serious
     - Segmented DAC: 15 unary elements of 16 units and binary elements of 1, 2, 4 and 8
       units, each its own instance, thermometer decoder inside the block.
     - ``dac`` bench at 30 seeds (rows ``dac_dnl`` and ``dac_inl``); ``make
       review-element``, two 16-unit elements over 300 seeds (one element 0.176 % against
       0.184 % predicted, recorded in ``doc/design_notes.rst``).
   * - R2
     - ``.noise`` at a stage's DC switching point integrates a node with an RC of 8 to
       10 ns, and with the keeper it sits on the latch's metastable point, so it reads 6 to
       30 ps instead of about 2 ps.
     - serious
     - Per transition S_I t_r / (2 I^2), with S_I from ``.noise`` of the carrying devices
       with the node held by a DC source, and t_r and I from a transient. Bias noise adds
       coherently as D dI/I.
     - ``tests/test_jitter.py`` (0.55 ps known answer, factor of 2, band integrals);
       ``tests/test_node_resistance.py`` (a 100 fF node ramped by 100 uA with a node
       resistance of 100 kohm and then 1 Mohm: the estimate moves by 0.3 %, 250 seeded
       edges agree with it within 5 %, and the old DC-point reading grows about 3.1
       times); ``jitter`` bench; ``make jitter-calibration`` on the whole core (R29).
   * - R3
     - Reversals counted between consecutive edges of opposite polarity report one on
       every falling edge, and pairing with the latest input edge drops the delay by a
       period where D passes 10 ns.
     - serious
     - Rising edges are compared with rising edges and falling with falling, each output
       edge paired with its own input edge by count.
     - ``tests/test_edges.py`` (30 ps duty offset gives 0, a 1 ps dip gives 1, a ramp across
       10 ns gives 0, a garbled list fails); ``ramp`` bench, rows ``delay_monotonic`` and
       ``ramp_repeat`` (held stretch at code 0 within 0.03 ps).
   * - R4
     - A tail-biased differential output stage cannot sense a 0.54 V crossing at 1.08 V.
     - serious
     - Two matched inverters sense dp and dn and set and reset a symmetric latch. No tail
       current.
     - ``duty`` bench at every corner and codes 0, 128 and 255 (rows ``duty_cycle`` and
       ``duty_skew``, rising against falling delay within 20 ps).
   * - R5
     - Reset at hold_code = 200 followed by ramp either jumps (a period 3.1 % short) or
       walks at one LSB a cycle (periods 0.22 to 0.37 % off).
     - serious
     - hold_code acts only in reset, dropping ramp freezes both accumulators, and a move
       outside the profile walks at one code every 5 cycles.
     - ``logic`` bench (``tests/rtl/modgen_tb.sv``, row ``logic_bench``): ramp and
       hold_code toggled at seeded random cycles, reset at 1, 128, 200 and 255 with ramp
       high, and a reference model that turns every cycle's code into a period change
       through the reciprocal law and the bias filter, at most 10 ps a cycle (walk from
       255 at 6.0 ns: 7.78 ps). The planted fault ``walk_counter_off_by_one`` must fail
       ``logic_bench``. ``make review-walk-fine`` runs 100 cycles of the walk from 255
       on transistors on a 12.5 ps step, which reads 0.060 % on the extracted line (W1,
       R36).
   * - R6
     - A rate change at the inflection, or a quarter period of 62.5 cycles, wraps the code.
     - serious
     - rate is read only in reset, quarter periods are 500, 250, 100 and 50 cycles with
       s = s0 (500/N)^2, and the code saturates at 0 and 255.
     - ``logic`` bench (row ``logic_bench``): three periods at each rate span exactly 0
       to 255 with the unsaturated position inside the code range, every step within 1,
       2, 3 or 6 LSB, and rate changes outside reset ignored.
       ``tests/rtl/modgen_smoke.sv`` still runs the older 7 checks.
   * - R7
     - The CI estimate left out planted faults and the ramp run length.
     - serious
     - The ramp bench runs one 100-cycle rising half at 500 kHz; CPU seconds per cycle are
       measured on the whole macro and set every bench's ``minutes``.
     - The figure and the run that made it are in ``doc/design_notes.rst``. Every planted
       fault (DAC, layout, model and logic) is in the timed CI run.
   * - R8
     - The filter lags the vertex, so the ramp swing under-reads.
     - minor
     - Filter time constant of 100 to 200 ns counting the gate load, equal on both biases;
       hold at the top for 3 tau.
     - Row ``ramp_against_trim``: ramp swing within 0.3 % of the trim range at tt.
   * - R9
     - The trim residue is 2.1 %, not 1.6 %.
     - minor
     - Budget corrected.
     - The ``trim`` bench prints ``trim.residue_pct`` at every corner.
   * - R10
     - DAC compliance runs out at w = 0 to 2, slow, code 0.
     - minor
     - Headroom sized at w = 0 and code 0 with the switch counted as a saturated device.
     - Row ``dac_headroom``: smallest Vds - Vdsat of source, cascode and switch, w = 0 and
       15, codes 0 and 255.
   * - R11
     - With iref absent or late, clk_out can sit at mid-rail.
     - minor
     - The output stage holds clk_out at a rail while the line is idle or unbiased.
     - ``make review-startup``: clk_out and every output-stage node stay at a rail while
       iref is off and for 600 ns after it arrives; iout is within 1 % after 303 us
       (recorded in ``doc/design_notes.rst``).
   * - R12
     - A 5 ns flat top reads 51 %.
     - minor
     - 4.9 ns flat top in every bench.
     - ``tests/test_edges.py``: the bare source reads 50.00 % and the 5 ns top 51 %.
   * - R13
     - The EMI detector was not defined.
     - minor
     - Average power in a 100 kHz Gaussian window over whole modulation periods; the peak
       detector is printed for information.
     - ``tests/test_model.py``: an unmodulated clock reads 0.0 dB, a linear ±0.1 %
       triangle at 5.0 ns 8.25 ± 0.2 dB (8.253), the plan's bent profile 7.8 and 8.5 dB at
       4.0 and 5.0 ns, the peak detector 2.5 to 3.5 dB, a missing or garbled edge list
       fails, and a factor of 2 in the range is caught both in the spectrum and in the
       agreement figure. The ``model`` bench prints both readings (row
       ``emi_reduction``).
   * - R14
     - The jitter budget left out the reference mirror.
     - minor
     - The mirror is in the budget and in the ``.noise`` run.
     - ``jitter`` bench prints its estimate split by source, the mirror included.
   * - R15
     - The dump node sits 0.13 to 0.25 V from the output, so the switching unit injects
       20 to 41 fC.
     - minor
     - idump is held near the output's voltage at mid code by a dump diode.
     - ``make review-steps-fine`` (12.5 ps step) and ``make review-steps`` (50 ps),
       recorded in ``doc/design_notes.rst``. The dips at the code changes shrink with the
       step (window 15 to 17: 3.8 ps at 50 ps, 0.37 ps at 25 ps, 0.015 ps at 12.5 ps), and
       no window has a reversal beyond 0.1 ps at 12.5 ps (126 to 130 at 25 ps).
   * - R16
     - Bit skew at major transitions dips the delay.
     - minor
     - Segmented DAC with equal drivers, skew budget 0.2 ns.
     - The same stepping run as R15 (window 126 to 130 takes the 127 to 128 carry).
   * - R17
     - The jitter bench added the two sides of every stage in series, which makes the
       line term four times too large in variance.
     - serious
     - The line's variance is 16 (sigma_r^2 + sigma_f^2) / 4. A seeded-noise calibration
       on the whole core with 204 output edges read 1.30 to 1.33 times that formula (and
       0.7 times the series sum), and 1.28 times on the line with halved PMOS devices, so
       the bench scales the formula by 1.33.
     - ``tests/test_jitter.py`` (two equal sides of sigma give sigma/sqrt(2), a factor of
       2 and swapped arguments are caught); ``make jitter-calibration``; row
       ``jitter_line_budget``.
   * - R18
     - The PMOS ratio loop in the line bias cost 4.47 ps of jitter and no row judged its
       stability.
     - serious
     - The loop is replaced by a plain long-channel PMOS copy of iout (twice the bias
       diode). Duty and skew hold at three corners and three codes without it, so no
       feedback amplifier remains, and the loop's stability row was retired (R30).
     - ``duty`` bench, rows ``duty_cycle`` and ``duty_skew``; rows ``pmos_ratio_skew``
       and ``pmos_ratio_duty``.
   * - R19
     - Single edge times on the adaptive step move by up to 14 ps between runs, so the
       0.1 ps reversal tolerance and the 0.03 ps repeat cannot be judged.
     - serious
     - After the trim search the ramp decks run on a fixed 100 ps step at reltol 1e-4
       with truncation-error control off, the code changes fall on the grid, and a marker
       gives every cycle the same breakpoints, so held cycles and cycles with a code
       change take the same time points. A grid over part of the run and the 50 ps step
       with error control on were tried first (``doc/design_notes.rst``).
     - Rows ``ramp_repeat`` and ``delay_monotonic``; the bench prints
       ``moved_grid_cycles``.
   * - R20
     - CI took 63 minutes against the aim of 30, with the ramp and supply benches the
       longest.
     - serious
     - Supply is a 30-cycle run at 500 kHz with the 50 kHz run as ``make supply-long``;
       the ramp's rising half runs at 500 kHz.
     - The timed CI runs (49 minutes on commit 50e515d, 37 minutes on commit e469f25,
       51 and 47 minutes on commits e185b18 and 2883a20 with every planted fault, and
       58 minutes on commit 7764c71 on a slower machine, after the cuts of
       ``doc/design_notes.rst``, Cutting the CI's CPU time) and the tables of CPU minutes
       in ``doc/design_notes.rst``.
   * - R21
     - A held deck that reads edges in its first microsecond without settled filter start
       values reads a delay up to 170 ps short.
     - minor
     - Every deck that reads early edges starts its filters at the running level.
     - The ``model`` bench's held delays start settled (``macro.held_delays``), and row
       ``model_agreement`` compares them with the model: 0.42 to 1.16 % of the range.
   * - R22
     - A bench stopped on the code as signoff hands it ('255.0').
     - minor
     - The code is read as a number and refused unless it is a whole code.
     - ``tests/test_spice.py`` (whole and fractional codes).
   * - R23
     - A 20 ps grid over the whole ramp deck would take 82 to 98 minutes a corner.
     - serious
     - Rising half at 500 kHz (100 cycles) on the fixed 100 ps step, 22 to 27 CPU
       minutes a corner on the extracted line (30.0 to 36.9 in the CI run of commit
       7764c71, on a slower machine with every core taken).
     - The ramp bench's CPU minutes in the table of ``doc/design_notes.rst``.
   * - R24
     - Duty on the fixed step over 39 runs would cost about 100 CPU minutes.
     - serious
     - Duty and skew average five cycles after settled start values. At a 100 ps largest
       step the skew moved by up to 20 ps between runs, so the duty bench uses a 20 ps
       largest step (about 2 CPU minutes a run).
     - The timed CI run (duty 41.7 minutes over 19 runs, commit 50e515d).
   * - R25
     - The held stretch cannot repeat within 0.03 ps while the start-up kick settles.
     - serious
     - Start values refined by a second run, then 60 cycles of settling before the held
       stretch (90 until the settling was measured at each corner; fast is the slowest,
       0.0064 ps over the stretch after 60 cycles).
     - Row ``ramp_repeat``.
   * - R26
     - The locked loop-stability row has no source once the loop goes.
     - serious
     - The loop is gone. The row stood in ``signoff/pending`` until it was retired (R30).
     - ``signoff lock`` and ``signoff/pending``.
   * - R27
     - An output stage that reacts to one side first turns an off-centre crossing into
       duty error.
     - serious
     - The duty bench runs at slow, code 255 with the PMOS current scaled by 0.9 and
       1.1 (skew 12.16 and 0.36 ps, schematic).
     - Rows ``pmos_ratio_skew`` and ``pmos_ratio_duty``.
   * - R28
     - A walk of one code every 5 cycles reaches 0.105 % on one period.
     - minor
     - One code every 7 cycles.
     - ``logic`` bench: the walk at one code every 7 cycles from 1, 128, 200 and 255, and
       its period change at 6.0 ns against 10 ps (7.78 ps); ``make review-walk``.
   * - R29
     - A two-cell calibration weighs the keepers differently from sixteen cells.
     - minor
     - The calibration runs on the whole core.
     - ``make jitter-calibration``.
   * - C1
     - At 85 C and 1.08 V the DAC switches leave saturation on every process (-27 mV at
       slow), found by the crossed corners.
     - serious
     - The switch level comes from a PMOS and an NMOS diode in weak inversion, so it rises
       with temperature (19.4 mV at slow, 85 C, 1.08 V). The three margins add to about
       120 mV there, so 50 mV each is out of reach without a lower bias diode voltage.
     - Row ``dac_headroom_hot_low`` (pending); ``make crossed``.
   * - P1
     - The transition formula leaves out the kT/C charge that the node between each
       starving device and its open switch holds when a transition starts. At slow, 85 C,
       code 255 that node held 186 fF, which is 0.20 ps a transition at 150 uA, and the
       seeded-noise calibration leaves it out too, since it injects into the output nodes
       only. With the term the landed line read 3.05 to 3.08 ps at three points against
       3.0 ps.
     - serious
     - The jitter bench reads both stack nodes' capacitance at their hold bias and adds
       kT C / I^2 a transition. The PMOS starving devices were halved (40/0.5 um), which
       raises their overdrive and holds 102 fF on ptop.
     - ``tests/test_jitter.py`` (known answer of the sampled charge, bad arguments);
       ``jitter`` bench prints ``stack_ps``; rows ``jitter``, ``jitter_each_corner`` and
       ``jitter_high_supply``.
   * - M1
     - The logic bench's bound of 10 ps a cycle is below what the 50 kHz profile itself
       makes with a 100 ns filter. The code's 1-LSB steps add ripple to the smooth peak of
       9.18 ps, and the reference model read 10.34 ps at 5.0 ns (the plan quotes 0.103 %
       for the same case).
     - minor
     - The reference model takes the line's own lag from the DAC current to the starving
       gates, which the ``model`` bench's AC runs put at 138 to 201 ns over corners and
       codes 0, 128 and 255 (its smallest, fast, code 0, NMOS side). The bound holds from
       about 133 ns up, so the margin is small. The trimmed range is the trim target, 5.0
       ns; a die at the trimmed row's 5.25 ns limit would read about 10.45 ps.
     - ``logic`` bench: ``profile_period_ps`` 9.953 ps at 138 ns; the ``model`` bench
       prints the profile's largest period change at each corner's own time constant
       (``profile_period_ps``, 9.77 to 9.87 ps).
   * - W1
     - On transistors the walk from code 255 moves single periods by up to 0.125 %
       (extracted line) and 0.108 % (schematic), against the 0.1 % spread and the
       reference model's 7.78 ps. The delay falls unevenly over the code steps, and the
       rise and fall skew swings by ±17 ps, both with a period of about three codes.
     - minor
     - None needed. It was the 100 ps step's own error (R36): on a 12.5 ps step the same
       walk reads 0.060 %, the delay falls smoothly and the skew stays within 3 ps of its
       held value.
     - ``make review-walk-fine`` (recorded in ``doc/design_notes.rst``); closed.
   * - S1
     - By the plan's own formula the line alone gives about 3.1 ps at slow, 85 C, code
       255 (100 fF a node, Vov 0.25 V, 96 uA), and 3.7 ps with the biases and buffers,
       against 3.0 ps.
     - serious
     - The line was built with more node capacitance and current than the plan's 100 fF
       and 96 uA (about 180 fF a node). The trim loop was removed (R18), the estimator
       corrected (R17), the stack charge added (P1) and the PMOS starving devices halved.
       At slow, 85 C, code 255, trimmed, the estimate is 2.46 ps with a line term of
       2.01 ps (jitter bench, extracted line). The line term stays above the plan's
       1.8 ps, because the 0.55 V limit on the bias diode keeps the NMOS starving
       overdrive low and the supply limit stops more current, and fast at 85 C reads
       3.0045 ps.
     - ``jitter`` bench at slow, 85 C, code 255: rows ``jitter``, ``jitter_line_budget``
       (line term against the plan's 1.8 ps) and ``jitter_bias_budget`` (bias terms against
       1.8 ps), each in ``signoff/pending`` with its figure; ``supply`` bench (rows
       ``supply_current`` and ``supply_each_corner``) for the current that a fix would add.
   * - R30
     - The locked loop-stability row had no loop to judge, so it stood in
       ``signoff/pending`` with no source and would have held every release.
     - minor
     - The row is retired from the locked limits, and its pending row is gone.
     - ``signoff lock`` (PASS) and ``signoff/pending``.
   * - R31
     - Skipping the band in the first accumulator leaves the band's lines 3 to 6 dB below
       the largest line, because the 5th harmonic's modulation index is only about 10
       and a notch is an interference of sidebands, not a gap in dwell time.
     - serious
     - Profiles 2 to 4 are tables that ``design/profiles.py`` designs against the model
       for the lines inside each band. The triangle reads 0 to 1.8 dB in every band; the
       designed tables read 13.3 dB at worst in bands A and C and 24.6 dB in band B
       (design corners, 4.0 to 6.0 ns).
     - Rows ``band_notch`` (10 dB) and ``band_notch_stretch`` (20 dB) from the ``model``
       bench at every corner; ``tests/test_profiles.py`` reads known notches, a line on
       a band edge, a band outside the spread and garbled spectra and tables.
   * - R32
     - A notch designed at one range is lost over supply and temperature (6 dB at 0.9 and
       16 dB at 1.2 times the range), and band edges that scale with the range would
       move past a victim at a fixed frequency.
     - serious
     - Bands fixed in frequency at the 5th harmonic (A -250 to -100 kHz, B -75 to
       +75 kHz, C +100 to +250 kHz). Each table is designed over 4.0 to 6.0 ns and the
       three corners' laws and filter lags, and chosen on its worst notch from 4.0 to
       6.0 ns in steps of 0.25 ns and at each corner's own range.
     - ``band_notch`` at each corner's own range and at 4.0 and 6.0 ns;
       ``band_notch_mismatch`` with the DAC under 10 seeded mismatch samples at tt (the
       ``band`` bench); ``doc/notch_vs_range.png``.
   * - R33
     - The transistors leave the fitted reciprocal law by about 1 % of the range, which
       fills a deep notch, and a 3 % agreement of edges cannot judge a notch.
     - serious
     - The model carries the departure from the law through held delays at 13 codes of
       the core on the fixed step (17 with the four compare codes), and the profiles are
       designed against it. The held runs were made settled enough for this (start
       values refined on the fixed step). What the spline cannot carry, about 0.4 % of
       the range between the unary elements' codes, stays in ``model_agreement``.
     - ``model_agreement`` at four codes between the knots; ``profile_on_transistors``
       (band B at 500 kHz on the core against the model); ``make band-long`` (one
       50 kHz period of band B on the extracted core, band lines from the transistor
       edges), recorded in ``doc/design_notes.rst``.
   * - R35
     - The flat profile cannot bind 8 dB within ±0.1 %: 8 dB at 4.0 ns needs about
       8 ps a cycle, and the 10 ps bound at 5.0 ns leaves about 7.2 ps once the code's
       steps are counted.
     - serious for the plan
     - The flat profile's row is a stretch row, and the design holds the bound as a hard
       limit on the generator's integers.
     - ``flat_profile_reduction`` (stretch) from the ``model`` bench: 7.94 dB at worst
       over the design corners; starts that reached 8.3 dB broke the bound at slow.
   * - R34
     - ``ramp`` was sampled straight into the profile logic, and slope and position were
       cleared only in reset. A change caught at the sampling edge could add one slope
       step, after which the position climbs about 2 LSB a period and clips at 255
       within about 2.5 ms.
     - serious
     - ``ramp`` passes a two-flop synchroniser cleared with the reset, and slope,
       position, segment counters, quarter and code are loaded with their lower-vertex
       values at every lower vertex, so an upset lasts one modulation period at most.
       A ramp change now acts two clock edges later; ramp held high through reset
       takes no extra cycle.
     - ``logic`` bench (row ``logic_bench``): four single-cycle slope-bit flips at
       three rates, each of which must leave the reference model and match it again
       exactly from the next lower vertex, and ramp changes 0.1 ns either side of an
       edge, which must act at exactly edge N + 2 or N + 3. Without the vertex load the
       bench counts 10,206 failures, with a one-flop synchroniser 3,763.
   * - R36
     - W1's walk read 0.125 % on the ramp bench's 100 ps step, while the code-step runs
       had shown the step's own error at a code change falling from 3.8 ps at 50 ps to
       0.015 ps at 12.5 ps.
     - serious
     - The walk was run again on a 12.5 ps step with start values taken at that step.
       Its largest single period is 0.0604 % (6.04 ps) against 0.125 %, below the
       reference model's 6.65 ps for this die's 5.13 ns range, with a mean of -0.041 %
       and held periods within 0.0017 %. The walk therefore needs no slowing, and W1 is
       closed as the step's error.
     - ``make review-walk-fine`` (tt, word 8, extracted line, 78.8 CPU minutes),
       recorded in ``doc/design_notes.rst``.
   * - L1
     - The supply row left out the generator, whose flip-flops and clock tree drew 1.17 mA
       at tt.
     - serious
     - Pair-wise accumulator on gated clocks, buf_2 tree.
     - ``supply`` bench (rows ``supply_current``, ``supply_each_corner``).

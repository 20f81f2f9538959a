porspread datasheet
===================

porspread is a spread-spectrum clock modulator hard macro on IHP SG13G2. It takes a clean
100 MHz clock and gives back a copy whose period follows a 50 kHz triangle of about
±0.1 %, centred, which lowers that copy's 5th-harmonic emission peak by at least 5 dB in a
100 kHz resolution bandwidth. It is meant for the clock that a chip drives to board
peripherals. A reference that must stay within ±100 ppm, such as a SerDes reference, must
not be taken from it.

Every output edge is its own input edge plus a delay. A 16-cell differential
current-starved delay line sets that delay, and an 8-bit current DAC sets the line's
starving current. The generator (``modgen``) steps the DAC code once a cycle along a
parabola, so the delay follows the integral of a triangle and the output frequency follows
the triangle. The mean output frequency equals the input's exactly, and random jitter does
not accumulate from cycle to cycle as it does in a PLL.

.. image:: delay_vs_code.png

The delay rises with the code as the reciprocal of the starving current, so its step is
about four times larger at code 255 than at code 0. The generator's parabola is not
corrected for this, so the frequency profile is a triangle bent by the reciprocal law.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - clk_in
     - in
     - vddd
     - 100 MHz reference clock, 50 % duty
   * - clk_out
     - out
     - vdd
     - spread clock to the clock-tree root (rated load: one sg13g2_buf_16 and 100 fF)
   * - iref
     - in
     - vdd
     - 10 uA reference current drawn out of the pin
   * - trim[3:0]
     - in
     - vddd
     - spread-depth trim word, static after production trim
   * - ramp
     - in
     - vddd
     - 1 modulates, 0 freezes the code where it is (asynchronous, synchronised by two flops)
   * - hold_code[7:0]
     - in
     - vddd
     - code that the line holds while rst_n is low
   * - rate[1:0]
     - in
     - vddd
     - modulation rate, read while rst_n is low: 0 is 50 kHz, 1 is 100 kHz, 2 is 250 kHz,
       3 is 500 kHz
   * - rst_n
     - in
     - vddd
     - asynchronous reset of the generator, released on the clock
   * - profile[2:0]
     - in
     - vddd
     - modulation profile: 0 is the triangle, 1 flat, 2 to 4 exclusion band A, B or C, and
       5 to 7 play the triangle (asynchronous, synchronised by two flops, taken at the next
       lower vertex, or at once while rst_n is low)
   * - vdd, vss
     - supply
     -
     - analog supply
   * - vddd
     - supply
     -
     - logic supply

Operating conditions
--------------------

Both supplies run from 1.08 to 1.32 V, and the junction temperature from 0 to 85 C. The
macro draws its bias from iref alone. It needs no calibration at power-up beyond the
trim word, which is found once in production.

The supply current in ramp mode at 50 kHz is the analog core's (vdd, and the core's own
part of vddd) plus the generator's (vddd). The table gives the ``supply`` bench's figures
at the trimmed word, with clk_out driving one sg13g2_buf_16 and 100 fF (CI run of commit 994d711,
extracted line and schematic core). The generator's part is its netlist after clock-tree
synthesis in the kit's stock flow, simulated over one modulation period and costed with
the kit's cell library at the corner's supply (typical at 1.2 V and 25 C, slow at 1.08 V
and 125 C, fast at 1.32 V and -40 C, the kit's libraries nearest the corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - Analog core
     - Generator
     - Total
   * - tt, 1.2 V, 27 C
     - 1.432 mA
     - 0.441 mA
     - 1.873 mA
   * - slow, 1.08 V, 0 C
     - 1.295 mA
     - 0.389 mA
     - 1.684 mA
   * - fast, 1.32 V, 85 C
     - 1.645 mA
     - 0.503 mA
     - 2.148 mA

The specification's 2 mA holds at typical. At the fast corner the macro draws 2.148 mA,
over the 2 mA that the project holds at every corner (``signoff/pending``).

Operation
---------

While rst_n is low the generator shows hold_code on the DAC, so the line holds a fixed
delay, and reads rate and profile. After rst_n rises and ramp is high, the generator
starts its profile at the lower vertex (code 0), taking its first step on the third rising
clock edge. If hold_code was not 0, it first walks the code down to 0 at one code every 7
cycles. Through the bias filter the walk keeps every period within 0.1 % of the input's in
the generator's reference model (7.78 ps at a 6.0 ns range, ``logic`` bench). On the
extracted line at tt the walk's largest single period is 0.060 % (``make
review-walk-fine``, 12.5 ps step). At 50 kHz the code then moves by at most one LSB a
cycle and spans exactly 0 to 255 in each half period. Dropping ramp freezes the code and
both accumulators, and raising it again continues the profile from where it stopped. rate
is read only in reset, because changing it mid-profile would break the parabola. The three
faster rates exist for testing (the ramp bench uses 500 kHz).

ramp may change at any time, because it passes a two-flop synchroniser before any logic
sees it. A change made ahead of rising edge N takes effect at edge N + 2, and one made
just after edge N at edge N + 3. For example, ramp dropped 0.1 ns before edge N still
lets edges N and N + 1 step the code, and edge N + 2 is the first to hold it. The
synchroniser is cleared with rst_n and fills on the same edges as the reset's own, so
ramp held high through reset costs no extra cycle at release.

At every lower vertex the generator loads its slope, position, quarter, segment counters
and step with their start values instead of summing them. A healthy profile reaches
exactly these values there, so the codes are the same as without the load. The load matters after an upset of that state, such as a flipped slope bit,
which would otherwise stay in the slope for good and make the code drift off the profile
until it clips. With the load the profile is back on its reference from the next lower
vertex, at most one period (20 us at 50 kHz) later. The ``logic`` bench checks this by
flipping one slope bit for one cycle.

The line's bias filter smooths each code step. Its lag from the DAC current to the
starving gates is 138 to 201 ns over corners and codes 0, 128 and 255 (``model`` bench
AC runs, extracted line, recorded in ``doc/design_notes.rst``).

Profiles
~~~~~~~~

The profile pins choose the shape of the frequency profile. Profile 0 is the triangle
described above, and 5 to 7 play it too. Profiles 1 to 4 (flat, and exclusion bands A, B
and C) are tables that ``design/profiles.py`` writes into ``rtl/modgen_profiles.svh``. A
table splits the period into K equal segments, where K divides 200, and gives each
segment a step at 50 kHz in units of 2^-20 code per cycle squared. In every cycle but the
lower vertex the generator adds the slope to the position, and the segment's step, scaled
by (500/N)^2 like the triangle's, to the slope. The code is the position's top bits
saturated at 0 and 255, as for the triangle. With K = 50 a segment lasts 40 cycles at
50 kHz and 4 cycles at 500 kHz, and the designed steps are multiples of 16. To save clock
power the accumulators take two cycles' sums at a time on a gated clock, and the first
cycle's code comes from the same sums, so the code is exactly what a one-cycle
accumulator gives. Segments and quarters must therefore end on pair boundaries: K is even
and divides 200 into segments of an even length, and where K is no multiple of 4, so that
a quarter ends half-way through a segment, a segment at 500 kHz lasts a multiple of 4
cycles. The slope
register holds 32 codes a cycle and the position 8192 codes, well beyond a designed
profile's 2 codes a cycle at 50 kHz (20 at 500 kHz), so neither wraps within a period.

The generator reads profile in reset like rate, and plays that profile from the first
lower vertex. Outside reset, profile passes a two-flop synchroniser cleared with rst_n,
and a value is accepted only when two successive synchronised samples agree, so a
one-cycle glitch or a word caught while its bits change is never taken. A value set
ahead of rising edge N is accepted at edge N + 3, and one set just after edge N at
N + 4. The accepted profile starts at the next lower vertex, where every profile starts
and ends at code 0 with zero slope, so a change makes no step in the code. A value
accepted on the vertex's own edge waits for the vertex a period later. The ``logic``
bench checks all 64 changes between the eight pin values, a one-cycle glitch of each bit,
and changes placed 0.1 ns either side of a clock edge.

Trim
~~~~

The spread depth is the line's delay range, D(255) - D(0), which must be 5.0 ns within
5 % for a ±0.1 % spread at 50 kHz. It scales with (24 + w)/32 for trim word w, so words 0 to
15 cover untrimmed ranges from 4.1 to 6.7 ns. The production procedure holds the code at
1.2 V and 27 C and does the following:

1. Hold the code at 0 and at 255 with word 8. At each code, let the clock run until the
   line's own bias has settled (about 1 us, see Start-up), then read the delay of two
   successive rising edges. The first edges after a clock start or a code change read a
   shorter range. The difference of the two codes' delays is R8.
2. Predict w* = round(32 × 5.0 ns / R8 - 24), limited to 0 to 15.
3. Measure the range at w* and its two neighbours, and keep the measured word (word 8
   included) nearest 5.0 ns.

The step between words is 1/(24 + w) of the range, so the trimmed range is within 2.1 %
of 5.0 ns. With the word held, the range stays within 20 % of 5.0 ns over supply and
temperature (row ``delay_range_held``).

Start-up
~~~~~~~~

clk_out stays at a rail while the line is idle or has no bias, so it never toggles at
mid-rail. The DAC's gate filter is the slowest pole of the bias, and the output delay is
within about 1 % of its trimmed value about 300 us after iref arrives (``make
review-startup``, tt, extracted line, recorded in ``doc/design_notes.rst``). The line's
own filter settles in about 1 us after the clock starts.

Spectrum
--------

.. image:: spectrum.png

The EMI figure is the largest average power at the 5th harmonic in a 100 kHz Gaussian
resolution bandwidth over whole modulation periods, against the unmodulated clock's
harmonic. The model gives it with each corner's parameters at the smallest range that the
held row allows (4.0 ns), where the reduction is 7.773 to 7.777 dB at every corner (CI
run of commit 7764c71), and 8.3 to 8.9 dB at the dies' own held ranges (``model`` bench
runs recorded in ``doc/design_notes.rst``). A swept peak detector reads about 2.5 dB at 4.0 ns, since it
catches the instant the modulated clock sweeps through the filter.

.. image:: ramp_delay.png

The ramp bench runs the whole macro with the generator at 500 kHz on the extracted line
(tt, CI run of commit 7764c71): a stretch held at code 0, the rising half of the
profile, and a hold at code 255.

Profiles and exclusion bands
----------------------------

.. image:: profile_spectra.png

A band profile keeps the 5th harmonic's lines inside one band well below the largest line
of the spread, so a receiver tuned inside the band sees less of the clock than the
triangle would give it. The bands are fixed in frequency around 500 MHz: A from -250 to
-100 kHz, B from -75 to +75 kHz and C from +100 to +250 kHz. The notch is the largest line
inside the band against the largest line of the spread. A band profile spreads its power
less evenly than the triangle, so it gives up about 2.5 dB of reduction at 4.0 ns. The
flat profile aims at the lowest average reading in the 100 kHz bandwidth instead.

The table gives the model's figures with each corner's parameters (``model`` bench, CI run
of commit a571c7e, extracted line). The reduction is taken at 4.0 ns, the notch at the
corner's own held range and at 4.0 and 6.0 ns, and the period change at 5.0 ns with the
corner's filter lag.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - triangle: reduction at 4.0 ns (dB)
     - 7.686
     - 7.900
     - 7.605
   * - flat: reduction at 4.0 ns (dB)
     - 8.042
     - 7.939
     - 7.929
   * - band A: reduction at 4.0 ns (dB)
     - 5.586
     - 5.388
     - 5.469
   * - band B: reduction at 4.0 ns (dB)
     - 5.372
     - 5.326
     - 5.406
   * - band C: reduction at 4.0 ns (dB)
     - 5.585
     - 5.378
     - 5.464
   * - band A: notch at own range (dB)
     - 17.18
     - 17.47
     - 13.25
   * - band A: notch at 4.0 ns (dB)
     - 14.11
     - 14.20
     - 14.00
   * - band A: notch at 6.0 ns (dB)
     - 13.63
     - 13.59
     - 13.24
   * - band B: notch at own range (dB)
     - 24.53
     - 24.86
     - 28.76
   * - band B: notch at 4.0 ns (dB)
     - 27.16
     - 25.60
     - 24.85
   * - band B: notch at 6.0 ns (dB)
     - 24.85
     - 25.14
     - 24.77
   * - band C: notch at own range (dB)
     - 16.71
     - 18.56
     - 13.32
   * - band C: notch at 4.0 ns (dB)
     - 14.54
     - 14.59
     - 14.43
   * - band C: notch at 6.0 ns (dB)
     - 13.78
     - 13.80
     - 13.41
   * - triangle: largest period change at 5.0 ns (ps)
     - 10.112
     - 10.278
     - 10.202
   * - flat: largest period change at 5.0 ns (ps)
     - 9.536
     - 9.587
     - 9.429
   * - band A: largest period change at 5.0 ns (ps)
     - 9.451
     - 9.535
     - 9.326
   * - band B: largest period change at 5.0 ns (ps)
     - 9.419
     - 9.620
     - 9.657
   * - band C: largest period change at 5.0 ns (ps)
     - 9.537
     - 9.451
     - 9.362
   * - own range (ns)
     - 4.9791
     - 4.7367
     - 5.7784

.. image:: notch_vs_range.png

The notch depends on the range, because it is an interference of the sidebands and not a
gap in the spread, so each table was designed over 4.0 to 6.0 ns with the three corners'
laws and filter lags. Band B keeps more than 24 dB over the whole span and bands A and C more
than 13 dB, so the 10 dB row holds with margin and the 20 dB stretch row only for band B. With the DAC under 10 fixed-seed mismatch samples at tt
the worst notch at 4.0, 5.0 and 6.0 ns reads 13.83 to 13.87 dB over the samples (``band`` bench, same run).
On the transistors, band B at 500 kHz follows the model within 1.951 % of the range
over one period (``ramp`` bench at tt, extracted line, same run). One full 50 kHz period on
the transistors (``make band-long``) has not been run to its end yet.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - delay line (16 cells, dummies, bias filters, MIM capacitors)
     - 60,959 um2
     - drawn (``make layout``), ``signoff/delay_line.toml`` (CI run of commit 7764c71)
   * - generator (``modgen``) with the profile tables, 2776 cells
     - 29,020 um2 of cells at 42.3 % utilisation
     - routed by ``benches/flow.py`` (flow bench run on commit 483fe53)
   * - input buffer, reference mirror, DAC, output stage
     - not drawn
     - schematic

.. image:: delay_line.png

Figures
-------

Every row of the specification and the project's own rows, with the verdict and the
source of each figure. Rows marked pending are listed with their reasons and best figures
in ``signoff/pending``.

.. include:: results.rst

Design notes
============

Each design failure met while building the macro is kept here with its cause and fix.
Figures come from block-level schematic runs of the block named, with ideal sources around
it, unless a section says otherwise.

Simulation time
---------------

A 10 ns cycle of the whole core (about 1000 PSP devices) costs about 25 CPU seconds at
reltol 1e-4, because an edge is moving somewhere in the line at every moment and the step
stays near 15 ps. With reltol 1e-3, trtol 30 and a 100 ps largest step it costs about 8 s,
and a held delay moves by 12 to 19 ps, which the differences that the benches report
mostly cancel. Both figures come from the duty deck at tt, code 128, over 40 ns, run five
at a time on one thread each. The plan had assumed 2.4 to 3.2 s a cycle, so the ramp run
(8 short trim runs, then 332 cycles) takes about 50 minutes and the configuration sets
``patience = 2``. A 256-code DC sweep of the DAC needs gmin stepping at every code (about
5 s a point, over 20 minutes a sample), so the ``dac`` bench solves 21 operating points and
builds the other codes by superposition of the measured element currents. It prints how
far superposition misses at code 255 (``dac.superposition_lsb``).

Delay line
----------

Range too small
  The first cut gave 4.0 ns of range at tt. The starving current was too high for a node
  of about 180 fF. The starving ratio was lowered to 2.0 (each starving device is twice
  the bias diode) and the node capacitor retuned, which gives 5.07 ns at tt, w = 8.

Bias diode too high
  An 18 um diode sat at 0.557 V at slow, 0 C and 212 uA, which leaves the DAC stack short
  of headroom. It was widened to 24 um, which gives 0.530 V.

PMOS starving device in triode
  With 4 um switches the PMOS starving device left saturation at slow, code 0, and the
  PMOS current was 20 % low. Both switches are now about 8 um.

Rising and falling edges apart with a plain PMOS copy
  A plain NMOS copy into a PMOS diode let the PMOS to NMOS current ratio move from 0.90 to
  1.12 over corners and codes, because of channel-length modulation at low overdrive, and
  the rising and falling delays spread over about 95 ps. The PMOS diode current is now
  trimmed by a slow loop: a quarter-size copy of one starved inverter, its switch gates at
  1/8 and 7/8 of vdd as in mid-transition, is held at vdd/2 by a differential pair that
  steers a quarter of iout into the PMOS diode. With the copy's switches fully on, rise
  minus fall was -27 to -90 ps because the PMOS switch still limited the current, so the
  switches were made equal in width. At slow the loop first saturated (tail at 0.1 V, PMOS
  filter at 273 ns) until the pair was widened to 16 um and the tail set to 1/4 of iout.
  The loop is a feedback amplifier, and its stability is so far shown only as an AC
  response with no peaking, not as a loop-gain run.

Bias kick when the clock starts
  When the line starts switching, the filtered starving gates jump and then creep back
  over several filter time constants, which moves the delay by about 600 ps over 400 ns.
  A short run from the operating point therefore reads a wrong delay. The benches measure
  the kick in a two-cycle run (three cycles and a check run for the ramp decks) and start
  the filter capacitors offset by it, so the gates sit at their running level from the
  first cycles on (``porspread/macro.py``).

Jitter above its limit
  The line's own estimate is 3.7 ps at slow, 85 C, code 255 (0.56 ps a falling and
  0.73 ps a rising transition), against 3.0 ps for the whole macro. The 0.55 V limit on
  the bias diode keeps the starving devices at low overdrive, and the PMOS starving device
  (80 um, wide for headroom at slow) is 1.8 times noisier than the NMOS one. A 40 um PMOS
  cut its noise by 23 % but failed headroom at slow, code 0. Reaching the limit needs
  about 2.5 times the current and capacitance together, or a higher PMOS overdrive with a
  wider switch. The loop's noise and the estimator were the larger part of it (below).

Trim loop replaced by a plain copy
  The loop above was a feedback amplifier whose noise made 4.47 ps of the 5.81 ps jitter
  estimate at slow, 85 C, code 255 (jitter bench, CI run of commit 7c1b9d0). Each input
  edge passes eight NMOS-driven and eight PMOS-driven transitions on each side, and at
  every stage one side rises while the other falls, so the PMOS to NMOS ratio moves both
  output edges alike as long as the output stage times each edge from both sides. The
  PMOS bias is now an NMOS copy of iout into a long PMOS diode. At tt, 27 C, code 128 the
  PMOS starving current is 237.0 uA against 236.2 uA on the NMOS side. The filter time
  constants are 136 to 177 ns (NMOS) and 134 to 178 ns (PMOS) at codes 0 and 255 at every
  corner, within 5 % of each other (AC runs, schematic). Duty and skew hold without the
  loop (``duty`` bench, schematic, 20 ps step):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 0
       - Code 128
       - Code 255
     * - tt
       - 49.946 %, 5.32 ps
       - 49.938 %, 6.15 ps
       - 49.918 %, 7.55 ps
     * - slow
       - 49.922 %, 7.71 ps
       - 49.936 %, 6.32 ps
       - 49.940 %, 5.66 ps
     * - fast
       - 49.938 %, 5.92 ps
       - 49.930 %, 6.71 ps
       - 49.890 %, 9.74 ps

  With the PMOS current scaled by 0.9 and 1.1 in the bench's own copy of the netlist, at
  slow, code 255, the skew is 12.16 and 0.36 ps and the duty 49.875 and 49.993 %. At slow,
  code 255 the dp and dn crossing is balanced to 0.1 ps, so the skew that is left comes
  from the output stage. Under mismatch (tt, code 255, 10 seeds) the duty spans 49.602 to
  50.492 %, and the skew reaches 49.9 ps, which no row gates.

Skew too noisy on a 100 ps step
  On a 100 ps largest step the skew of one corner and code moved by up to 20 ps between
  runs that differed only in the bias network (slow, code 128 read 23.61 ps and then
  6.78 ps). On a 20 ps step repeated runs gave identical figures, so the duty bench uses
  it, at about 110 CPU seconds a run.

Jitter
  The line term now takes the mean of a stage's two sides, 16 (sigma_r^2 + sigma_f^2) / 4.
  A calibration on the whole core at slow, 85 C, code 255 (``make jitter-calibration``)
  injects seeded noise currents, 900 times the carriers' ``.noise`` density, into all 32
  line nodes and compares 204 output edges with a noiseless twin run. It read 2.331 ps
  against 1.799 ps by the formula (ratio 1.30; 1.33 on the earlier bias), with a mean
  shift of -0.03 ps and rising and falling edges uncorrelated. The series sum reads about
  1.5 times high. Neither the current at the real crossing bias nor a ramp window from 1 %
  of the swing explains the rest, and the cause is not found, so the bench scales the
  formula by the measured 1.33. The calibration took about 3,500 CPU seconds. On the
  line with halved PMOS devices (below) it read 2.134 ps against 1.670 ps (ratio 1.28,
  mean shift -0.29 ps, 3,531 CPU seconds), and the bench keeps the larger factor.

  The known-answer test of the node resistance (``tests/test_node_resistance.py``) ramps
  100 fF by 100 uA through mid-rail with a node resistance of 100 kohm and of 1 Mohm. The
  bench's estimate moves by 0.3 % (0.5454 and 0.5471 ps), 250 seeded-noise edges agree
  with it within 5 % (0.5544 and 0.5717 ps), and ``.noise`` of the resting node, the
  method that R2 replaced, grows from 1.59 to 5.00 ps. The test costs about 4 CPU
  seconds.

  The bias term is one ``.noise`` run on an edge-time probe, D/2 (s_n v(nstarve) - s_p
  v(pstarve)), so a source that reaches both gates adds with its sign. The largest
  contributors are the bias diode's flicker noise, then the PMOS diode, then the two
  filter resistors. The kit's rppd model makes thermal, flicker and end-resistance noise
  (a 4 kohm rppd on 1 pF gave 64.25 uV against kT/C's 64.37 uV). With the loop removed
  the line bias gave 1.49 ps and slow, 0 C read 3.05 ps in all. Doubling the copy device
  and the filter capacitors brought the line bias to 1.28 ps. The buffers' term holds each
  buffer node at mid-rail with its inputs where the transient had them at the crossing,
  and the output stage's sense node dominates it.

  At code 255 (jitter bench, schematic) the estimate was then 2.865 ps at slow, 85 C (line
  2.386 ps, line bias 1.281 ps, DAC 0.755 ps, mirror 0.351 ps, buffers 0.421 ps), 2.954 ps
  at slow, 0 C, 2.761 ps at tt and 2.891 ps at fast. The line term stayed above its 1.8 ps
  budget, which needs a change to the line cells themselves.

Jitter transient started at the resting bias
  The bench's 30 ns transient started from the operating point, so the starving gates
  still carried the start-up kick while the ramp times were read. It now starts from the
  settled filter values of the other held benches (``macro.settled_start``). At slow,
  85 C, code 255 (schematic) the line delay moved from 11.97 to 11.49 ns and the estimate
  from 2.97 to 2.93 ps. Without the kick the delays are longer, and on the extracted line
  at slow, 0 C, code 255 the 30 ns run no longer held two falling output edges, so the
  bench failed there. It now runs 40 ns.

Charge held on the stack nodes
  The transition formula counts the noise that the carrying devices pass during the ramp.
  Before a transition, though, the starving device holds the node between itself and its
  open switch (ptop or nbottom) at the rail through its channel, so that node carries a
  kT/C charge, and the charge goes to the output when the switch closes. On the line as it
  stood each of these nodes held about 186 fF at slow, 85 C (admittance of one inverter at
  its hold bias at 100 MHz), half of it the starving device's channel, which is 0.20 ps
  a transition at 150 uA against about 0.65 ps from the formula. The seeded-noise
  calibration injects noise into the 32 output nodes only, so it leaves this term out as
  well. The bench now reads both stack nodes' capacitance and adds
  16 (kT C_p / I_p^2 + kT C_n / I_n^2) / 4 to the line's variance (``stack_ps``). With it
  the line as it stood read 2.98 ps at slow, 85 C, 3.05 ps at fast, 85 C, 3.07 ps at
  slow, 0 C and 3.08 ps at slow, 85 C, 1.32 V (code 255, schematic), all but the first
  over the 3.0 ps limit.

Line budget, three attempts
  The line's own term has a budget of 1.8 ps (row ``jitter_line_budget``). The NMOS
  starving overdrive cannot rise, because the bias diode's voltage is the DAC's output
  and the DAC has no headroom left for it. Each attempt below kept the line's range at
  word 8 equal to the old line's (4.47 ns at tt, ``line`` bench, schematic) by retuning
  the load capacitors, because a smaller range would be trimmed to a lower current and
  longer delays. Figures are from the jitter bench at code 255 on the schematic, with the
  stack term.

  .. list-table::
     :header-rows: 1

     * - Line
       - Line term, slow and fast at 85 C
       - Largest jitter row
       - Remark
     * - PMOS starving devices 80/0.5 um (as landed)
       - 2.50, 2.58 ps
       - 3.08 ps (slow, 1.32 V)
       - ptop 186 fF, PMOS gm/I 9.6 /V
     * - 1. PMOS devices 80/1 um, loads 9.05 um, Rp 1.8 kohm
       - 2.42, 2.53 ps
       - 2.95 ps (fast)
       - gm/I 7.3 /V, but ptop 357 fF and a faster rise by charge sharing
     * - 2. PMOS devices 40/0.5 um, diode 37 um, loads 8.55 um, Rp 3.0 kohm
       - 2.26, 2.34 ps
       - 2.85 ps (slow, 1.32 V)
       - gm/I 6.8 /V, ptop 102 fF; kept
     * - 3. As 2, every line device and load 1.5 times
       - 1.86, 1.92 ps
       - 2.50 ps
       - supply 2.08 mA at fast against 2 mA (``supply`` bench)

  Attempt 2 is the line now. Its duty and skew hold (``duty`` bench, schematic: 49.882 to
  49.935 %, skew 6.3 to 11.2 ps at codes 0 and 255 at every corner; ``pmos_ratio`` 12.46
  and 1.47 ps at 0.9 and 1.1), the two filter time constants match within 6 % at every
  corner (93 to 132 ns, AC runs of the line with static inputs), and the PMOS current is
  0.93 to 1.09 times the NMOS current over corners and codes. Reaching 1.8 ps needs about
  1.7 times the current and capacitance of attempt 2, which the supply limit does not
  allow, so the row stays in ``signoff/pending``.

Jitter at the die's own trim word
  The bench held every die at trim word 8. A die is always trimmed, though, and the trim
  sets its range to 5.0 ns at 1.2 V and 27 C, so a die whose range at word 8 is short runs
  at a lower current and longer delays. The bench now runs the production trim search
  first (``macro.trim_search``, as the ramp bench does) and estimates at the word it picks.
  On the extracted line at 85 C and code 255 that is word 4 at slow (2.46 ps, line term
  2.01 ps), word 7 at tt (2.67 ps) and word 9 at fast (3.0045 ps, line 2.47 ps, bias
  1.69 ps), against 2.86, 2.76 and 2.91 ps at word 8. The fast die's capacitors are the
  smallest, so the trim lowers its current most. The search adds about four held ranges,
  some 4 CPU minutes, to each run. The fast figure misses the project's row
  ``jitter_each_corner`` by 0.0045 ps, which is well inside the calibration's own
  uncertainty: with the factor measured on this line (1.28 instead of the 1.33 kept) it
  would read 2.93 ps. The row stays in ``signoff/pending`` with that figure. A bias diode
  of four times the area (48/2 um), which would quarter its flicker noise, moved the
  current ratio to the starving devices so far that the trim chose word 1, and it was not
  pursued, because the bias diode's voltage also sets the DAC's headroom. The attempts on
  this row are those of the table above (its largest row at word 8 went from 3.08 ps to
  2.95 and 2.85 ps, and to 2.50 ps at a supply current over the limit) and this one. The
  CI run of commit e469f25 gave the same figures at every corner.

DAC
---

Dump switches short of headroom at full code
  At slow, trim word 0, code 255 the dump switches had 36.2 mV of Vds - Vdsat against
  the 50 mV of ``dac_headroom`` (``dac`` bench, schematic, CI run of commit 3e7b77d). The
  dump diode was a third of the line's bias diode, which matches the output's voltage at
  code 128, but at code 255 it carries all 255 steered units and sits higher. It is now
  half the bias diode (12/1 um), so at code 255 it carries the units that the output
  carries at code 0 and sits where the output does then. The dac bench at slow now gives
  58.2 mV, limited by the cascode. At code 128 idump now sits 34 mV below iout at tt and
  33 mV at slow (operating points, schematic), where the one-third diode matched exactly.

Switches in triode when hot
  The crossed corners (``make crossed``) showed the DAC switches out of saturation at
  85 C and 1.08 V: -14.7 mV at fast, 1.08 V and -12.7 mV with slow passives there
  (``dac`` bench, schematic). Operating points at every process and 0 or 85 C put it on
  temperature: at trim word 0, code 0 the switch had 83 to 98 mV at 0 C and -15 to -27 mV
  at 85 C on every process. The switch's gate-source drop falls by about 50 mV from 0 to
  85 C, and the long PMOS diode that set vlow ran in strong inversion, so vlow fell by
  30 mV as well. Three attempts were made.

  1. vlow set by other single devices: wider or shorter PMOS diodes (4, 8 and 16 um at
     5.2 um; 0.5 to 2 um at 1 um; 1 um at 0.5 um), and an NMOS follower from vbc (2 and
     8 um at 1 um, 2 um at 0.5 um, 0.5 and 1 um at 2 um). The switch level has to sit
     0.266 V below vbc within 10 mV at every corner. The diodes moved the right way with
     temperature but sat 0.2 to 0.5 V too high, and the follower's offset moved by 90 to
     110 mV between the corners.
  2. Unit sources twice as wide in the DAC and the mirror. The source gained 17 mV and the
     switch nothing, because vbc and the cascode set the switch's room.
  3. A PMOS diode (8/5.2 um) and an NMOS diode (4/1 um) in series, both in weak inversion,
     so vlow rises with temperature. This is the one kept. It gives 60.7 mV at slow,
     74.6 mV at tt and 69.0 mV at fast (the locked corners), 60.3 mV at slow with fast
     passives, but 19.4 mV at slow, 26.7 mV at tt and 29.8 mV at fast when at 85 C and
     1.08 V (``dac`` bench, schematic).

  At slow, 85 C, 1.08 V the source, cascode and switch margins add to about 120 mV, so
  no switch level gives 50 mV to each of them. The project's row ``dac_headroom_hot_low``
  holds the case and stands in ``signoff/pending`` with these figures. A fix needs a lower
  bias diode voltage at hot or devices of lower Vdsat in the stack, which moves the
  line's range and jitter. The DAC current itself still follows the code there (DNL
  0.011 LSB, INL 0.010 LSB at slow, 85 C, 1.08 V, no mismatch).

Spread of one element
  The review asked for one unary element's spread under mismatch (``make
  review-element``). Two 16-unit elements, each one device instance, were solved at tt over
  300 seeds with their drains at 0.41 V. Their difference has a sigma of 0.249 %, so one
  element's is 0.176 %. The unit's threshold and mobility sigma of 0.65 % divided by 4,
  with the kit's 4 nm width and 2 nm length draws on a 5/6 um device, predicts 0.184 %.
  The run took about 3.5 CPU minutes.

Input buffer
------------

Skew and duty of the first sizing
  The first sizing gave -10.5 ps of skew at slow and 12 to 23 ps between the rising and
  falling delays of ckp. The pass gate's delay against its load changed with the corner,
  and a P/N ratio of 1.5 balances the trip point but not the drive current. The pass gate
  is now 0.8/2 um, the drivers 2:1 and the input inverter 2.25:1.

Output stage
------------

Floating line outputs held the latch off the rails
  With the line unbiased, dp and dn floated near 0.68 V and the sense NMOS overpowered the
  latch PMOS, so latch_p sat at 0.87 V. A weak bias on the latch cannot remove the
  metastable point. The fix pulls dp low and dn high with 0.3 to 1.3 uA, so an unbiased
  line gives clk_out low.

Pull devices moved the duty cycle
  Long 0.15/10 um pull devices moved the duty cycle by 0.06 to 0.10 % through their gate
  capacitance, not their current. Small devices mirrored from one branch shift it by
  0.01 %.

Reading one latch node made duty follow the sense threshold
  A 60 mV threshold offset gave -34 ps of rise minus fall. Both latch nodes are now
  buffered and tied by a half-strength pair, so the driver switches where the two sides
  cross. The same offset now gives -7 ps.

Latch held at exactly mid-rail
  With dp and dn both forced to vdd/2 by ideal sources, the latch nodes stay at mid-rail
  for 15.3 ns at slow (10.4 ns at slow, 85 C), against 10 ns. An unbiased line cannot hold
  its outputs there, because the pulls win, so this case is recorded and not fixed.
  clk_out itself never spent more than 0.2 ns between 10 % and 90 %.

Mismatch of the output stage
  Over 20 seeds at tt the rise minus fall delay has a sigma of 7.6 ps (worst 14 ps), so
  three sigma is about 23 ps against the 20 ps budget. Threshold mismatch of the sense
  inverters against the soft line edges dominates. Not fixed yet.

Layout of the delay line
------------------------

The line is drawn by ``layout/delay_line.py`` from the kit's PCells (``make layout``). A
unit cell is 23.6 by 37.8 um. One starved inverter with its half of the keeper is drawn
once and placed twice, mirrored about the vss rail, so the p path is the top half, the n
path the bottom half and dp and dn are mirror images. Sixteen cells and a dummy at each end form the row, and the bias strip lies under it with the filter capacitors below it
in two rows (nstarve, then pstarve). The line is 424.8 by 143.5 um (60,959 um2). Figures
below come from ``signoff run signoff/delay_line.toml`` and the ``line`` bench on the
merged extraction (capacitance only).

Kit rules met on the way
  The first unit cell failed NW.e, pSD.c1 and Pin.f, because taps ran to the cell edge
  and pin shapes were larger than their pads. Taps now stop 0.3 um inside and the pins
  are smaller. The filter capacitors exceed the kit's largest MIM of 5,625 um2, so each
  rail's 20,000 um2 is four 100 by 50 um pieces with their top plates joined on
  TopMetal1 through Metal5 islands in the gaps. The first full line had one piece's bottom
  plate open, which LVS found, and the first vdd drops to the pstarve pieces' bottom
  plates failed V3.c1 until the Metal3 ran 0.2 um past the via.

Estimated wire loads removed
  LVS refuses ideal elements, so the estimated wire capacitors of the line are gone from
  ``cells/delay_line.spice``. The extraction of the first drawing gave 2,450 fF of wiring
  in all: 15.3 to 15.8 fF on each cell output (the estimate was 4 fF), 634 fF on nstarve
  and 586 fF on pstarve (200 fF estimated), about 14 fF on dp and dn. With the halved
  PMOS devices the drawing gives 2,220 fF: 15.2 to 15.8 fF on each cell output, 633 fF
  on nstarve, 405 fF on pstarve, 5.7 fF on each ptop node, 13.9 and 13.5 fF on dp and dn.

Redrawn for the halved PMOS devices
  The first run of the old script on the new sizes failed DRC (64 Via2 pads of the ptop
  risers on no Metal2, since the narrower PMOS device's drain strap ended short of them)
  and LVS (the 22 um PMOS filter resistor's end touched the copy drain's riser, which
  shorted pdiode to pstarve). The PMOS starving device is now centred over the ptop
  risers, and the riser follows the resistor's length. The area is unchanged, because the
  NMOS rows set the cell pitch.

Every other cell flipped, and back
  The two keeper cross risers cannot both sit equally far from the ktop riser, so each
  n-side output carries about 0.35 fF more than its p-side twin, mostly 0.81 fF more
  coupling to ktop (summed over the line, 248.5 against 242.5 fF of wiring on the first
  drawing). Flipping every other cell about the vss rail evened the two
  paths' totals (245.6 against 245.1 fF) and still passed LVS, because the cell is the
  same with its sides swapped. The extracted line then gave a skew of 17.9 to 58.7 ps
  (``duty`` bench, every corner, codes 0, 128 and 255) against 14.4 ps at fast, code 255
  with the cells unflipped. A stage's delay is the mean of one rising and one falling
  side. Unflipped, the heavier side rises at every second stage and falls at the others,
  so its extra load cancels between the two clock edges. Flipped, the heavier side rises
  at every stage for one clock edge and falls at every stage for the other, so it adds
  up over sixteen stages. The cells are drawn unflipped again.

Range of the drawn line
  With 159 uA and 80 uA into iout (codes 0 and 255 at trim word 8), the first rising
  edge gives a range of 4.667 ns at tt, 5.250 ns at slow and 4.285 ns at fast at 1.2 V and
  27 C (row ``line_range``, 4.1 to 6.7 ns, the trim's coverage; 4.662, 5.268 and 4.293 ns
  on the first drawing). On the bias block before
  its last change the per-finger extraction cost 57 to 70 CPU seconds a corner and the
  schematic 6.3 s.

Cost of the extracted netlist
  Magic writes every finger as its own device, 1,706 devices (2,056 on the first drawing)
  against about 230 in the schematic, which makes the line about nine times slower to simulate. The benches
  therefore simulate ``build/layout/delay_line_merged.spice`` (``make extracted``), in
  which ``layout/merge_fingers.py`` folds the parallel fingers of each device back into
  one device with ``m`` copies of a finger. Each finger's drain and source areas go to the
  net that finger has on that side, and every capacitor passes through. The merged
  netlist has about 230 devices and every capacitor of Magic's.

  Written as one device with ``ng`` fingers instead, the line read about 3 % fast,
  because the kit's models divide the outer gate fringe capacitance by ``ng``. At device
  level four separate 2/0.13 um fingers gave 4.0 fF of gate-source overlap against
  2.80 fF for one ``ng = 4`` device, with equal current and junction capacitance. Written
  as ``m`` copies the merged line agrees with Magic's per-finger netlist within 0.45 %
  at every corner at the bench's settings (reltol 1e-3), and within 0.14 ps with reltol
  1e-4 and a 10 ps step, at about an eighth of the CPU. Note that the schematic uses
  ``ng`` and so carries the smaller fringe.

  On the whole core (``duty`` bench, tt, code 128) the extracted line costs 12 % more CPU
  than the schematic (37.2 s against 33.1 s) and is 0.42 ns slower through the core
  (8.246 against 7.829 ns).


Review runs
-----------

These runs are make targets outside CI (``review/review.toml``). Each was run once on
the schematic netlists of the working tree named, at tt unless it says otherwise.

Start-up with iref late (``make review-startup``)
  The whole macro ran 1 us with no reference current and 0.6 us after iref stepped on,
  with the clock running, at code 128 and trim word 8. clk_out and every output-stage
  node stayed at a rail the whole time, and no clk_out edge came within 600 ns of iref.
  The DAC's gate filter (490 kohm on vbp, with about 115 pF of mirror and DAC gates) is
  the slow pole, so the bias blocks alone then ran 600 us: iout was within 50 % of its
  final 114.0 uA after 78 us, within 10 % after 173 us and within 1 % after 303 us, and
  drifted by 0.008 % over the last 50 us. The line's delay follows iout through the
  reciprocal law, so the output delay is within about 1 % of its trimmed value about
  300 us after iref arrives. The run used the line bias as it stood before the copy
  device and filters were doubled; the slow pole is the mirror's. Run again on the line
  as it is now (halved PMOS devices, extracted, commit eb5e42b), it gave the same
  figures: no mid-rail time on any output-stage node, no clk_out edge, and iout of
  113.96 uA settled within 1 % after 303 us.

Walk from code 255 (``make review-walk``)
  Reset at hold code 255 with ramp high, 90 cycles of settling under reset, then 100
  cycles of the walk to code 241 at one code every 7 cycles, at trim word 8. On the line
  before its PMOS devices were halved, on a 50 ps largest step, the largest period error
  was 0.079 % and the mean -0.042 %, against 0.001 % while held.

  Run again on the line as it is now (extracted, commit 3f2041f) with the same stepping,
  the held periods alone moved by 0.0665 %, so that stepping could not resolve the walk.
  The run now takes the ramp bench's stepping (100 ps fixed step, error control off,
  reltol 1e-4, code changes on the grid, marker), and the held periods repeat within
  0.0032 %. The walk then reads a largest period error of 0.125 % (a falling edge, 0.112 %
  rising) and a mean of -0.042 %, so single periods leave the ±0.1 % spread by up to
  2.5 ps. The schematic line reads 0.108 %.

  The walk does not move the delay evenly. Taken over each 7-cycle code window, the rising
  delay of the schematic run fell by 17 to 59 ps, in a pattern that repeats every three codes, and the skew
  between falling and rising delay, -14.6 ps while held (schematic), swung between -17.5
  and +16.8 ps with the same period of about 21 cycles. The logic bench's reference model
  (one filter, 6.0 ns) gives 7.78 ps for the same walk. Two causes were looked at and did
  not explain it:

  1. The PMOS gate lags the DAC current by 9 to 14 % more than the NMOS gate (``model``
     bench AC runs). A schematic walk with the PMOS filter resistor cut from 3.0 to
     2.3 kohm read 0.114 % against 0.108 % and the same skew swing.
  2. Static unevenness of the code steps. Held delays at codes 243 to 255 (schematic,
     word 8, adaptive step) rose by 26 to 50 ps a code with no pattern of three, within
     the adaptive step's noise.

  A ripple of delay against code that held delays keep would have shown in that scan as a
  pattern of three codes of about ±20 ps, so the effect appears only while the code moves.
  A third schematic walk saved iout and both starving gates. Their means over each cycle
  move smoothly, nstarve by +16 to +49 uV a cycle and pstarve by -18 to -66 uV, with only
  the 7-cycle staircase of the code steps and no pattern of three. The uneven delay
  therefore comes from the line's own response to a moving bias, not from the bias. Its
  cause has not been found. The finding stays open as W1 in ``doc/design_review.rst``
  and is printed from ``signoff/pending``.

  The step turned out to be the cause. ``make review-walk-fine`` runs the same walk on a
  12.5 ps step with start values taken at that step (extracted line, word 8, working tree
  of commit af116dd, 78.8 CPU minutes). The largest single period is now 0.0604 %
  (6.04 ps, a rising edge), the mean -0.041 %, and the held periods repeat within
  0.0017 %. The rising delay falls smoothly from cycle to cycle, and over each 7-cycle
  code window it falls by 4.2, 15.3, 22.9 and then 28 to 36.3 ps as the bias follows the
  first steps, with no pattern of three codes. The skew stays between -14.0 and -11.0 ps
  against -11.1 ps held. The reference model's 7.78 ps at 6.0 ns, scaled to this die's
  5.13 ns range, gives 6.65 ps, so the transistors sit just below it. W1 is closed, the
  walk keeps its 7 cycles a code, and ``walk_period`` has left ``signoff/pending``
  (review finding R36).

Codes stepped at the 50 kHz slope (``make review-steps``)
  The code pins were stepped through the standard-cell buffers at the 50 kHz profile's
  pace, from 15 to 17, 63 to 65 and 126 to 130 (the last takes the 127 to 128 carry), on
  a 50 ps fixed step with start values at the same step. The three windows counted 2, 3
  and 2 reversals of up to 2.9 ps, each at a code change and followed by a rise of up to
  4.4 ps on the next edge, which a 150 ns filter cannot cause. The 15 to 17 window was
  run again on a 25 ps fixed step. There every step after a code change rose (the
  smallest +0.14 ps), and the only fall beyond 0.1 ps was the held code's own settling
  before the first change, because the start values had been taken at 50 ps. We read the
  reversals at 50 ps as the step's error at the code pins' breakpoints. The other two
  windows have not been run at 25 ps, so R15 and R16 stay in ``signoff/pending``.

  The step is now a parameter of the bench (``step_ps``). On the extracted line before
  the PMOS devices were halved, the 25 ps step left one dip of 0.37 ps in each of the first
  two windows, at the edge still in the line when the pins first move, and none in the
  third. That dip shrank with the step (3.8 ps at 50 ps, 0.37 ps at 25 ps, 0.015 ps at
  12.5 ps), so we read it as the simulator's. ``make review-steps-fine`` runs the three
  windows at 12.5 ps with start values taken at that step. On the line as it is now
  (halved PMOS devices, extracted) it counted no reversal: the largest falls were 0.046,
  0.0006 and 0.076 ps, at about 25 CPU minutes a window.

Crossed corners (``make crossed``)
  The DAC, duty, jitter and trim benches ran at five crossings that the locked corners
  leave out: slow transistors at 0 C with fast passives, slow at 0 C and 1.32 V, slow at
  85 C and 1.08 V, fast at 85 C and 1.08 V, and the same with slow passives. The DAC
  switches left saturation at 85 C and 1.08 V on every process, which is written up under
  DAC above and kept as the row ``dac_headroom_hot_low``. The trim bench met its rows at
  every crossing: the trimmed range was 4.965 to 5.030 ns and the held range 4.31 to
  5.78 ns (line bias before the copy device and filters were doubled).

  The jitter bench (extracted line, code 255) gave 2.74 to 3.00 ps at four crossings and
  3.03 ps with slow transistors at 1.32 V (3.0316 ps at 85 C, 3.0345 ps at 0 C). The
  line's ramps are slower there (0.72 and 0.82 ns against 0.65 and 0.66 ns at 1.08 V),
  so the line term rises to 2.52 ps. The case is kept as the row ``jitter_high_supply``
  (slow, 85 C, 1.32 V) and stands in ``signoff/pending``; it is not fixed, for the same
  reason as the line budget. With fast passives at slow the estimate was 2.75 ps, and with
  slow passives at fast, 1.08 V it was 3.00 ps.

  The duty bench (extracted line, codes 0 and 255) met its rows at every crossing: duty
  49.882 to 49.963 % and skew 3.75 to 11.3 ps, the worst with slow passives at fast,
  1.08 V, code 255.

  With the halved PMOS devices (extracted line, jitter bench at trim word 8 before it ran
  the trim search) the jitter bench read 2.66 to 2.95 ps at the five crossings and
  2.73 to 2.94 ps with them at 1.32 V, except fast transistors with slow passives at
  85 C and 1.32 V, which read 3.17 ps. There the slow passives make the delay at word 8
  the longest (13.4 ns). A die like that is trimmed to a higher current, so the figure at
  word 8 overstates it, and the bench now runs at the trimmed word. The review
  configuration cannot set passives apart from the locked corners' processes, so the case
  is recorded here and not kept as a row. Duty (codes 0 and 255) read 49.860 to 49.952 %
  and skew 4.92 to 13.69 ps at the crossings.

Benches
-------

Whole-core runs with the generator three to four times slower than held runs
  In the first CI run (clean clone, 8 workers) the ramp bench at every corner passed its
  90-minute time-out and the supply bench its 60 minutes. ngspice lowers ``trtol`` to 1
  in any deck with an XSPICE ``A`` device ("Reducing trtol to 1 for xspice 'A' devices"),
  so the decks with the generator ran at 4 to 5 times as many time points as the held
  decks. Runs of 80 ns at tt, one thread, measured it: held deck 62 s, the same core with
  only the input ``adc_bridge`` added 215 s, with the generator 214 s; over 20 ns, 267 time
  points against 1181. ``set xtrtol=30`` in the control block keeps the deck's own
  tolerance (24 s and 278 time points over 20 ns with the generator), so the ramp and
  supply decks now run at the same settings as the held decks of the trim bench that
  they are compared with. A log that still reports the reduction fails
  (``porspread/spice.py``, ``tests/test_spice.py``).

Operating-point warning read as a failure
  The trim bench at tt, 0 C, 1.08 V stopped at trim word 6, code 0, on "Warning: singular
  matrix: check nodes xcore.xdac.xunit4.steer", printed inside ngspice's dynamic gmin
  stepping, which then completed; the transient ran to its end. The node between a DAC
  element's cascode and its two switches has no DC path to a supply in one of the gmin
  steps. The log reader now passes a singular-matrix warning only when it lies inside a
  gmin or source stepping that ngspice reports as completed, and fails it anywhere else.

Held stretch of the ramp run creeps, and the reversal count reads the creep
  In the CI run of commit 3e7b77d (schematic, all three corners) the rising delays at the
  held code 0 rose by 17.2 ps over seven edges at tt (45.8 ps at fast) against 0.03 ps,
  and 31 to 42 reversals beyond 0.1 ps were counted. The ramp deck started its bias
  filters at the operating point, so the start-up kick was still settling, and on the
  adaptive step a single edge moves by several ps wherever a breakpoint or a change of
  step falls while the edge is in the line. The fix is below.

The ramp bench on a fixed step
  We first tried a time grid over the held stretch and the rising half only, made by a
  bench source whose breakpoints fall on the grid. It repeated far worse than one fixed
  step over the whole deck. At every breakpoint ngspice drops to first order and cuts the
  next step to a tenth of the smaller of the last step and the gap to the next
  breakpoint, so each grid interval takes four or five steps whose pattern depends on the
  history. Changing from the adaptive step to the grid also changes the level at which
  the bias filters settle, and they then re-settle at 0.2 to 0.6 ps a cycle. The bench
  therefore runs the whole deck on a fixed 50 ps largest step, filter start values
  included (``running_start``, averaged over whole cycles and refined by a second run at
  the deck's own step). The held stretch ends before ramp rises, because a breakpoint
  while an edge is in the line moved that edge by 3.8 ps.

  Measured at tt on the line before its bias was replaced (trim word 6, ramp low, 60
  settling cycles, then 14 held edges at code 0; CPU measured with the machine loaded,
  so about 20 % uncertain):

  .. list-table::
     :header-rows: 1

     * - Stepping of the held stretch
       - CPU a cycle
       - Points a cycle
       - Repeat over 7 edges
       - Largest second difference
     * - adaptive, 100 ps largest, whole run
       - 3.7 s
       - 122
       - 0.0015 ps
       - 0.002 ps
     * - breakpoint grid of 100 ps from 600 ns, points on the clock corners
       - about 9 s
       - 460
       - 2.59 ps
       - 10.9 ps
     * - breakpoint grid of 100 ps, points half a step off
       - about 3.6 s
       - 472
       - 1.42 ps
       - 1.48 ps
     * - breakpoint grid of 50 ps, half a step off
       - about 10 s
       - 915
       - 4.35 ps
       - 0.48 ps
     * - fixed 20 ps, whole run, start values from adaptive runs
       - 8.2 s
       - 512
       - 1.04 ps (drift)
       - 0.035 ps
     * - fixed 50 ps, whole run, start values at 50 ps
       - 4.8 s
       - 215
       - 0.0062 ps
       - 0.00006 ps

  Over the whole ramp deck (same line, word 6, no trim) the adaptive step gave 9
  reversals of up to 8.4 ps and a swing of 5.0539 ns, a fixed 20 ps step 4 reversals
  and 5.0372 ns with a steady drift of -0.25 ps a cycle whose cause we have not found,
  and a fixed 50 ps step 3 reversals and 4.9784 ns. The swing itself moves with the step,
  by 1.5 % between these three, which is why ``ramp_against_trim`` (0.3 %) still misses:
  the trim range comes from held decks on the adaptive step.

  On the new line (schematic, ``signoff sim`` of the working tree, 60 settling cycles) the
  bench gave at tt a swing of 5.0258 ns, no reversal, a repeat of 0.0016 ps and 30.4 CPU
  minutes. At slow the held stretch still drifted by -0.006 ps a cycle (repeat
  0.0517 ps), so the settling is now 90 cycles. At fast the held delays follow a
  three-cycle pattern of 0.04 ps (repeat 0.0919 ps), which we read as the step pattern
  locking onto a three-cycle orbit. The reversals at slow (3) and fast (1) are falling
  edges at the first two or three code steps, -0.9 to -1.7 ps next to +2 to +3 ps steps,
  where the code bridges' breakpoints land while a falling edge is in the line. These
  rows stay in ``signoff/pending``.

Supply current as a short run
  The supply current hardly depends on the code, so the bench runs 30 cycles at 500 kHz
  after 100 ns and averages over whole cycles. At tt it reads 1.2452 mA in 124 CPU s,
  and the long run at 50 kHz (``make supply-long``, 200 cycles, 647 CPU s) reads
  1.2437 mA, 1.5 uA lower (schematic, trim word 8). Slow reads 1.1149 mA and fast
  1.4601 mA.

CI time
  The CI run of commit 50e515d (clean clone, ``.ci/run`` with an empty HOME, 8 cores, with
  one or two review runs of our own beside it) took 2,916 s, 49 minutes, against the 30
  minutes aimed at and the 90 minutes allowed. The table gives each bench's runs and
  minutes, taken as the wall time of each one-thread run folder, which is close to its CPU
  time. The ramp bench printed 32.6 to 33.3 CPU minutes itself, and its three runs set
  the wall time.

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - Minutes in all
       - Longest run
     * - ramp
       - 3
       - 107.4
       - 36.1
     * - trim
       - 15
       - 76.2
       - 6.5
     * - duty
       - 19
       - 41.7
       - 2.4
     * - dac
       - 34
       - 34.3
       - 1.4
     * - supply
       - 3
       - 7.6
       - 2.8
     * - jitter
       - 4
       - 4.9
       - 1.3
     * - pmos_ratio
       - 2
       - 3.8
       - 1.9
     * - the line's configuration (DRC, LVS, extraction, ``line_range``, fault)
       - 1
       - 0.7
       - 0.7

  The planted DAC fault reran ``dac_headroom`` in 140 s. The row ``jitter_high_supply``,
  added after that run, adds one jitter run of about a minute. A second run on commit
  be59874, with nothing else on the machine, took 2,669 s (44 minutes) and repeated every
  figure of the first.

  The CI run of commit e469f25 (clean clone, ``.ci/run`` with an empty HOME, 8 cores,
  nothing else running) took 2,240 s, 37 minutes, with the ramp bench on its 100 ps
  step, the jitter bench running the trim search, and the line with halved PMOS devices.
  The ramp bench printed 23.8 to 29.7 CPU minutes itself.

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - Minutes in all
       - Longest run
     * - ramp
       - 3
       - 78.8
       - 29.8
     * - trim
       - 15
       - 70.0
       - 6.1
     * - dac
       - 34
       - 43.8
       - 1.6
     * - duty
       - 19
       - 40.8
       - 2.6
     * - jitter
       - 5
       - 30.1
       - 6.8
     * - supply
       - 3
       - 7.6
       - 2.8
     * - pmos_ratio
       - 2
       - 4.0
       - 2.0

  The planted DAC fault reran ``dac_headroom`` in 59 s, and the line's own configuration
  took under a minute.

  The CI run of commit e185b18 (the same conditions) added the model, logic and flow
  benches and the planted model and logic faults, and took 3,051 s, 51 minutes. The spec
  rows took 2,255 s and the three faults 753 s, most of it the model fault's three model
  runs. Every figure that both runs have agrees. The new benches' CPU minutes were: model
  24.4 for three runs (longest 9.5), flow 3.7 (two threads), logic under 0.1. The
  others were within 10 % of the table above (ramp 71.6, trim 69.3, dac 35.7, duty 40.6,
  jitter 28.5, supply 7.8, pmos_ratio 3.3), 285 CPU minutes in all. The planted faults
  were caught as follows: ``walk_counter_off_by_one`` by ``logic_bench`` (15,673
  failures), ``cascode_gate_on_vbp`` by ``dac_headroom`` (-56.7 mV) and
  ``core_code_bits_crossed`` by ``model_agreement`` (28.1 to 29.4 % at the three
  corners).

  The CI run of commit 2883a20, with only documents, the walk's review script and the
  pending list changed, took 2,796 s, 47 minutes (spec rows 1,929 s, faults 813 s, 247
  CPU minutes of benches), and repeated every figure and every caught fault. So did the
  CI run of commit d872541 (one netlist of the bias blocks shared by the DAC and filter
  decks), in 2,829 s.

The ramp bench on the extracted line
  In that CI run (extracted line, 90 settling cycles) the held stretch repeats within
  0.0220 ps at slow and 0.0036 ps at fast, but within 0.4388 ps at tt, which we have not
  analysed yet. The reversals are 4 at tt, 3 at slow and 1 at fast, the largest a drop
  of 5.57 ps at slow, each a single edge at one of the first code steps. The swing is
  4.9579 ns at tt against the trim range of 4.9964 ns at word 7 (0.771 %), 4.9359 ns at
  slow and 5.857 ns at fast.

The ramp bench without truncation-error control
  The tt held stretch of that run followed a pattern of two to six cycles from about the
  22nd cycle on (rising edges within 0.2 ps, falling within 1 ps). The cycles took 216 or
  219 to 224 time points, because the error control cut the step differently near the
  buffers' edges from cycle to cycle, so the phase of the 50 ps grid wandered. Six
  attempts followed, at tt on the extracted line before its PMOS devices were halved,
  unless said otherwise.

  1. Error control off (``trtol`` 1e9, also for the XSPICE devices). Every held cycle then
     takes exactly 212 points and the stretch repeats within 0.0022, 0.0058 and 0.0142 ps
     at tt, slow and fast, but 2, 4 and 2 single-edge dips of about 3 ps remain at the
     first code changes.
  2. A code change's breakpoint moved the grid for the rest of its half cycle. With the
     generator's delay set so that every code change falls on a whole number of steps,
     the reversals were 1, 3 and 3. With a marker as well (a logic buffer and a bridge on
     an isolated node that toggle at the code-change time in every cycle, so held cycles
     and cycles with a code change take the same time points) fast and slow had none.
  3. Range against step (ten held cycles from the same start values): about 4,997 ps at
     12.5 ps, 4,990 to 4,995 ps at 25 ps, 4,957 ps at 50 ps, about 5,000 ps at 100 ps and
     4,996 ps on the adaptive step. The 50 ps step reads 0.8 % low, which was most of the
     0.771 % miss of ``ramp_against_trim``.
  4. The whole bench at 50 ps and reltol 1e-3 met every row, but the slow stretch repeated
     within 0.0271 ps while the DAC's slow nodes still settled by microvolts.
  5. At 100 ps and reltol 1e-3 fast jumped once at cycle 84 (repeat 0.0216 ps), which we
     read as a change in a Newton iteration count.
  6. At 100 ps and reltol 1e-4 the stretch repeats within 0.0001 to 0.0003 ps at 3.6 s a
     cycle. This is the bench now.

  The swing is now compared with D(255) - D(0) on the bench's own step at tt, from a
  second generator deck held at code 255 from reset and settled as long as the code-0
  stretch. The production trim's range is printed beside it (``trim_search_range_ns``).
  The top is read after 1.1 us of hold instead of 1.5 us, which reads 1.3 ps short at tt.
  On that line (extracted) the bench gave at tt, slow and fast: swing 4.9968, 4.9522 and 5.8994 ns, no reversal,
  repeat 0.0003, 0.0003 and 0.0001 ps, and at tt a trim error of 0.051 % against a range
  of 4.9993 ns on the same step, at 27.1, 23.2 and 21.7 CPU minutes. The fast swing
  leaves 1.7 % to the 6.0 ns of ``spread_corners``. The method needs the clock's corners,
  reset and ramp edges on whole steps, and ``moved_grid_cycles`` counts the cycles of the
  rising half whose time points differ from a held cycle's. The code-255 stretch still
  drifts by about 0.09 ps a cycle (``top_held_repeat_ps`` 0.72 ps), about 0.05 % of the
  comparison.

Cutting the CI's CPU time
  A clean-clone CI run of commit b7f71a7 took 107.5 minutes on a machine about 2.2 times
  slower than the one that recorded 47 minutes, so the CPU time was cut. On this design
  machine, with seven other runs beside each one, a held point of the whole core cost
  about 45 CPU seconds: two decks (the two-cycle kick run and the five-cycle held run),
  each parsed in about 4 s and each solving its operating point by dynamic gmin stepping
  in about 750 Newton iterations (8 s), against about 2,700 iterations for the held run's
  transient. The 26 trim searches of a CI run measured 6 to 8 held points each, so the
  searches alone took about half of all bench time. Every change below was run at one
  corner or more against the figures of the commit before it (``signoff sim``, extracted
  line).

  1. The trim search measured the predicted word and both its neighbours. The range grows
     with the word, so a word that reads short of 5.0 ns can only be beaten by the word
     above it, and one that reads long by the word below. The search now measures only
     that neighbour (``trim.search``), which chooses the same word with one word fewer,
     and with none more at tt, where the neighbour is the start word. The ramp bench
     chose words 7, 4 and 9 at tt, slow and fast, with the same ranges as before.
  2. The held run starts its operating point from the kick run's, which the kick run
     writes at its first point (``macro.operating_point``). The held run's operating
     point then takes 6 Newton iterations instead of about 750. A held delay at tt, word
     7, code 255 read 11.558249 ns against 11.55824 ns before. Nodesets from another
     word or code did not help: the operating point still went to gmin stepping.
  3. Held points run four at a time, each in a folder of its own, and the ramp bench's
     code-255 stretch runs beside its ramp run. The CPU time stays the same, but a bench
     that runs alone finishes sooner; the model bench at tt took 3.1 minutes instead of
     12.5.
  4. The ramp bench settled 90 cycles at code 0 before its held stretch. From the refined
     start values the delay creeps by 0.2 ps at tt, 0.13 ps at slow and 0.6 ps at fast
     with the filter's time constant. In the earlier runs' waveforms the stretch would
     have repeated within 0.0137 ps at fast after 50 cycles and 0.0064 ps after 60, so
     the bench now settles 60 cycles, and the code-255 stretch at tt as long. The bench
     then read a repeat of 0.0028, 0.0018 and 0.0009 ps at tt, slow and fast. A third
     start-value run moved the start values by 32 uV and turned a creep of -0.24 ps into
     one of +0.23 ps, so it was not kept. With the generator's ramp synchroniser (R34)
     the code moves two cycles later, and the bench reads its windows two cycles later
     too. Against the runs before these changes the swing read the same at tt (4.9585 ns)
     and slow (4.7254 ns) and 4.7 ps less at fast (5.7577 ns), and ``ramp_against_trim``
     read 0.082 % instead of 0.06 %.
  5. The model bench was tried at the trim's start word instead of the die's own word,
     which saves its trim search. At tt its agreement with the transistors read 1.285 %
     instead of 0.659 %, so the bench keeps the die's word.

  The ramp bench stays the longest. Its top is read after 1.1 us of hold because the bias
  settles with a tail of several hundred nanoseconds (1.3 ps short after 1.1 us at tt),
  and its rising half takes 100 cycles at the fastest rate.

  The CI run of commit 7764c71 (clean clone, ``.ci/run`` with an empty HOME, 8 cores,
  this design machine) took 3,503 s, 58 minutes: the sign-off rows 2,921 s, the planted
  faults 499 s, and the rest (pytest, smoke test, drawing, extraction and the line's own
  configuration) about 80 s. Every figure matched the runs before within the changes
  named above, and all three faults were caught. Before the changes the ramp bench took
  43.4, 33.2 and 32.0 CPU minutes at tt, slow and fast on this machine and the model
  bench 12.5 minutes at tt, in single runs with about seven others beside them, and the
  trim bench 6.9 minutes a run at tt. The table
  gives each bench's CPU minutes in the CI run. The ramp bench's come from its own
  account of its simulations, the flow's from its own, and those of the benches that
  started 22 minutes or more into the run from the simulators' process times, read every
  two seconds. Trim, DAC and duty had finished by then, so theirs are one run at tt each
  (``signoff sim``, after the CI run, with less on the machine) times their runs.

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - CPU minutes
       - Longest run
     * - ramp
       - 3
       - 98.6
       - 36.9 (tt)
     * - trim
       - 15
       - about 76 (5.1 a run at tt)
       - about 6
     * - duty
       - 19
       - 41 (2.17 a run)
       - 2.2
     * - model
       - 3
       - 25.2
       - about 9
     * - jitter
       - 5
       - 27.2
       - about 6
     * - DAC
       - 34
       - 18 (0.53 a run)
       - 0.5
     * - supply
       - 3
       - 12.3
       - about 4
     * - flow
       - 1
       - 8.7 (two threads)
       - 8.7
     * - pmos_ratio
       - 2
       - 4.0
       - 2.0
     * - planted faults (model three times, DAC, logic)
       - 5
       - 29.5
       - about 10

  That is about 340 CPU minutes, against about 310 on the faster machine before the changes. The ramp bench is the longest run and, since signoff
  starts it only after the 15 trim runs have the cores, it also sets the end of the sign-off
  rows: its three runs started 7 and 10.5 minutes in and ran 37 to 39 minutes, next to
  10 to 17 other simulations on the 8 cores. The targets were not all reached on this
  machine: the longest run (15 CPU minutes), the model bench (5 CPU minutes a corner),
  all benches and faults (200 CPU minutes) and the wall time (30 minutes) all stay above
  them. What costs the most is the ramp's own deck (about 290 cycles of the whole core on
  the fixed step), the 26 trim searches (two to three words of two held points each), and
  the model bench's seven held points at each corner, run once more at each corner by the
  planted model fault.

  With the profiles (CI run of commit a571c7e, clean clone, 8 cores, this machine) the
  whole run took 5,302 s (88 minutes, 526 CPU minutes), the sign-off rows 3,876 s and the
  planted faults 976 s. The benches' CPU minutes, read from the simulators' process
  times every two seconds, were: ramp 145.3 (76.3 at tt, where band B's period runs
  beside the ramp run, 34.1 and 35.6 at slow and fast), trim 75.7, model 64.2 (17 held
  codes on the fixed step at each corner, against about 25 before), duty 43.2, jitter
  33.9, supply 14.0, DAC 13.4, band 5.4 (ten samples), pmos_ratio 4.4, logic 0.5, and
  the flow 30.9 by its own account. pytest took 21.9, most of it the profile design that
  its test repeats. The CPU target of 200 minutes and the 15-minute longest run are
  further off than before.

  One more change was tried and dropped. Running the side-by-side simulations at a lower
  priority (``nice``) was meant to keep them from slowing the ramp runs. In a CI run of it
  the trim runs' own searches then waited on their lower-priority halves, the ramp runs
  started later (8 to 12 minutes in) and their searches took 5 to 7 minutes, and after 36
  minutes it had finished fewer benches than the run above had after 32, so it was stopped
  and reverted.

DAC bench on six operating points
  The DAC bench solved 26 operating points, each from scratch by gmin stepping. It now
  reads every switched element's current from the solution at code 0, where each element
  steers through its own out switch, and builds the current at code c as the total at
  code 0 less the elements that code c steers away. Code 255 is still solved directly and
  shows how far superposition holds (``superposition_lsb``, 0.0004 LSB at tt), and the
  headroom takes four more points. Taking every element from one solution also keeps the
  solver's scatter between solutions (up to 0.01 LSB) out of DNL and INL: sample 2 at tt
  read a DNL of 0.0905 LSB against 0.1003 before, and the headroom figures came out the
  same. An operating point that ngspice gives up on and replaces by a transient run now
  fails the bench. A run costs about 0.5 CPU minutes against about 1.8 on this machine,
  and the planted fault ``cascode_gate_on_vbp`` still reads -56.7 mV.

  A DC sweep that steps the code pins from one code to the next does not save the gmin
  stepping, because Newton fails at every logic flip (even with 1.2 mV steps on one pin).
  The 21-point transfer carried solver scatter into DNL and INL: at the default tolerances
  vbp settles only to about 1 uV, which the DAC sources turn into up to 3 nA (0.01 LSB)
  that differs between solutions. Without mismatch the 21 points read a DNL of 0.0076 LSB
  at tt, the one-solution method 0.0000, and the same points solved one by one at reltol
  1e-6 read 0.00002. With mismatch (tt, sample 2) the three read 0.1003, 0.0905 and
  0.0886 LSB. The superposition figure still compares two solutions and keeps their
  scatter (0.0004 to 0.0083 LSB). These runs were made with ``signoff sim`` on commit
  5b74024 against af116dd.

Code-255 stretch started at code 0
  The generator's outputs come up only after time zero, so every generator deck solves
  its operating point at code 0, and a deck held at 255 from reset first settles from
  code 0. Its delay then starts 145 ps short and still creeps by 0.09 ps a cycle after 90
  cycles. With the code pins given their held levels in the operating point (``.ic``),
  the stretch sat within 0.2 ps after 5 cycles, but it read the range 0.37 % above the
  ramp's swing at tt (4.9772 against 4.9585 ns), against 0.06 % before, and so failed
  ``ramp_against_trim``. The ramp's top after its hold and the stretch from code 0 both
  carry a disturbance of the bias that a deck started at 255 does not, and we have not yet
  found which node holds it (the mirror's gate filter of about 56 us is the likeliest).
  The stretch therefore starts from code 0 again and settles as long as the code-0
  stretch.

Duty bench on five cycles
  The duty bench ran ten cycles after its two-cycle kick run and averaged five periods
  after two skipped output edges. Printed period by period, the figures are steady from the
  third edge on. At code 0 the skew changes by under 0.01 ps a period, and at code 255 it
  creeps by about 0.05 ps a cycle and scatters by up to 0.4 ps at fast. One period after
  the skipped edges reads within 0.23 ps of skew and 0.002 % of duty of the five-period
  mean at every corner, so the bench now reads one period and stops after five cycles.
  The longest delay met is 14.67 ns (slow, code 255, PMOS current scaled by 0.9), and the
  tree edge that the bench needs then comes at 45.9 ns, so the run holds delays up to
  about 18.5 ns, and the bench fails if that edge falls outside it. The kick run keeps
  its two cycles, because start values from 1.7 cycles moved the skew at fast, code 255
  by 0.5 ps. Run one after the other on the same machine, a run at tt, code 255 costs 109
  CPU seconds against 181. Against the bench before (``signoff sim``, extracted line) the
  figures were:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 0
       - Code 255
     * - tt
       - 49.922 %, 7.75 ps (was 49.922 %, 7.75 ps)
       - 49.886 %, 10.92 ps (was 49.885 %, 11.04 ps)
     * - slow
       - 49.891 %, 10.86 ps (was 49.891 %, 10.86 ps)
       - 49.923 %, 7.57 ps (was 49.923 %, 7.57 ps)
     * - fast
       - 49.920 %, 7.86 ps (was 49.920 %, 7.91 ps)
       - 49.850 %, 14.15 ps (was 49.849 %, 14.38 ps)

  With the PMOS current scaled by 0.9 at slow, code 255 the bench reads 49.857 % and
  14.00 ps (was 49.857 % and 14.04 ps). The duty run now also starts its operating point
  from the kick run's, and fast, code 255 then read 49.851 % and 14.15 ps.

Model
-----

``porspread/model.py`` turns the DAC's current at every code into delay by the reciprocal
law D(c) = D0 + Q / I(c), smooths the current with one first-order time constant before
the line sees it, runs the generator's codes through ``porspread/modgen.py`` (checked
against the RTL under Icarus by ``tests/test_modgen_twin.py``) and gives every edge a
seeded Gaussian jitter. The ``model`` bench sets its parameters at the corner from the
trim search, the DAC's 21 operating points at the die's word, an AC run of the line from
iout to both starving gates at codes 0, 128 and 255, and held delays of the core at codes
0, 128 and 255 (least-squares fit). It compares the model with held delays at 48, 96, 160
and 208.

The spectrum comes from numpy's FFT of one complex sample a cycle, the harmonic's phase of
that cycle's rising and falling edges, so no waveform is sampled. The Gaussian resolution
filter is applied to the resulting lines directly, so scipy.signal was not needed and the
project does not install scipy.

First runs (extracted line, ``signoff sim ... model --corner tt,slow,fast``, about 7 to 12
CPU minutes a corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Word
     - Range (ns)
     - Filter (ns, NMOS and PMOS gate, code 128)
     - Model error (% of range)
     - Reduction at 4.0 ns (dB)
     - Peak detector (dB)
     - Reduction at own range (dB)
   * - tt
     - 7
     - 4.932
     - 153.6, 171.1
     - 0.659
     - 7.776
     - 2.508
     - 8.424
   * - slow
     - 4
     - 4.763
     - 168.8, 187.9
     - 0.419
     - 7.772
     - 2.505
     - 8.313
   * - fast
     - 9
     - 5.733
     - 143.6, 159.9
     - 1.164
     - 7.777
     - 2.509
     - 8.883

The reduction at 4.0 ns hardly depends on the corner, because the DAC's current ratio
I(0)/I(255) is 2.00 at every corner and the filter lags by less than 2 % of a modulation
period. The stretch row's 8 dB is reached from about 4.3 ns of range up (8.005 dB at
4.3 ns with tt's parameters), so ``emi_reduction_stretch`` is missed at the 4.0 ns that
the held row allows, by 0.22 dB.
The planted fault ``core_code_bits_crossed`` (DAC bits 6 and 7 crossed in the core)
read 29.37 % at tt, while the reduction stayed at 7.776 dB, because the model takes its
DAC current from the DAC alone.

Filter lag from the DAC current
  The line's filter was sized as 93 to 132 ns from the diode node to the gates. From the
  DAC current the diode's own resistance adds to the filter resistor, and the AC runs read
  138 to 201 ns (fast, code 0, NMOS side, to slow, code 255, PMOS side). The model takes
  the two gates' mean at code 128.

Long spectrum
  ``make model-long`` runs the model bench at the three corners and then twenty
  modulation periods at each corner's parameters, at its own range and at 4.0, 5.0 and
  6.0 ns (``review/model_long.py``). Its second step, run on the model bench runs of the
  table above (working tree of commit e185b18), gave:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Range (ns)
       - Reduction (dB)
       - Peak detector (dB)
       - Largest period change (ps)
     * - tt
       - 4.932 (own), 4.0, 5.0, 6.0
       - 8.426, 7.778, 8.469, 9.020
       - 2.992, 2.508, 3.025, 3.455
       - 9.679, 7.851, 9.814, 11.776
     * - slow
       - 4.763 (own), 4.0, 5.0, 6.0
       - 8.315, 7.774, 8.464, 9.015
       - 2.907, 2.506, 3.020, 3.451
       - 9.305, 7.814, 9.767, 11.721
     * - fast
       - 5.733 (own), 4.0, 5.0, 6.0
       - 8.885, 7.779, 8.469, 9.020
       - 3.352, 2.509, 3.025, 3.455
       - 11.314, 7.894, 9.868, 11.841

  The corner's own range is the held range at its supply and temperature (fast is at
  1.32 V and 85 C), so the fast die spreads deeper than ±0.1 % and its periods move by up
  to 11.3 ps. Twenty periods read within 0.01 dB of the bench's two.

Profiles and the exclusion band
-------------------------------

The flat profile and the three band profiles are tables of 50 second differences of the
code position, one a 40-cycle segment of the 50 kHz period, which the generator integrates
twice (``rtl/modgen.sv``). ``design/profiles.py`` designs each table against the model of
tt, slow and fast (``design/corners.json``, the model bench's records of those corners)
at 4.0, 4.5, 5.0, 5.5 and 6.0 ns, and holds the 10 ps bound at 5.0 ns with the smallest
lag (138 ns). It minimises a softened worst case over the 15 laws with L-BFGS-B on
gradients written out by hand (the chain from steps to positions, the DAC current, the
filter, the delay, the line amplitudes), which takes about 0.2 s a gradient against about
7 s by differences. Each band table is then rounded so that its running sum follows
the continuous one, in steps of 2^-16 code per cycle squared, and judged on the
generator's integers through ``porspread/model.py``. The design's figures below come from
``make profiles-search`` on ``design/corners.json`` (the model bench at tt, slow and fast,
extracted line, on the fixed-step held runs described below), with 3 ps of edge jitter.

Notch and dwell time
  A notch is an interference of the sidebands, as R31 said. The triangle reads 0 to 1.8 dB
  in every band (model, design corners), and the designs start from it. Band B is the easiest band (24.6 dB at worst
  over the corners and 4.0 to 6.0 ns in steps of 0.25 ns), because its three lines sit
  where the profile turns. Bands A and C hold four lines each on one side and reach
  13.3 dB. The bands cost reduction at 4.0 ns (5.3 to 5.6 dB against the triangle's 7.6 to
  7.9 dB), so the design keeps 5.4 dB in its continuous numbers.

Seeded starts
  The cost has many local minima. From six seeded starts band B's worst notch ranged
  from 10.6 to 24.6 dB, and four of the six broke the 10 ps bound at slow once rounded
  (10.01 to 10.09 ps). ``make profiles-search`` prints every start's figures, and the
  script keeps the chosen start of each profile in ``CHOSEN``, so ``make profiles``
  repeats the design in about 10 CPU minutes and the test that compares the committed
  include with the script's output stays short.

Table size
  A first cut had 100 segments and 18-bit steps. The flow synthesised 3322 cells and
  39,157 um2 against the 30,000 um2 budget, and detailed routing had not finished after
  30 minutes (flow bench run on trial tables). 50 segments with steps in multiples of 16
  halve the table, and synthesis drops the four low bits that are always zero.

Bound after rounding
  The continuous design holds 8.8 ps a cycle. The code's own steps and the rounding add
  0.6 to 1.2 ps, so the integer tables read 9.41 to 9.99 ps (slow is the closest) against
  10 ps. The logic bench holds the bound on the plan's law with the same 138 ns and reads
  9.953 ps at worst over every profile and change.

The flat profile
  The flat profile reads 7.94 to 8.05 dB at 4.0 ns (slow and fast the lowest), so its
  stretch row misses 8.0 dB by 0.06 dB. Two of the six starts reached 8.3 to 8.45 dB but
  broke the bound at slow (10.05 and 10.16 ps). This is R35's case: 8 dB needs about
  7.2 ps of the bound's 10 ps at 4.0 ns.

Departure from the law on held delays
  The model carries the transistors' departure from the reciprocal law, a cubic spline
  through the residuals of held delays at 13 codes, and is compared with held delays at
  four codes half-way between them. On the adaptive step single held edges scattered by
  up to 40 ps at fast and the residuals jumped by 0.7 % of the range between neighbours,
  which is the solver and not the line. On the fixed 100 ps step with the kick's start
  values the delay still crept by about 1 ps a cycle, which leaves about 15 ps against the
  settled value after the filter's 15 cycles. The held runs now take running_start's
  refined start values on the same fixed step and read the second and third edges, which
  move by 0.03 to 0.1 ps a cycle. What remains is a structure of about 0.4 % of the range
  between the unary elements' codes that the DAC bench's transfer does not show (its
  nominal INL is zero), so the spline cannot carry it between its knots, and the
  compare codes read 0.355 % at tt, 0.537 % at slow and 0.554 % at fast (model bench,
  design runs, extracted line). The held runs cost about 60 s each, four at a time.

Lag that follows the current
  The profile bench's first cut read 4.627 % against 3 % on the triangle tables (tt, 500
  kHz). Its held delays came from the trim search's adaptive step, 29 ps (0.59 % of the
  range) short of the fixed step, and its model took one time constant (162 ns), while the
  AC runs give 149 to 185 ns from code 0 to 255 and from the NMOS to the PMOS gate. The
  transistors lagged the model by up to 3.5 % in the falling half, where the code
  falls fastest. Reread on that run's edges, held delays on the fixed step give 3.52 %,
  a time constant that follows the current (the mean of the two gates at codes 0, 128 and
  255) 3.04 %, and the departure through the model bench's 13 codes as well 2.74 %. The
  model now takes the lag table, and the profile bench holds five codes on its fixed step
  for the law and a coarse departure. On the designed band B table it reads 1.951 %
  (worst at cycle 114, code 200, mean 0.104 %; tt, word 7, extracted line, 30.6 CPU
  minutes).

Where the period of band B runs
  As a bench of its own the profile comparison started only after every run of the
  locked rows had started, 63 minutes into a CI run, and its 30 minutes then set the
  run's end (CI run of commit ee195a0). It now runs inside the ramp bench at tt, beside
  the ramp run and the code-255 stretch, from the same trim search, and prints
  ``profile_error_pct``. ``benches/profile.py`` keeps the long run.

One period at 50 kHz on the transistors
  ``make band-long`` was started on the designed tables with the profile bench of commit
  5c441c4 (held delays at codes 0 and 255, one time constant). Beside the CI run its
  deck ran at about 0.75 of a core and cost about 5.8 CPU s a cycle, so its 2,060 cycles
  needed about 200 CPU minutes. It was stopped after 76.5 CPU minutes of the deck,
  because it could not end within the working session and slowed the CI run. No band
  line from the transistors is recorded yet; the run stands in ``signoff/pending``.

Generator bench and flow
------------------------

The profile's own steps against the 10 ps bound
  The logic bench's reference model first used a 100 ns filter, and the 50 kHz profile
  then read 10.34 ps a cycle at 5.0 ns against the bound of 10 ps (233 cycles over in
  three periods). The smooth profile peaks at 9.18 ps, and the code's 1-LSB steps add
  the rest. The plan's 0.103 % for this case says the same. The bench now uses the
  smallest lag that the model bench measured (138 ns), which gives 9.953 ps. The bound
  holds from about 133 ns up, so a filter made faster by more than 4 % would break it.
  The finding is M1 in ``doc/design_review.rst``.

Flow traps
  ``benches/flow.py`` runs the kit's stock OpenROAD flow on ``modgen`` (``flow/``) and
  times the routed design with one Liberty corner loaded at a time. Five traps were met:

  1. ``sta::max_fanout_violation_count`` crashed openroad (signal 11) after the SPEF was
     read. The script counts the violators of ``report_check_types`` instead.
  2. 45 % utilisation asked for came out at 50 %, because timing repair and the clock tree
     grow the synthesised area from 12,673 to 14,000 um2. 40 % gives 45.3 %.
  3. The flow finds ABC's clock period by the SDC's variable ``clk_period``, so the SDC
     keeps that name.
  4. Port delays count from the clock pin, so the tree's latency (about 0.24 ns at fast)
     counts against input hold. The flow added hold buffers, and the worst hold path at
     both corners was an input (``hold_code[5]``). With the ramp synchroniser (R34) the
     worst hold path at fast is the reset synchroniser's second flop.
  5. The kit's Liberty (revision 0.1.4) differs from the flow platform's copy (0.1.3) in
     footprint names, so the configuration names the kit's files for synthesis too.

  The run gave slack of 0.1197 ns at slow and 0.0667 ns at fast (both hold), setup slack
  of 4.55 and 5.27 ns, no routing violation, 1077 cells and 14,003 um2 of cells, at 232
  to 266 CPU seconds. Timing uses the flow's one nominal extraction at both corners, so the
  5 % derate is the only margin on wire RC. With the ramp synchroniser and the load at the
  lower vertex (R34) the CI run of commit 7764c71 gave 0.1459 ns at slow and 0.0651 ns at
  fast, no routing violation, and 1192 cells with 14,884 um2 of cells at 44.9 %.
  With the profile pin and the designed tables (50 segments) a flow bench run on the
  tables of commit 14ac8b6 gave 0.2238 ns at slow and 0.0641 ns at fast (both hold), setup
  slack of 0.6147 ns at slow through the table's read path, no routing violation, and 2303
  cells with 26,938 um2 of cells at 42.5 %, at 1312 CPU seconds, most of it in detailed
  routing.

Supply current of the generator
  The supply bench first counted only the analog core, because d_cosim's bridges draw no
  current, so the generator's logic went unpriced. It now takes ``modgen`` through the
  stock flow to clock-tree synthesis, simulates that netlist in Icarus over one 50 kHz
  period in ramp mode, checks its code against the twin on every cycle, and costs it with
  OpenROAD's ``report_power`` at the corner's library with placement parasitics
  (``porspread/logic_power.py``, ``flow/power.tcl``). On the one-cycle accumulator the
  logic drew 1.17 mA at tt, so the macro drew 2.60 mA against 2 mA. The 116 flip-flops
  took the clock on every edge, and the flow's buf_8 clock tree alone drew 0.39 mA.

  The figures below are the logic's current at tt from the same costing, run outside the
  bench on each variant of the RTL and the flow configuration (tt library, one period of
  activity):

  .. list-table::
     :header-rows: 1

     * - Variant
       - Logic at tt
       - Cells after CTS
     * - one-cycle accumulator, buf_8 tree
       - 1.17 mA
       - 26,536 um2
     * - one-cycle accumulator, buf_2 tree
       - 0.94 mA
       - 25,977 um2
     * - accumulators a pair of cycles a clock, clock gates on the rare registers, buf_2
       - 0.62 mA
       - 36,526 um2
     * - the same with ABC's area script
       - 0.55 mA
       - 29,684 um2
     * - the same without dummy loads or delay buffers in the tree
       - 0.51 mA
       - 29,382 um2
     * - upper bits of slope and position gated apart
       - 0.46 mA
       - 28,987 um2
     * - quarter ends from the segment count (the design now)
       - 0.43 mA
       - 28,854 um2

  A pair with one shared adder and muxed inputs drew 0.62 mA against 0.55 mA for two
  adders, because its adder toggled on every cycle. Denser placement (55 and 65 %
  utilisation) moved the logic by about 1 %. Sixteen fraction bits would have saved another 0.04 mA and
  1,900 um2, but the triangle's step of 1070 units is no multiple of 16, so its curve
  would have changed. Four cycles a clock would need three adders in series on one cycle
  or a second position register, which gives back what the slower clock saves.

  The supply bench on the design now (commit 483fe53, extracted line) reads 1.873 mA at
  tt (analog 1.432, logic 0.441), 1.684 mA at slow (1.295 and 0.389) and 2.148 mA at fast
  (1.645 and 0.503). The fast corner misses the project's own 2 mA row
  (``supply_each_corner``), and stands in ``signoff/pending``: the logic would have to
  draw 0.355 mA there, about 30 % less than the pair-wise design. The analog side has no
  such margin either. The supply deck of that corner with an ammeter in each block's vdd
  (run by hand on the CI run's deck of commit 994d711) gives the line 1.331 mA, the DAC
  0.206 mA, the output stage 0.057 mA, the input buffer 0.025 mA (and 0.011 mA on vddd) and
  the mirror 0.016 mA. Only the line could give 0.15 mA, and its current sets the jitter
  rows that already miss at fast. The bench costs about
  4 CPU minutes a corner, 2.5 of them in ngspice and 1 in the flow.

  The flow bench on the same commit gave 0.1627 ns at slow and 0.0651 ns at fast (both
  hold), setup slack of 0.5201 ns at slow, no routing violation, and 2776 cells with
  29,020 um2 of cells at 42.3 %, at 557 CPU seconds.

  The CI run of commit 994d711 (clean clone, 8 cores, another machine than that of commit
  a571c7e) gave the same supply and flow figures (the flow at 571 CPU seconds), and every
  other row read as in the CI run of commit a571c7e, because the generator's codes are
  unchanged. The whole run took 2,043 s (34 minutes, 229 CPU minutes), the sign-off rows
  1,522 s and the planted faults 376 s.

  The CI run of commit ecc8f10 (one OpenROAD runner for both flow benches, same clean-clone
  set-up) gave the same figures in 2,260 s (38 minutes, 248 CPU minutes), the sign-off rows
  1,643 s and the planted faults 472 s. The benches' CPU minutes, read from the process
  times of every process in a bench's run folders every two seconds (which misses
  processes shorter than that and the flow's own steps, which run in the flow's folder),
  were: ramp 66.2, trim 37.1, model 29.6, duty 17.2, jitter 15.8, supply 6.6 (its three
  flow runs to clock-tree synthesis, about 1 each, come on top), DAC 6.0, band 2.2,
  pmos_ratio 2.1 and logic 0.3, and the flow 10.8 by its own account. The planted model
  fault took 31.0, the logic fault 0.3 and the DAC fault 0.2 as sampled.

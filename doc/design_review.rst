Design review
=============

The plan was read against the specification by reviewers who had no part in it, working concrete cases
by hand, and a second reading added three cases (S1 to S3). The built converter was then read again,
which added four more (A1 to A4). Fitting the real-number model raised one more (M1), which the review of the finished converter measured, and that review added B1 to B5. The table keeps each finding, its fix and what covers it now. "Not run yet" means that no test or run of this project shows the finding closed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 0.5 V range, tt, 20% input: with the pair's well at its source, the off device couples the moving
       common source to the hold capacitor through about 0.15 pF (k of 3.5%), moving the code by about
       6 LSB against a model without k.
     - high
     - Well at vdda, 8 pF hold, and (added here, see S1) balanced sampling of the pair, so the held node
       carries the same charge at the hold and at the crossing.
     - Coupling bench (project rows held_node_k and held_node_curvature); convert_0v5 rows; model_agreement
       at every corner, whose model takes the held error at the crossing from the held-error bench.
   * - R2
     - 1.0 V range, ss_cold with cap wcs, 1.2 V input: a 1152-clock window leaves 1.9% of slope margin,
       so about one die in six overflows below full scale.
     - high
     - 1280-clock window counted three clocks past, ovf with code 2047, ramp mirror of 72 um2 per side,
       iref shunt of 1 GOhm in benches.
     - The logic bench (logic_bench row, tb/vicslope_logic_tb.sv: the last window clock and the first clock past it). The conversion
       of 1.19 V at ss_cold with three mismatch samples (`make conversion-extremes`), run outside CI on
       the one-stage preamp: codes 1207 to 1218 of a last count of 1282, none an overflow
       (doc/design_notes.rst). Not repeated with the second stage yet (signoff/pending, crossing-runs).
   * - R3
     - ff_hot, 1.0 V range, ramp near 0.2 V: with 8 kOhm loads the steered drain leaves saturation and the
       pair's gate loads the ramp with about 0.25 pF for the first 85 mV.
     - high
     - 5.2 kOhm loads, fully steered drop 0.47 V at ff_hot. The ramp bench takes the crossings with the
       preamp against a floating held input (see A1).
     - ramp_inl_1v0 and ramp_inl_0v5 at both temperatures.
   * - R4
     - ss, -40 C, vddd 1.08 V, vdda 3.6 V: the up-shifter's NMOS cannot overcome a cross-coupled PMOS of
       ten times less width, so clk3 never toggles.
     - high
     - Weak cross-coupled PMOS and a pull-down that wins by three times at that crossing.
     - The up-shifter's own bench (benches/blocks/upshift.sp) at ss_cold with vdd of 3.6 V, run outside
       CI: pull-down ratio 4.15, and 8.5 at the ss_cold_x crossing (`make crossings`). The convert_0v5
       mismatch samples at ss_cold in CI.
   * - R5
     - ff_hot with cap bcs: full scale spans about 922 raw counts, so a 10-bit remap leaves about 100
       codes unreached.
     - high
     - No remap anywhere. Codes stay raw, and linearity uses the two-point LSB and offset.
     - The logic returns the raw count (the logic bench's reference). density_dnl_1v0
       and density_dnl_0v5 at every corner, on raw codes with the LSB and offset of the two-point line.
   * - R6
     - Six crossings 2047 ns apart land at clock phases 0 to 8.3 ns, so a first-edge check fails by
       construction and latch kickback moves the zero crossing by 1 ns.
     - high
     - Delay taken at the preamp's zero crossing with the latch in reset. A separate clocked run counts
       late decisions. Six crossings of 50 clocks, offset 1.4 ns from each other.
     - delay_variation at both temperatures (delay.variation_ns, delay.late_decisions).
   * - R7
     - The noise budget took gm/ID 18 at 125 C, where the hv PMOS tops out at 18.1 to 18.7 and a pair sized
       at 27 C gives about 14.
     - medium
     - gm/ID taken at 125 C from the project's tables, pole near 50 MHz at tt and under 60 MHz at ff_hot,
       kT/C at cap bcs.
     - noise at both temperatures, met (worst 60.6 uV rms at ff_hot, 125 C, in the clean-clone CI run at
       a75c2f2). noise_stretch is met there too.
   * - R8
     - Twenty whole-circuit runs and long clocked delay sweeps cost 250 to 290 CPU-minutes.
     - medium
     - Row-by-row CPU budget, short delay crossings, model conversions resolved arithmetically.
     - The CI log's time for each part, recorded in the README. Not closed: the clean-clone run at
       6f293b9, with every block drawn and extracted, took 79.0 minutes on 8 cores, CI's own run of
       e4ef232 69.5 minutes, and the clean-clone runs at 2b2fcb2 and a75c2f2 46.7 and 49.2 minutes. The
       runs at 55bb8a9 and 58286a2 failed when the agreement bench and the power deck ran past their
       time-outs, which patience = 2 has doubled since. The rows need about 19,000 CPU-seconds, two
       thirds of it whole-circuit simulation, and the agreement bench's two long conversions (about 1,100
       clocks each) end them. doc/design_notes.rst has the simulator settings and orders tried to cut
       them, none of which was kept.
   * - R9
     - 1.0 V range, ff and 125 C: the off C2 switch may leak 20 to 44 nA and bow the ramp by 0.9 to 2 LSB.
     - medium
     - C2 switch of L = 2 um, tens of pA at ff and 125 C.
     - ramp_inl_1v0 at ff_hot and 125 C.
   * - R10
     - C1 and C2 each need about 6,800 um2, over the 5,625 um2 of the kit's largest MIM.
     - medium
     - Every MIM built from repeated cap_cmim units of at most 75 by 75 um, with no m=.
     - The netlists (spice/ramp.spice: eight units of 41.26 um), and the kit's DRC deck on the drawn
       ramp in CI (signoff/ramp.toml and signoff/vicslope.toml), which applies MIM.g to every unit.
   * - R11
     - 0.5 V range with mismatch, input at 0.201 V: with 1.1 mV of offset sigma, inputs below 0.2 V plus
       3.3 mV decide on the first clock and about 7 codes collapse.
     - medium
     - Ramp starts below VRST through a defined negative pedestal (kick capacitor on the reset gate and
       the preamp's gate charge at connect), about 32 to 34 clocks (see A2).
     - The trip-point bench with 30 mismatch samples at ss_cold and ff_hot (`make trip-mismatch`) and
       the conversion of 0.2005 V with five mismatch samples at each (`make conversion-extremes`), run
       outside CI on the one-stage preamp and recorded in doc/design_notes.rst, not repeated with the
       second stage yet (signoff/pending, crossing-runs). The project row trip_headroom in CI.
   * - S1
     - 0.5 V range, gain 4: the held-side drain rises 0.25 V by the crossing, lifting the held level by up
       to 2.6 LSB for inputs far from VRST and not at all near it, a saturating curve of about 1.4 LSB of
       INL that a linear k in the model hides.
     - high
     - Balanced sampling: the preamp's ramp input tracks vin with the hold, so the pair is in the same
       state at the hold and at the crossing. One clock after the hold the ramp input is parked at 0 V,
       and it joins the ramp after release (see A1).
     - Coupling bench (held_curvature_lsb 0.013 LSB at tt and 0.10 LSB at ff_hot, against about 2 LSB
       before the fix). The model takes the held error against the input from its own bench, dense near
       VRST, and the density rows run through it. The planted fault park_on_hold, which unbalances the
       pair at the hold, is caught by density_inl_1v0.
   * - S2
     - Range changed from 1 to 0 after a 0.7 V conversion: C2's bottom plate floats at about -0.5 V after
       reset and leaks into the ramp for microseconds, about 12 LSB low; continuous 1.0 V conversions
       drift with leakage.
     - high
     - C2's switch is closed during tracking in both ranges and opens for the 1.0 V range when smp falls.
     - The logic bench (c2_on during tracking and at the hold, against the range registered at the first tracking clock). The range-change bench
       (benches/range_change.sp) runs a 1.0 V ramp after a 0.5 V range ramp and holds it to a fresh one
       (project row ramp_range_change, at most 1 LSB).
   * - S3
     - An early-tripping comparator holds comp at 1 through tracking; the synchroniser still holds those
       ones after release and the logic returns a code of 0 to 2 instead of about 6.
     - medium
     - The logic ignores comp until the first evaluation after release has passed the synchroniser.
     - The logic bench (logic_bench row) runs the RTL around the model, which drives comp during tracking from its
       offset and noise, with offsets of +4 and -4 mV; the planted fault sync_gate_off_by_one is caught
       there.
   * - A1
     - The pair's ramp-side gate capacitance roughly doubles over the 200 mV before the crossing. For
       inputs near 0.2 V the reset switch supplied part of that charge before release, so the crossings
       bent by 1.2 to 1.4 LSB (endpoint INL) near the bottom of each range, while the ramp rows, taken
       with the other input above the ramp top, read 0.2 LSB.
     - high
     - The ramp rows are taken at the crossings (benches/ramp.sp). The pair's ramp input is parked at
       0 V from sel to release and joined to the ramp a few ns after the reset switch is off, so its
       whole transition charge comes from the ramp capacitor for every input and becomes offset.
       Weighed against four times the ramp current and bank, and a ramp started 0.2 V below the lowest input
       (doc/design_notes.rst).
     - ramp_inl_1v0 and ramp_inl_0v5 at every corner and at -40 and 125 C. The density rows through the
       model, whose shape comes from the same crossing bench.
   * - A2
     - 0.5 V range, ss_cold, input at 0.2 V: the smallest start pedestal cleared the comparator offset
       at about 2.2 sigma, from five samples.
     - medium
     - Offset sigma from 30 mismatch samples of the trip-point bench (benches/trip.sp) at ss_cold and
       ff_hot. The charge taken at connect adds about 5 LSB of pedestal, and the pedestal less the held
       error clears 3 sigma at both corners (doc/design_notes.rst).
     - `make trip-mismatch`, run outside CI on the one-stage preamp and recorded, not repeated with the
       second stage yet (signoff/pending, crossing-runs). The project row trip_headroom on six samples at
       each of ss_cold and ff_hot in CI. The conversion of 0.2005 V with mismatch at ss_cold and ff_hot
       (`make conversion-extremes`), recorded.
   * - A3
     - The noise bench drove the preamp from an ideal source and left out the sel switch and the ramp's
       frozen reset noise.
     - low
     - The noise bench drives the preamp's ramp input from the 1.0 V range's bank through the
       sample-and-hold's connect switch, at 0.2, 0.7 and 1.2 V, and adds sqrt(kT/C) of the ramp bank,
       measured on the ramp block, as its own term beside the hold's.
     - noise at both temperatures, met (worst 60.6 uV rms at ff_hot, 125 C, in the clean-clone CI run at
       a75c2f2). noise_stretch is met there too.
   * - A4
     - When sel moved the pair's input from vin to the ramp, its gate charge landed on the ramp, and C2
       recovered through its switch too slowly, so the 0.5 V range started up to 0.4 LSB high in
       proportion to the input.
     - low
     - Removed by the fix of A1: nothing lands on the ramp before release, so no gain term is carried.
     - The crossing bench prints the start shift over the inputs of 0.45 V and above
       (ramp.start_shift_1v0_lsb and ramp.start_shift_0v5_lsb, at every corner in CI).
   * - M1
     - The specification's noise estimate leaves out the latch. An S-curve of the latch put its own noise
       at about 550 uV at its input, which the one-stage preamp's gain of 3.2 to 4.3 divides too little:
       the comparator read about 146 uV at tt and 190 uV at ff_hot, 125 C.
     - high
     - A second resistively loaded PMOS stage in the preamp (60 uA, 10.4 kOhm loads, the latch's common
       mode kept near 0.3 V), which raises the gain ahead of the latch to 15.5 at ff_hot, 125 C and 25.5
       at tt, and lowers the bandwidth to 13 to 18 MHz. Weighed against NMOS current sinks beside the
       loads and a larger latch (doc/design_notes.rst). The preamp is redrawn with interleaved loads.
       The model's comparator noise now holds the S-curve's term, and the hand estimate is gone.
     - The comparator_noise bench (benches/comparator_noise.py): the noise row and the latch's term from
       an S-curve of the whole comparator, with its kT/C construction check. Own rows comparator_noise
       (150 uV), comparator_noise_stretch (100 uV) and latch_noise_construction (10%) at tt, ss_cold and
       ff_hot, each at its own temperature. The other temperatures are `make comparator-noise`, outside CI.
       The density rows through the model's noise.
   * - B1
     - ff_hot, 125 C: the noise bench tied the held node and the ramp node to the common mode through
       100 MOhm, and the hold switch's leakage left the pair 30 to 50 mV off balance, a state that no
       decision sees. With the two-stage preamp the same ties drove the noise row to 185 uV.
     - medium
     - Both ties are 1 MH, a short for the operating point and open in band. The gain is referred to
       vpin - vhold, and the bench prints the largest imbalance of its operating points.
     - Own row noise_imbalance (at most 1 mV) at every corner and at -40 and 125 C, beside the noise rows.
   * - B2
     - The 1 uA ramp source's current noise, integrated on the bank from release to the crossing, was in
       no figure: about 50 uV at the top of the 0.5 V range and 100 uV at the top of the 1.0 V range.
     - medium
     - The ramp noise bench (benches/ramp_noise.sp, tools/ramp_noise.py) gives the term at four levels of
       each range, and the comparator_noise bench adds it to the comparator's noise and both kT/C terms.
       The model draws it once a conversion from a table of level and uV. Degeneration of the bias and
       ramp mirrors was measured and is not needed at today's comparator noise (doc/design_notes.rst).
     - Own rows converter_noise (top of the 0.5 V range) and converter_noise_1v0 (top of the 1.0 V range),
       at most 150 uV at tt, ss_cold and ff_hot. The density rows through the model's noise table.
   * - B3
     - The agreement row converted only on the 0.5 V range, so the model's 1.0 V slope, shape and held
       table fed the density rows unchecked.
     - medium
     - A conversion of 1.15 V on the 1.0 V range on a worker of its own in the agreement bench.
     - model_agreement at every corner.
   * - B4
     - The crossing bench runs with the count clock held low, so a nonlinearity tied to the clock
       (kickback onto the ramp and the held node, clk3 feedthrough, slow resolution near a crossing)
       cannot appear in the model's density DNL.
     - low
     - A staircase of 32 transistor conversions in quarter-LSB steps over eight codes near 0.45 V on the
       0.5 V range at tt, each against the model's code (benches/staircase.py).
     - `make staircase` at tt, outside CI: 30 of 32 codes equal, two transitions a quarter LSB early in the model, largest difference one code (doc/design_notes.rst).
   * - B5
     - Lesser findings of the same review: rst_n's release was called asynchronous while the flow times it
       as a synchronous input; the preamp's loads lay side by side; the notes gave the wrong reason for
       the merged pair's larger offset; the delay bench drove the preamp's ramp input through 100 Ohm
       rather than the connect switch.
     - low
     - The datasheet says that rst_n must be released synchronously to clk. The loads of both stages are
       interleaved. The notes give the kit's unscaled length and width draws as the reason. The delay
       bench drives the ramp input through the sample-and-hold's connect switch.
     - The datasheet and design notes as written; the drawing in layout/draw.py (doc/layout_preamp.png);
       delay_variation and delay_late_decisions.

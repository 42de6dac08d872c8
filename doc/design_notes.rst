Design notes
============

Each failure met while designing vicslope, with its cause and the fix. Figures name the bench and
corner that showed them.

Bias cascodes in triode
-----------------------

The first bias block gave the right currents (1.00 uA ramp, 99.4 uA tail) but left 0.12 V across the
ramp cascode and 0.03 V across the tail cascode (biasop deck, tt). The cascode-bias diodes (1u/20u
and 1u/4u at 5 uA) were far too weak, so vbpc and vbpca sat almost a volt too low. We swept both diode
sizes at ss_cold and took 4u/12u and 1u/1u, which leave 0.59 to 0.78 V across the ramp mirror and 0.27
to 0.36 V across the tail, with the cascode saturated, at tt, ss_cold and ff_hot.

Preamp pole too fast
--------------------

With 4.5 kOhm loads and 16 um MIM units the preamp pole was 80 MHz at tt, well above the 50 MHz that the
noise budget assumes. We raised the loads to 5.2 kOhm (gain 4.3 at tt, fully steered drop 0.47 V at
ff_hot) and the MIM units to 20.5 um, which gives 45 MHz at tt and 54 MHz at ff_hot.

Held-node coupling
------------------

The coupling bench showed the held input lifting by 0.46 LSB at 15 mV above VRST and by 8.6 LSB at
0.7 V on the 0.5 V range (tt), with k falling from 2% to 0.8% over the span. The curve is strongly
nonlinear near VRST (about 2 LSB of INL). The cause is the state of the pair at the hold instant. With the
ramp input at VRST the held-side device is off when the input is sampled, then passes through its
steering region before the crossing, and its gate charge at the crossing differs from that at the hold by
an amount that saturates with the input.

The fix is balanced sampling. During tracking the preamp's ramp input is preset to vin by a second switch
that opens with the sample-and-hold, so the pair is balanced at the hold instant exactly as it is again
at the crossing, and the charge on the floating held node is the same at both. One clock later (sel) the
ramp input moves to vramp while the reset switch still holds the ramp, and the ramp is released two clocks
after that. The coupling bench then gave k of -0.12% and a held-error curvature of 0.01 LSB at tt. This
costs one extra logic phase, one more up-shifter and a hold phase of three clocks instead of two.

Hold pedestal
-------------

With the first switch (20 um NMOS and PMOS) and half-size dummies clocked in antiphase, the held level
fell 3.2 to 5.7 mV below the input (ss_cold to ff_hot). That ate the ramp's negative start pedestal, so an
input at 0.2 V would have decided at once. The dummies switched on during the same edge, while the main
switch still connected the hold node to vin, so they filled from the source and cancelled nothing. They
are now clocked by sel, one clock later, when the hold node floats, and the switch is smaller (8 um NMOS,
16 um PMOS), still tracking in about 12 ns through 1 kOhm. The held error at the crossing is now -1.6 to
-2.8 LSB of the 0.5 V range over the corners, linear in the input, and the ramp still starts about 5 LSB
below a held 0.2 V input.

Ramp start pedestal
-------------------

The kick capacitor (2.4 um MIM) and the reset switch first gave a start pedestal of 5.8 to 7.2 LSB in
both ranges (ramp bench, tt). A conversion of 0.2 V on the 0.5 V range with five mismatch samples at tt
(convert_one bench) then read codes 6, 6, 16, 15 and 13. That is a comparator offset of about 4.9 LSB
sigma (2.4 mV), more than the 1.1 mV that the first offset budget assumed, so the pedestal covered the offset at
little more than one sigma. The kick capacitor then went to 5 um, which gave 13 to 19 LSB over the
corners, and the same five samples read 15, 15, 26, 25 and 22 (the lowest possible code is 3). It is 8 um
now, for the reasons under "Start pedestal against the offset" below. Those offsets were taken on the
schematic, which overstates the pair's mismatch (see that section). Note that C2 sits behind its
1.5 kOhm switch at release, so the kick first lands on C1 and spreads to C2 over about 15 ns; the
pedestal is taken from the ramp line extrapolated back to the release instant.

Ramp INL read before release
----------------------------

The first ramp figures were 7.5 and 14 LSB. Opening C2 at 280 ns on the 1.0 V range dips vramp below
0.2 V, and the endpoint fit took that recovery, before release, as the ramp's first crossing of 0.2 V.
The post-processing now reads only samples after release.

Preamp gate charge at the crossing
---------------------------------

The ramp rows were first taken with the preamp's other input held above the ramp top, a state that
no conversion sees, and read 0.2 LSB. The crossing bench (benches/ramp.sp) now runs one conversion's
sequence for each held level, with the real sample-and-hold, ramp, bank and comparator, the latch in
reset, and takes the time at which the preamp's output crosses zero. With the sel switch of the first
design, which joined the pair's ramp input to the ramp while the reset switch still held it at VRST,
the endpoint INL of those times was 1.35 and 1.02 LSB at tt, 27 C (1.0 and 0.5 V ranges), and 1.38 and
1.23 LSB at -40 C. As the ramp nears the held level the pair leaves full steering and its ramp-side
gate capacitance roughly doubles. For inputs near 0.2 V the reset switch supplied part of that charge
before release, so those crossings came early.

Three cures were weighed with the same crossing bench at tt (-40 and 125 C), each on a copy of the
design:

.. list-table::
   :header-rows: 1

   * - design
     - INL 1.0 V range
     - INL 0.5 V range
     - start shift, 0.5 V range
     - cost
   * - first design
     - 1.38 LSB
     - 1.23 LSB
     - 0.28 LSB
     -
   * - four times the ramp current and bank
     - 0.34 LSB
     - 0.36 LSB
     - 0.43 LSB
     - four times the bank area (24 more units, about 41,000 um2 of MIM)
   * - VRST at 0 V, so the ramp starts 0.2 V below the lowest input
     - 0.09 LSB
     - 0.10 LSB
     - 0.32 LSB
     - about 205 more clocks on the 1.0 V range and 410 on the 0.5 V range
   * - park and connect (chosen)
     - 0.09 LSB
     - 0.11 LSB
     - 0.05 LSB
     - a negative pedestal of about 5 LSB, five small switches

The chosen design parks the pair's ramp input at 0 V from sel to release, with two series NMOS gated
by sel and rst, and a connect switch joins it to the ramp a few ns after the reset switch is off. The
connect switch's gate comes from an inverter with a weak 0.5/20 um PMOS, which delays its turn-on by
2.9 to 3.2 ns after rst passes 0.8 V at tt, ss_cold and ff_hot (probe runs of the crossing deck). The
pair's whole transition charge, from 0 V to the crossing, then comes from the ramp capacitor for every
input, as with VRST at 0 V but without its extra clocks. Its share at connect is a fixed negative
pedestal of vrst x Cgate / C, about 5 LSB in both ranges, since C x LSB is the same in both. A smaller
input pair with more tail current was not run. It would need about a quarter of the gate area for the
same charge ratio, which raises the pair's offset twofold and its noise, against a noise figure that
already has the least margin of the comparator's rows.

With the chosen design the crossing bench gives, at each corner and temperature:

.. list-table::
   :header-rows: 1

   * - corner
     - INL 1.0 V range
     - INL 0.5 V range
     - start shift 1.0 / 0.5 V range
   * - tt, -40 C
     - 0.053 LSB
     - 0.022 LSB
     - 0.007 / 0.008 LSB
   * - tt, 125 C
     - 0.088 LSB
     - 0.107 LSB
     - 0.044 / 0.045 LSB
   * - ss_cold, -40 C
     - 0.048 LSB
     - 0.011 LSB
     - 0.003 / 0.004 LSB
   * - ss_cold, 125 C
     - 0.079 LSB
     - 0.106 LSB
     - 0.043 / 0.049 LSB
   * - ff_hot, -40 C
     - 0.044 LSB
     - 0.008 LSB
     - 0.006 / 0.002 LSB
   * - ff_hot, 125 C
     - 0.115 LSB
     - 0.160 LSB
     - 0.046 / 0.045 LSB

These are `signoff sim signoff/vicslope.toml ramp` runs on the schematic at each corner, made while
designing. The start shift is the spread of the ramp 100 ns after release over the inputs of 0.45 V
and above, where the pair is fully steered by then. It was 0.28 LSB on the 0.5 V range with the first
design, because the pair's charge landed on the ramp at sel and C2 had not recovered through its switch
by release. Since nothing lands on the ramp before release now, the finding on the sel edge is closed
by the same change and no gain term is carried for it.

Start pedestal against the offset
--------------------------------

The trip-point bench (benches/trip.sp) runs one conversion's sequence for a 0.2 V input on the 0.5 V
range, with the count clock running and the latch clocked, and counts the clocks from release to the
edge on which the latch first decides that the ramp has passed the held level. With the 5 um kick
capacitor, 30 mismatch samples gave 18.6 clocks on average and 7.9 clocks sigma at ss_cold, and 17.9 and
8.2 at ff_hot, so the pedestal less the held error (about 17 clocks at both) cleared the offset at only
about 2.1 sigma. The offset at the trip is 7.0 LSB sigma at ss_cold and 8.4 LSB at ff_hot (3.4 and 4.1
mV). These runs used the schematics of that time.

The bench first took the ramp's lowest point after release as its start. On the 0.5 V range the kick lands
on C1 first and spreads to C2 through its switch, so that point lies 7 to 14 LSB below the line that the
ramp then follows, and the figure read far too well. It now counts clocks, which is what the logic counts.

On the schematic most of that offset was the preamp's: 3.0 mV sigma at tt from 20 mismatch samples of a
DC sweep of the preamp alone, and 2.8 mV with ideal resistors in place of the rppd loads. The same sweep
on the extracted preamp gives 0.79 mV. The schematic writes each half of the pair as one device of 25
fingers, while the extracted netlist has 25 separate fingers. The kit's mismatch model (its hv MOS
mismatch library) scales the threshold and mobility draws with the device's whole area, so those are the
same in both netlists. Its length and width draws (3 nm sigma each) are not scaled. One device of 25
fingers draws one length for all of them, while 25 separate fingers draw 25 lengths that average out, and
near the minimum length a few nm of L move the threshold. The excess of the schematic figure therefore
comes from the shared length and width draws. We read this from the model file and did not split the two
terms by simulation. Mismatch figures taken on a schematic with multi-finger devices read too high here
(pessimistic, not wrong), and the trip and conversion runs with mismatch are taken with the comparator
extracted.

Before this was found the kick capacitor was enlarged to 8 um square (64 um2). Ten mismatch samples at
tt, still on the schematic, then gave 35 clocks on average and 10.2 clocks at the mean less 3 sigma
(signoff sim of trip). We kept it, because it costs about 18 clocks of a window that keeps its margin at
full scale (see the runs outside CI below), and it covers the offset with room to spare. The project row
trip_headroom holds the mean less 3 sigma of six samples to at least 2 clocks at ss_cold and ff_hot in
CI, since a trip on the first clock reads as the lowest code.

Noise with the real source impedance
------------------------------------

The noise bench drove the preamp's ramp input from an ideal source. It now drives the 1.0 V range's bank
(C1, whose smaller capacitance gives the larger kT/C) at its bottom plate, and the bank reaches the preamp
through the sample-and-hold's connect switch. The held input floats on the hold capacitor. The bench
takes the worst of the preamp's input-referred noise at 0.2, 0.7 and 1.2 V, and adds the frozen reset
noise of the hold and of the ramp bank, each sqrt(kT/C) with C measured at 1 MHz on its own block. The
first cut tied both inputs to the common mode through 1 TOhm, and at 125 C the hold switch's leakage
pulled the held node 175 mV away and steered the pair (gain -7 dB). They are tied through a noiseless 100
MOhm now, whose corner lies below the band.

Extracted preamp in the converter's benches
-------------------------------------------

With the preamp extracted as Magic writes it, 72 fingers each as its own device, the first CI run took
11 to 13 minutes for each whole-circuit conversion deck, against about 5 before, and one of the five
mismatch samples of convert_0v5 at ff_hot stopped at 65 ns with ngspice's "timestep too small" at the
logic's done output. The converter's configuration now simulates the preamp from its extraction with the
parallel fingers of each device merged into one device of many fingers (tools/merge_fingers.py, make
merged). Every capacitance, and each device's total width and diffusion, stay as extracted. The same
sample then runs past 65 ns, with or without `.option rshunt=1e12`, run by hand from its folder. Note
that the merged pair draws its mismatch as one device again, so the converter's rows with mismatch see
the larger schematic offset of the pair (about 3 mV sigma), not the extracted 0.79 mV. The trip-point
runs recorded below were taken on the unmerged extraction. The analog configuration of the preamp
itself still simulates Magic's netlist as it is.

The merged netlist did not cure the stop: in the next CI run the same sample (convert_0v5, ff_hot,
sample 3) stopped at 1.055 us, on the clock edge that ends its first conversion, again with "timestep too
small" at done. The deck ran through with a step limit of 0.05 ns, and also with 0.5 ns instead of 1 ns,
where it read codes 67, 133 and 228 in 7.2 CPU-minutes, no slower than the other samples. The
conversion decks now limit the step to 0.5 ns. Adding `.option rshunt=1e12` did not help there.

Every block extracted in the converter's benches
------------------------------------------------

With the bias, sample-and-hold, ramp and up-shifter drawn, the converter simulates each from its
extraction with the parallel fingers merged, as the preamp. Their Magic netlists hold 130 devices where
the schematics hold 80. Unmerged, convert_1v0 at tt took 641 CPU-seconds against 540 for the schematics
(two runs side by side). Merged, the four blocks held 85 devices (80 since the bias's dummies are left
out, below), and the same deck took 545 CPU-seconds against 527 (again side by side) and read the same
codes as unmerged: 71, 146 and 254 with the middle code 0.34 LSB from the outer line, against 71, 146,
253 and 0.06 LSB on the schematics. convert_0v5 at tt read 67, 141 and 245 against 68, 141 and 246, the
noise row at tt 57.34 uV rms at 125 C against 57.33, and held_node_k -0.118% against -0.117%.

The first clean-clone run with every block extracted (2666ba5) stopped every whole-circuit run at
ff_hot, the five mismatch samples of convert_0v5 and the three agreement conversions, at the first
timepoint with "timestep too small". In the agreement's first deck at ff_hot, run by hand, the bias or
the ramp as a schematic let the run go on, while leaving the ramp's dummy MIM strips out did not. Leaving
out one device of the bias at a time put the stop on one dummy, a PMOS at the end of the ramp reference's
cascode row with drain, gate and source on vbp. Magic gives that dummy the whole diffusion of vbp (17.5
um2 and 218 um of perimeter in the raw extraction). The bias's merged netlist now leaves out its shorted
dummies, as LVS does (tools/merge_fingers.py --drop-shorted, ten fingers), and that deck and the
convert_0v5 deck of ff_hot sample 3 run past their first timepoint. That takes the dummies' junctions off
vbp and vbpa, about 1% of vbp's capacitance and a few percent of vbpa's, two DC bias lines. The bias's
own configuration still simulates Magic's netlist as it is.

The clean-clone run at 6f293b9, with every block extracted, met every row. Against the run at e4ef232,
with four blocks as schematics, the middle code at tt moved from 0.06 to 0.34 LSB on the 1.0 V range and
from 0.29 to 0.69 LSB on the 0.5 V range (limit 2 LSB), convert_0v5_corners from 0.79 to 0.41 LSB,
delay_variation from 0.372 to 0.348 ns, ramp_inl from 0.086 and 0.134 to 0.055 and 0.083 LSB, the density
INL from 0.117 and 0.168 to 0.104 and 0.109 LSB, held_node_curvature from 0.10 to 0.05 LSB, trip_headroom
from 10.8 to 17.6 clocks, comparator_noise from 69.5 to 69.0 uV rms and power from 1.325 to 1.315 mW.
model_agreement stayed at 1 LSB at worst. No row moved by more than its margin. The mismatch samples are
other circuits now, because the kit draws each device's mismatch in the order of the instances and the
extracted blocks hold other devices in another order. Sample 1 of convert_0v5 at ff_hot, for one, reads
47, 114 and 209 where it read 68, 135 and 230.

Runs outside CI
---------------

These runs take CPU-hours, so they are make targets rather than CI rows. Each was run once on the
one-stage preamp, with the preamp, latch and down-shifter extracted and the other blocks as schematics.
With the second stage only `make crossings` has been run again so far (below). The trip point with 30
samples and the conversion extremes have not.

`make crossings` with the two-stage preamp (`signoff sim signoff/crossings.toml BENCH --corner CORNER`
for each bench, at ss_cold_x and ff_hot_x, each at -40 and 125 C where its rows ask) met every row:

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold_x
     - ff_hot_x
   * - noise (worst, with imbalance)
     - 65.3 uV rms, 0.011 uV
     - 53.5 uV rms, 0.15 uV
   * - delay (variation, late decisions)
     - 0.325 ns, 0
     - 0.310 ns, 0
   * - ramp (INL 1.0 / 0.5 V range)
     - 0.056 / 0.073 LSB
     - 0.067 / 0.095 LSB
   * - coupling (k, held curvature)
     - -0.125%, 0.015 LSB
     - -0.057%, 0.066 LSB
   * - range_change
     - 0.285 LSB
     - 0.214 LSB
   * - trip, six samples (mean less 3 sigma)
     - 11.7 clocks
     - 10.5 clocks
   * - latch (decision at 1 mV, wrong decisions)
     - 2.39 ns, 0
     - 2.97 ns, 0
   * - downshift (slower edge)
     - 0.64 ns
     - 0.25 ns
   * - upshift (pull-down ratio, slower edge)
     - 8.5, 1.14 ns
     - 29.0, 1.03 ns

Note that benches/blocks/latch.sp still feeds the latch through the 5 kOhm source of the first stage's
output, while the converter's latch now sees the second stage's 10.4 kOhm. The latch's row bench
(benches/blocks/latch_decision.sp) has the second stage's network.

Trip point with mismatch (`make trip-mismatch`, 30 samples a corner):

.. list-table::
   :header-rows: 1

   * - corner
     - clocks to the trip, mean and sigma
     - fewest clocks
     - mean less 3 sigma
     - offset sigma
     - pedestal less held error
   * - ss_cold
     - 34.0, 2.6
     - 28
     - 26.3
     - 2.2 LSB (1.1 mV)
     - 33.9 clocks
   * - ff_hot
     - 32.3, 2.7
     - 26
     - 24.1
     - 2.9 LSB (1.4 mV)
     - 32.3 clocks

The pedestal less the held error clears 3 sigma of the offset by 27 clocks at ss_cold and 23 at ff_hot.

Conversion of 0.2005 V on the 0.5 V range with five mismatch samples (`make conversion-extremes`):

- ss_cold: codes 37, 38, 37, 40 and 37.
- ff_hot: codes 34, 34, 39 and 34. The third sample stopped at 65 ns, before its conversion began, with
  ngspice's "timestep too small" at the logic's done output, and gave no code. The same deck with
  `.option rshunt=1e12` added, run by hand from that sample's folder, passed that point and read code 36.

The lowest possible code is 3, so every sample that converted kept 31 to 37 codes of headroom.

Full-scale conversion of 1.19 V on the 1.0 V range at ss_cold with three mismatch samples (same target,
run with the merged preamp netlist and the 0.5 ns step limit): codes 1218, 1213 and 1207, none an
overflow. The last count is 1282, so 64 to 75 clocks of the window were left. Each run took about 25
CPU-minutes, over the half-hour limit of convert_one when the machine is loaded, so this target uses a
bench of its own (convert_long in signoff/crossings.toml) with a two-hour limit.

Each block's shortest bench at the specification's crossings (`make crossings`, corners ss_cold_x with
ss transistors at -40 C, 3.0 V and rppd and cap_cmim bcs, and ff_hot_x with ff transistors at 125 C,
3.0 V and rppd and cap_cmim wcs):

.. list-table::
   :header-rows: 1

   * - bench (blocks)
     - ss_cold_x
     - ff_hot_x
   * - noise (bias, sample-and-hold, ramp bank, preamp)
     - 100.5 uV rms at 125 C, over the 100 uV stretch target, under the 150 uV limit
     - 83.0 uV rms at 125 C
   * - trip (whole analog chain), 10 mismatch samples
     - 24.1 clocks at the mean less 3 sigma
     - 27.5 clocks at the mean less 3 sigma
   * - coupling (sample-and-hold, ramp, preamp)
     - k -0.13%, curvature 0.012 LSB
     - k -0.06%, curvature 0.064 LSB
   * - range_change (ramp, preamp)
     - 0.28 LSB
     - 0.22 LSB
   * - delay (preamp, latch), -40 and 125 C
     - 3.20 to 3.37 ns, variation 0.045 ns, no late decision
     - 4.44 to 4.71 ns, variation 0.081 ns, no late decision
   * - ramp (crossing bench), -40 and 125 C
     - INL 0.054 and 0.068 LSB
     - INL 0.065 and 0.092 LSB
   * - latch block bench
     - 1 mV decided both ways, at most 2.39 ns
     - 1 mV decided both ways, at most 2.97 ns
   * - downshift block bench
     - 0.64 ns
     - 0.25 ns
   * - upshift block bench
     - pull-down ratio 8.5
     - pull-down ratio 29

The coupling run at ff_hot_x first found no crossing at 0.7 V. With the larger pedestal and cap wcs that
crossing comes after 12 us, the deck's end, so the deck now runs to 13 us. The same would have failed
the coupling rows at ss_cold in CI. Nothing else missed a row at these crossings; the noise figure at
ss_cold_x exceeds only the stretch target, which gates nothing.

Whole-circuit start
-------------------

The first whole-circuit run stopped at the operating point: gmin stepping, source stepping and the
transient op all failed. d_cosim starts every logic output at 0, so at time zero the ramp is released,
the sample-and-hold is open and the preamp's ramp input floats, and the DC problem has no sound
solution. The conversion benches now start the transient from initial conditions (supplies, the ramp
at VRST, the held node and the preamp input at the first input, C2's bottom plate at 0 and the SR latch
in a defined state), with rst_n holding the logic in reset over the first three clocks.

Whole-circuit run time
----------------------

The first conversion deck took 95 s of CPU for 600 ns at tt, which puts three conversions at about 16
CPU-minutes. Almost all of it is device evaluation at about 200 timepoints a clock. ngspice drops trtol
to 1 whenever XSPICE devices are present; `set xtrtol=7` halved the time. The three conversions now run
back to back, a bench counter of done pulses steps the input, and the run stops at the last decision,
so a deck simulates about 4 to 5 us instead of a fixed 6.2 us.

With the agreement bench's conversion on the 1.0 V range and the comparator's noise bench, the CI run
would have taken about 50 minutes on 8 cores. A profile of 1 us of convert_1v0 at tt (ngspice's rusage)
showed 85% of the time in device evaluation, about 200 accepted and 70 rejected timepoints a clock and
3.6 iterations a point. The converter's configuration now runs at reltol 3e-4 instead of 1e-4, which is
1.6 times faster. convert_1v0 at tt read the same codes (70, 145 and 252) and the same decision times to
five digits, convert_0v5 with five mismatch samples ran through at ff_hot and ss_cold (the ff_hot sample
that once stopped with "timestep too small" among them), and every code stayed within the rows. The
crossing bench, however, moved its endpoint INL at ff_hot, 125 C by 0.018 LSB (0.086 to 0.104 LSB on the
1.0 V range), so the decks that read crossings to a hundredth of an LSB (ramp, held, delay, coupling and
range_change) keep 1e-4 by an .option line of their own.

reltol 1e-3 (ngspice's default) was tried too and rejected. convert_1v0 at tt ran only 1.25 times faster
than at 3e-4 and read 71, 146 and 253, every code one higher, because the first decision came a clock
later.

The first clean-clone CI run with the second preamp stage, the comparator-noise rows and the agreement
bench on both ranges took 2173 s for the converter's rows and 714 s for its planted faults, about 50
minutes in all. The rows kept the 8 cores busy (17 ngspice runs at once while the density and agreement
benches ran), so only less CPU shortens them. The faults took long because signoff gives each of the
three faults a third of the cores, two. The density bench at three corners, which the circuit fault
reruns, then ran in two rounds of about six minutes, most of each the latch's S-curve. The density fit
now uses four workers, and the model's latch term takes 20 decisions a level instead of the row's 40. The
agreement bench's fit uses three workers, and the own noise rows come first among the own rows, so their
multi-worker runs start while single-process runs fill the end.

The next clean-clone run, at 2b2fcb2, took 2263 s for the rows and 424 s for the faults, 46.7 minutes
in all. The faults gained what was expected, but the rows took 90 s longer, since the reordering moves
no CPU and the cores were as busy as before. The 40 minutes set for CI are still missed. What is left to
cut lies in the whole-circuit runs (17 convert runs of about 5 CPU-minutes, three agreement runs a corner
of 11 to 15), and the 27% of rejected timepoints in the profile above are where we would look first.

The run at a75c2f2 took 49.2 minutes. A perf profile of 1.2 us of convert_1v0 at tt put 73% of the CPU in
the PSP model's evaluation (psp103.osdi with its pow, log and exp calls) and 8% in the sparse solver, so
a whole-circuit run gets shorter only with fewer timepoints, fewer iterations or fewer transistors.
Each change was tried on that deck first, against a gear run at reltol 3e-5 (decision at 1.087854 us,
ramp less held input at 900 ns of -15.251 mV). The configuration's gear at 3e-4 reads the decision 3 ps
late and the difference 39 uV low.

- A charge floor for the truncation error of 1e-13 C instead of 1e-14 C halved the timepoints (7,516
  against 15,298) and read the difference 25 uV low. Three of the fifteen mismatch samples of
  convert_0v5 and two of the agreement's conversions then stopped with "timestep too small" while the
  latch regenerated, and floors of 3e-14 and 1e-12 C stopped in the same way at tt. Rejected.
- vntol of 10 uV and abstol of 100 pA saved no iterations, and KLU saved 4%.
- Trapezoidal integration took 11,201 timepoints instead of 15,298 (77 against 103 CPU-seconds in one
  batch) and read the difference 24 uV low. Over a whole conversion its error grows, though. The 1.15 V
  conversion of the agreement bench at tt sees the ramp pass the held level at 10.90288 us with gear at
  1e-4, 10.90310 us with gear at 3e-4 and 10.90200 us with trap at 3e-4, so trap is 0.9 ns (0.09 LSB)
  early against gear's 0.2 ns late. That conversion and the 3% input of convert_0v5's ss_cold sample 4
  both lie within a tenth of an LSB of a code edge. Gear at 1e-4 and 3e-4 reads 1055 and 77 there,
  trap reads 1054 and 76, which would have moved model_agreement at tt from 0 to 1 LSB and
  convert_0v5_corners from 0.79 to 0.41 LSB. The 1.15 V conversion took 652 CPU-seconds with trap and
  753 with gear. Rejected, because the codes it changes are the ones the tighter reference reads as gear
  does.
- Taking the kit buffers off the bench's own pins (rst_n, start and range into the logic, done and ovf
  out of it) would save 20 of the 213 transistors of a conversion deck. It was not kept, because the
  kit draws each device's mismatch in the order of the instances, and the logic's cells come first. Every
  analog device of a mismatch sample then drew other values, and convert_0v5's samples became other
  circuits.

The whole-circuit decks therefore keep gear at reltol 3e-4. The delay bench now simulates 320 ns a run
instead of 500 ns, because every crossing and decision lies before 285 ns. It printed the same figures
at tt to four digits (variation 0.1601 and 0.2285 ns at -40 and 125 C, no late decision) in about 40%
less time, and it runs six times in the delay rows and once in every fit of the model.

Two changes of order were tried in one clean-clone CI run and taken back. The model's fit started the
latch's S-curve beside its other block decks, and the agreement bench ran its fit beside its three
conversions instead of after the shortest one. Both leave every figure as it was (density and agreement
at tt), but they added about 20 processes while signoff's eight slots already held the density and
agreement benches. The load reached 28 on 8 cores, the agreement bench at tt had not finished after its
30 minutes, and the power deck, which needs about 8 CPU-minutes, had not finished after its 20. In that
run signoff started the agreement bench at 1159 s, after the 17 convert runs (two rounds of about 500 s
on eight cores and one straggler) and the noise, delay, ramp and density runs. Its two long conversions
need about 14 CPU-minutes each at tt, so they end the converter's rows whatever else runs beside them.

The next clean-clone run, at 58286a2, had the former order back and failed in the same way. Its 17
convert runs took 390 to 530 s each with eight at once (the straggler 709 s), and the agreement bench
started 20 minutes into the rows. After its 30 minutes the two long conversions at tt had used 834
CPU-seconds each and the fit had not started, and the power deck had not finished after its 20 minutes,
although the same order had passed at a75c2f2 with the rows in 2392 s. This run's rows took 3071 s. The
configuration now sets patience = 2, which doubles every bench's time-out, and a run that still does not
finish fails its row as before. With it, CI's own run of e4ef232 passed in 69.5 minutes, and a clean-clone
run of the same commit passed in 91.5 minutes (rows 4559 s, faults 740 s) while drawing and block runs
at the lowest priority shared its cores. Its rows read the same figures as at a75c2f2, and the agreement
bench's conversions again ran with nothing beside them for the last eight minutes of the rows.

Added up from the runs of this section, the converter's rows need about 19,000 CPU-seconds, about 40
minutes of the 8 cores before the build, the other configurations and the planted faults. The 40 minutes
set for the whole of CI therefore cannot be met by order or worker counts, only by rows that cost less:
fewer whole-circuit clocks (the 32 tracking clocks and the start pedestal of about 35 clocks are in every
conversion) or a cheaper integration that moves no code.

Bench counter counted a start-up glitch
---------------------------------------

The first back-to-back run read codes 110 and 215 for the 3% and 10% inputs. The done buffer glitches
while the run starts from initial conditions, and the bench counter took that glitch as the first
decision, so the input had moved on before any conversion. The counter is now cleared with the logic's
reset. In the same deck, unconnected XSPICE ports written as nil became one shared node that three
flip-flops drove; they are NULL now.

Range change
------------

A 1.0 V ramp that follows a 0.5 V range ramp, with C2 connected during tracking as the logic now does,
runs 6.5 to 7.7 ns (0.3 to 0.8 LSB) ahead of a fresh one at every level. The shift is constant, so the
ramp's shape is unchanged, and part of it (0.17 mV) is already in the level held before release. It is
kept as the project row ramp_range_change, at most 1 LSB.

Latch
-----

- A single-stage PMOS StrongARM had about 10 mV of offset sigma. With its input near 0.25 V the pair's
  drains must rise about 1.7 V before regeneration, so the pair sits in triode (gm/ID 1 to 2) and the
  regeneration devices' mismatch passes almost undivided. The latch is now two-stage: the PMOS pair
  only charges fp and fn to an NMOS threshold and stays saturated, and an NMOS stage regenerates. The
  offset is 3.2 mV sigma at tt (40 mismatch samples of the latch's own deck), about 0.75 mV at the
  preamp input.
- With the SR latch driven straight from x and y, a steady 1 mV input gave alternating decisions,
  because the NOR gates loaded x and y differently with the stored state. Equal inverters now sit
  between x, y and the SR latch.
- The first stage kept charging fp and fn to vdda after the decision, about 25 uA and 107 mV of
  common-mode kick. Its tail is now gated off once x or y falls (60 uA, 46 mV).
- The slow case is hot, not cold: at ss, 125 C and 3.0 V the decision took 2.9 ns. A stronger
  first-stage tail and larger second-stage devices bring it to 2.5 ns, under the 3 ns intent.
- The latch and its clk3 shifter draw 0.27 to 0.30 mW at tt, over the 0.25 mW of their power
  budget. The whole converter draws 0.92 mW at tt against the 2.2 mW limit (power bench, CI run).

Up-shifter
----------

The first up-shifter, a weak L = 2 um cross-coupled PMOS with a three-stage driver, drew 82 uA for the
clock copy and fell in 1.67 ns at ss_cold. A series limiter of 1u/0.4u then gave a pull-down ratio of
only 1.4 at ss, -40 C, vddd 1.08 V and vdda 3.6 V. The limiter is now 1.5u/1.5u with its gate on the
opposite 1.2 V input, which gives a ratio of 4.15 at that crossing (upshift bench), and the outputs
have small inverters. The control copies drive switch gates of 20 to 50 fF, so they need no buffer.

The drawn up-shifter (layout/upshift.py, 12.6 by 13.0 um) is mirror-symmetric about its axis with the
names swapped, so na and nb, and the two outputs, see the same wiring. Each output inverter's NMOS and
PMOS stand in one column and meet on one Metal1 line across the channel. The extracted cell's rising
clock delay into the latch, with 30 fF of wire, is 0.25 to 0.84 ns over the corners, both ends of
temperature and vdda of 3.0 and 3.6 V (signoff/upshift.toml, row upshift_delay, 1.5 ns). Its falling
edge is slower, 1.56 to 1.67 ns at ss and 125 C, because nb rises through the limited pull-up. That
edge only starts the latch's reset and sets the hold and release instants, which are the same in every
conversion, so the row takes the rising edge, as the clock path's budget does. A first try to speed the
falling edge with output NMOS of 2 um instead of 1 um gained 0.1 ns and was not kept.

Layout
------

The down-shifter and the latch are drawn by layout/draw.py from the kit's PCells. The latch's input pair
and second-stage pair are interdigitated. Its cross-coupled pairs have one finger per device, so they sit
mirrored about the axis rather than split, which would change their finger width.

- The first latch drawing placed the input pair and the second-stage pair common-centroid (A B B A) and
  routed every net through shared channels without shields. Extraction gave 10.7 fF of wiring on fp
  against 10.0 fF on fn, and 4.4 fF on a against 3.9 fF on b. The extracted latch then took the same
  decision at +1 mV, -1 mV and -5 mV (latch_decision deck at tt, -40 C). On the schematic, 0.5 fF added to
  fp alone made the latch decide wrongly at 3 mV, and 0.5 fF on a or on x at 1 mV. A common-centroid pair
  is its own mirror image, so fp and fn could only be balanced by trimming wires. We redrew the latch
  mirror-symmetric with the names swapped. Both pairs are interdigitated A B A B, fp and fn, a and b, x
  and y each lie on adjacent channel tracks between vss shields, and both nets of a pair have stubs of
  equal length. The wiring of fp and fn then differed by 0.03 fF (signoff extract).
- That drawing still missed +1 mV at ff_hot, 125 C. The tail and the clocked tail-gate pull-up, which
  have no mirror partner, stood next to the pull-ups driven by x and y, so tail coupled 0.13 fF more to
  x than to y and tg 0.12 fF more to y than to x. The unshielded xb and yb differed by 8%, q and qb by
  15%. The tail-gate pull-ups now sit at the outer ends of P1, where every neighbour has its mirror
  image, the single devices turn their supply strips towards the pair, inp and inn, xb and yb, q and qb
  got shields too, and the tracks of nets that are their own mirror image span the channel
  symmetrically. fp and fn now differ by 0.03 fF (0.2%) and x and y by 0.04 fF. The extracted latch
  decides 1 mV of either sign at every corner and temperature, in at most 3.67 ns at ss_cold, 125 C
  (signoff sim of latch_decision). The same deck with 0.1 mV instead of 1 mV, run outside signoff on the
  extracted netlist, still decides correctly at ff_hot, 125 C and at tt, -40 C.
- Abutting two PCells of different widths on a shared strip gave contact bars, a poly to Activ space and
  pSD notches in DRC. Devices of different widths now stand apart, and one pSD covers each PMOS row.

The preamp is drawn as two stages, each laid out as the first drawing laid out its only one. Each input
pair is one row of 50 fingers in the pattern A B B A, which is its own mirror image with the names swapped.
With 25 fingers a device the row ends on a drain at each side, and the two centroids lie 1/25 of a finger
pitch apart, the closest that an odd count allows in one row. The second stage is the mirror image of its
own drawing below the first, so the two tails face each other across the vbpa and vbpca tracks, and the
first stage's outputs run down to the second pair's gate tracks on Metal3 outside the rows. vdda and vss of
the two stages are joined on Metal4.

Each load is a string of 2.6 kOhm units (rppd, 1 by 9.8 um) in series, two for a first-stage load and four
for a second-stage load. The units of the two loads of a stage alternate in one row (A B A B and C D C D C
D C D), with a dummy at vss at each end, and the links between units alternate between the top and bottom
ends so that both ends of a load lie next to the output tracks. Each row is its own mirror image with the
names swapped. The unit pitch is four finger pitches, so every output stub meets its track over a source
strip of the pair, between two drain stubs. The pole capacitors sit over the loads, one each side of the
axis, with their bottom plates joined into one Metal5 sheet at vss. The cell is 45.3 by 103.2 um
(4,675 um2) with 427 fF of wiring, and it holds no NMOS, so LU.b has no N+ area to judge. The extracted
preamp gives 47.8 uV rms of input noise at ff_hot, 125 C, its worst corner (`signoff run
signoff/preamp.toml`, SIGNOFF PASS).

The first drawing, with one stage, was 44.7 by 51.5 um with its two loads side by side. Its extraction gave
46.9 uV rms of input noise at -40 C and 75.9 uV rms at 125 C (signoff sim of preamp_noise at tt), against
47.8 and 76.9 uV rms for the schematic with its wire-load estimates (the same run with --schematic, before
they were removed).

- The end dummies first had their gates at vdda, and LVS found two PMOS more than the schematic. It drops a
  dummy only when gate, source and drain are one net, and these dummies share the end drains, so their
  diffusion is on outn and outp. Each dummy's gate now goes to the output beside it.
- The input and output pairs of tracks first had a neighbour on one side only (cs below inp, a vss shield
  above outp). Extraction gave 41.3 fF of wiring on outp against 36.3 fF on outn, and 38.6 fF on inp against
  33.5 fF on inn. Each pair now lies between two shields (vdda for the inputs, vss for the outputs), and the
  nets of a pair differ by 0.03 fF or less (signoff extract).

The sample-and-hold (106.1 by 67.2 um) has its two 51.6 um hold units side by side above one row of
devices, with their top plates joined in TopMetal1 and their bottom plates in one Metal5 sheet at vss.
From the left the row holds the park devices, the connect and tracking switches, the NMOS switch with its
dummy, and across the well edge the PMOS switch with its dummy and the connect gate's long pull-up. Each
dummy shares a vhold strip with the switch it cancels and has the same finger width and orientation. Every
gate faces a control channel below the row and every signal strip a signal channel above it. vhold takes
the lowest signal track and leaves it upwards past the ends of the others, so it crosses no control line
and needs no crossing shield, and vss shields lie between vhold and vin and between vin and vpin. The
largest coupling onto vhold in the extraction is 0.41 fF from smpb.

- The first drawing took vhold up from its Metal2 track through the track's own Metal3 riser pad, 0.061
  um2 against the 0.144 um2 minimum area of Metal3 (M3.d). The stack from Metal2 to Metal5 now has 0.4 um
  pads on Metal3 and Metal4.
- The TopMetal1 bridge between the two top plates was first exactly as high as the MIM. The PCell's
  TopMetal1 overhangs its MIM by 0.03 um, which left two notches against TM1.b. The bridge now spans the
  plates' full height.

The own row hold_error_nonlinear (signoff/sample_hold.toml) takes one conversion's sequence on the 1.0 V
range with the extracted sample-and-hold, loaded by the bias, ramp, comparator and up-shifters as
schematics, and reads the held level less the input at the preamp's zero crossing at 0.2, 0.7 and 1.2 V.
The middle level's error from the line through the outer two must stay within 0.25 LSB, the hold
pedestal's share of the middle-code budget, since the two-point correction removes the constant and
linear parts. It read 0.036 to 0.063 LSB over the corners and both temperatures, with errors of -2.1 to
+0.07 mV (a whole `signoff run signoff/sample_hold.toml` on the working tree at 6724d09).

The ramp (182.8 by 114.0 um) holds its eight 41.26 um units in two rows, B A A B over A B B A (A of C1, B
of C2), 2.0 um apart, so each capacitor has its centroid in the middle of the bank with two corner units
and two edge units. Every bottom plate is its own PCell plate, and each unit edge has one TopMetal1 bridge
for vramp at its middle. A ring of 2.6 um dummy MIM strips at the same 2.0 um gap surrounds the bank, so
every unit edge faces a MIM edge. The dummies have both plates on vramp, and the ring carries vramp down
to the devices at the left end. It costs about 2,460 um2, 12% of the block. Diagonal pairs of bottom
plates meet under the two outer gap crossings, c2b on Metal4 and vss on Metal3, and the two lower C2 units
sit over xmc2, whose drain rises on Metal4 into the gap between them. The kick capacitor and the reset
switch stand at the left, where vramp leaves the ring, and the source device with its cascode under the
second column, away from the bank's edges. Extraction gives vramp 106 fF to vss, mostly the ring's Metal5,
against the 60 fF of the estimate, and c2b 77 fF against 40 fF.

- LVS first found the dummy strips on nets of their own. The side strips' bottom plates stopped 0.8 um
  short of the top and bottom strips at the corners. Metal5 patches at the four corners now close the ring
  into one vramp plate, and LVS drops all four dummies as shorted.
- The single stacks from a Metal2 track to Metal4 and Metal5 left 0.21 by 0.29 um Metal3 pads, under the
  0.144 um2 of M3.d. They now have 0.4 um pads, as the sample-and-hold's.
- A 0.3 um Metal4 wire that began at a Via3 centre left the via without its end enclosure (M4.c1). Every
  Metal4 wire now runs 0.15 um past its via centres.

The own row ramp_linearity (signoff/ramp.toml) runs the extracted ramp on the 1.0 V range, where C2's
switch is off and c2b hangs on vramp in series with C2. vramp is loaded through the connect switch by the
preamp, whose other input is held at 0.8 V, with the latch clocked at 100 MHz through the clk up-shifter,
and every control comes through kit buffers and up-shifters. The deck samples vramp once a clock from 0.2
to 0.4 V and takes the largest deviation from the endpoint line. A whole range would cost about 21
CPU-minutes a corner, about 1.2 CPU-seconds a clock, so the row covers that window, and the specification's
ramp rows cover both ranges at the crossings. Its limit of 0.25 LSB is the ramp's share of the middle-code
budget. It read 0.003 to 0.005 LSB at tt, ss_cold (-40 C) and ff_hot (125 C), with slopes of 84.7 to 102.7
mV/us (a whole `signoff run signoff/ramp.toml` on the working tree at 6ee43b9). The planted fault
ramp_c2_jumper lands the c2b jumper of the upper right C2 unit on the C1 unit below it, so C1 and C2
become five units and three, and LVS catches it.

The bias block (106.9 by 40.4 um) holds the NMOS mirror and its cascodes side by side in one row. The
8u/4u fingers stand in islands of two on a shared vss strip, in the order D A B C C B A E (A the
reference xmn1, B the ramp reference copy xmn2, C the tail reference copy xmn4, D and E the 5 uA copies), so
the reference and both 10 uA copies share one centroid, with a dummy island at vss at each end. The
cascodes follow in the same order. Two PMOS rows, the second the first turned over so that both face one
channel, hold five each of the ramp's 6u/12u units in series with their 6u/2u cascodes, and the tail
reference is drawn as the preamp tails' 9.6u/0.45u unit with a dummy at each end. LVS drops every dummy.

- The first drawing stacked the cascode row above the mirror row. Its far edge lay about 21 um from the
  bottom tie row, so LU.b needed a second vss tie row, and the block was 52 um tall. With the mirror and
  its cascodes side by side in one row the block is 40.4 um tall and every N+ area lies within 8.6 um of a
  tie.
- Magic puts a net's whole diffusion area on one dummy (17.5 um2 and 218 um of perimeter on the vbp
  dummy). That only adds capacitance and leakage on bias nodes, and the extracted and schematic currents
  agree to 0.001%.

The own row bias_spread (signoff/bias.toml) reads the ramp current, with the ramp held at vrst, and both
preamp tails, with their inputs at 0.2 and at 1.2 V, and takes the largest departure from 1, 100 and 60
uA. Its limit of 1% comes from the ramp's floor: full scale on the 1.0 V range with cap wcs must fit the
1277 clocks left after the latency, which needs 0.957 uA, and three sigma of the ramp current's mismatch
must still fit. It read 0.08 to 0.23% over the corners and both temperatures (a whole `signoff run
signoff/bias.toml` on the working tree at 6724d09).

A run of 30 mismatch samples at tt outside CI (the extracted bias with the ramp, preamp and up-shifters as
schematics) gave the ramp current 1.1% sigma, the 1:1 NMOS mirror's share included, against the 0.6%
that the architecture budgets for the ramp mirror alone. The floor still holds at three sigma (0.967 uA
against 0.957 uA), which agrees with the 64 to 75 clocks left in the full-scale runs at ss_cold. The
tails read 2.0 and 2.2% sigma, mostly from the single 9.6u/0.45u reference finger, so three sigma takes
the whole 6% of current that the first stage's fully steered drop allows at ff_hot. The convert rows'
mismatch samples carry both, since the converter's deck draws mismatch in the bias as in every block.

Control logic flow
------------------

The first run of flow/run.py stopped in timing-driven global placement (RSZ-2008 while buffering a pin).
The SDC gave the outputs a load of 10, meant as 10 fF, but an SDC counts capacitance in the Liberty's
unit, which is pF on this kit. With 10 pF on every output the floorplan's repair saw -42 ns of setup
slack at the slow corner. The load is now 0.010 pF. The routed block then met setup and hold with 0.28 ns
of slack at the slow corner and 0.10 ns at the fast one, with no route violations (make flow).

In the first clean-clone CI run the flow stopped at once with "No rule to make target
2_1_floorplan.sdc". CI builds with `make -j`, and the stock flow, started from within that build,
joined its job server and ran its steps in parallel. flow/run.py now starts the flow with one job and
without the parent's make variables.

Real-number model
-----------------

The model (model/vicslope_model.sv) is fitted at each corner by tools/model_fit.py from the crossing
bench (benches/ramp.sp), the held-error bench (benches/model/held.sp, both ranges, dense near VRST), the
delay bench, the noise bench and the ramp noise bench, all run on the same netlists in the same bench.
The crossing bench times the preamp's zero crossing, which already contains the held-input error and
the comparator delay.
The fit takes both back out, puts a straight line through the first and last crossings against the
held level (the slope and the start level), and keeps what remains as the ramp's shape. The model adds
the held error and the delay again at its own level, so it returns the crossing bench's times at its
levels and interpolates between them. The start shift after sel is part of each crossing time and is
not carried as a term of its own.

- With the first linearity code the density bench read INL of 0.42 and 0.64 LSB and a DNL of 0.59 LSB
  on the 0.5 V range at tt. The inputs spanned the range exactly, and noise threw two hits into the code
  beyond the last one, so the cut end code counted as a whole one and tilted the endpoint line. The
  inputs now run 4 LSB past each end of the range, and only codes whose two transitions lie in the range
  are judged. The same bench then read 0.097 and 0.112 LSB of INL and 0.088 and 0.121 LSB of DNL
  (signoff sim of density at tt).
- A crossing within two clocks of release is the comparator tripping as the ramp connects, not the ramp
  passing the held level. Such points are left out of the fit, because a line through them bends the
  model's transfer where the converter has none.

At tt the model and the transistors read the same four codes of the 0.5 V range (46, 140, 558 and 1060
at 0.205, 0.25, 0.45 and 0.69 V), and 1054 against 1053 at 1.15 V on the 1.0 V range, from a fit of the
same corner (`signoff sim signoff/vicslope.toml agreement --corner tt`, commit 1939525). The three
whole-circuit runs took 820 CPU-seconds each for 0.69 V and 1.15 V, and 630 for the three short
conversions, whose worker then ran the block simulations in 123 more. At ss_cold (commit a3f20a5) the
transistors read 48, 151, 610 and 1161 and the model 48, 151, 610 and 1162 on the 0.5 V range, and both
read 1153 at 1.15 V, which leaves 129 counts of the window. The workers took 939, 942 and 884
CPU-seconds, so the 1.15 V conversion adds about 16 CPU-minutes to each corner's agreement run. At
ff_hot (commit 3d00f08) the transistors read 44, 129, 506 and 958 and 953 at 1.15 V, the model the same
but 959 and 954, in 675 to 681 CPU-seconds a worker. The model's noise there is 145.6 uV at the top of
the 1.0 V range and 115.8 uV at the top of the 0.5 V range, with 96.9 uV of comparator term.

Comparator noise with the latch
-------------------------------

The noise row follows the specification's estimate, the preamp's .noise over its DC gain with the hold's
and the ramp's kT/C. The model first added an estimate of the latch's own noise referred through the preamp's
gain (tools/model_fit.py). The latch integrates its input pair's current on fp and fn until the second
stage turns on, so its input-referred noise is sqrt(4 kT gamma / (gm T)) with gm T = (gm/ID) C V. With
gm/ID of 4, 20 fF on each integrating node (pair drains and overlap, the second stage's gate and the
reset switch in the extracted latch) and a turn-on swing of 0.6 V this is about 0.6 mV at the latch. The
preamp's gain is only 3 to 4, so the latch adds 104, 144 and 230 uV at the input at ss_cold, tt and
ff_hot, and the model's comparator noise comes to 117, 159 and 252 uV rms (density bench, clean-clone CI
run at 8822313). That is above the 150 uV of the
specification's main figure, whose estimate leaves the latch out. A quieter latch (larger integrating
nodes) or more preamp gain would close it, at the cost of the latch's decision time or the preamp's pole.
This estimate was by hand, and the model no longer uses it. The simulated figure is in the next
section.

Latch noise by simulation
-------------------------

The command bench benches/comparator_noise.py (tools/latch_noise.py) measures the latch's own noise
on the whole comparator: the merged preamp, the extracted latch and down-shifter, the count clock at
1.2 V with 100 ps edges through the converter's inverter and up-shifter, and comp loaded by the logic's
input buffer. The ramp side is fed through 1 kOhm onto the 1.0 V range's bank (four cap_cmim units) and
reaches the preamp through the sample-and-hold's connect switch, and the held side is fed through 1 kOhm
onto the sample-and-hold's own 8 pF. The first cut stood a 1.2 kOhm resistor in for the switch and ideal
capacitors for the bank and hold, which is not the state of a crossing. The bench works as follows:

- The noise row's deck (benches/noise.sp) runs at the same corner, and the S-curve is taken at the level
  where its preamp gain is lowest (0.2 V at tt and ff_hot).
- The preamp's gain and pole come from an AC run of the same deck with the latch in reset.
- The bench finds the latch's devices in the netlist by type, gate and channel nets (the extraction
  numbers its fingers), and reads each group's gm and gds over one noiseless decision. Noise currents of
  4kT gm (gamma 1) go across the integrating pair and the second-stage pair, and 4kT gds across the fp and
  fn reset switches and the a, b, x and y precharge switches, mirrored pairs sharing one envelope.
- The currents are seeded Gaussian samples in PWL sources, 4 ps apart while a switch opens and 25 ps
  apart after, and zero outside a window from 0.1 ns before the first switch opens until 0.1 ns after x
  and y part by 0.1 V. Elsewhere the step stays coarse.
- A noiseless bisection finds the trip point, and seven levels around it get 40 decisions each. A probit
  fit by maximum likelihood gives sigma at the comparator's input with its standard error, and sigma times
  the preamp's gain at the latch's input.
- 50 copies of the reset switch and 20 fF, sampled 40 times each with the same construction, check the
  rms against sqrt(kT/C) with C from an AC probe.

The figures below are from `signoff sim signoff/vicslope.toml comparator_noise --corner tt` and
`--corner ff_hot` on this design:

.. list-table::
   :header-rows: 1

   * - corner
     - preamp gain at 0.2 V
     - latch at the latch's input
     - latch at the comparator's input
     - noise row
     - total
     - kT/C check
     - CPU
   * - tt, 27 C
     - 4.30
     - 413 +- 43 uV
     - 96 +- 10 uV
     - 68.8 uV
     - 118 +- 8 uV
     - -3.5%
     - 5.6 min
   * - ff_hot, 125 C
     - 3.37
     - 494 +- 51 uV
     - 146 +- 15 uV
     - 103.5 uV
     - 179 +- 12 uV
     - -6.8%
     - 6.2 min
   * - ss_cold, -40 C
     - 5.22
     - 357 +- 37 uV
     - 68 +- 7 uV
     - 54.4 uV
     - 87 +- 6 uV
     - -1.5%
     - 7.0 min
   * - ss_cold, 125 C
     - 3.96
     - 323 +- 40 uV
     - 82 +- 10 uV
     - 85.5 uV
     - 118 +- 7 uV
     - -2.6%
     - 7.6 min

The ss_cold lines are from `signoff sim signoff/vicslope.toml comparator_noise --corner ss_cold --at
temp=-40,125 -j 1`, part of `make comparator-noise`. The target's tt and ff_hot runs at the other
temperature have not been run yet.

With the one-stage preamp the comparator missed the specification's 150 uV at ff_hot, as the design
review's M1 found. The latch term there was as large as the preamp's, so the gain ahead of the latch had
to rise or the latch had to get quieter. The earlier S-curve of the schematic latch read 554 +-
48 uV at the latch's input at tt; the extracted latch in the clocked comparator reads 413 +- 43 uV.

Linear interpolation between the samples cuts the noise above about a quarter of the sample rate, so
the kT/C check reads a few percent low, more at ff_hot where the switch is faster. The latch's reset term
is read low by about as much. The rows run at tt, ss_cold and ff_hot, each at its own temperature,
because each run costs about eight CPU-minutes; `make comparator-noise` runs every corner at -40 and 125 C.

These figures are of the one-stage preamp. The design review then measured the latch's noise with a
transient-noise S-curve (about 550 uV at its input), which confirmed the estimate, and the preamp got a
second stage (next section).

Second preamp stage
-------------------

With the latch's own noise at about 550 uV at its input, the comparator needs a gain of about 12 from
vpin - vhold to the latch at ff_hot, 125 C, at every input common mode, so that the latch adds only about
50 uV. A resistively loaded PMOS stage gives (gm/ID) times its load drop, and with inputs at 0.2 V the pair
stays saturated only while that drop is near 0.3 V, so one stage gives 3 to 5. We weighed three cures on the
preamp's block bench (benches/blocks/preamp.sp), which drives the preamp as the comparator does and loads
it with the latch in reset. Its inputs are tied to the common mode through 1 MH, so leakage at 125 C
cannot pull the pair off balance (the imbalance is printed and stays under 0.1 mV).

.. list-table::
   :header-rows: 1

   * - design
     - gain, ss_cold / tt / ff_hot
     - input noise, ss_cold / tt / ff_hot
     - bandwidth, tt / ff_hot
     - latch common mode, ss_cold / tt / ff_hot
     - supply
   * - one stage (before)
     - 5.2 / 4.3 / 3.37
     - 47 / 60 / 81 uV
     - 45 / 53 MHz
     - 0.278 / 0.256 / 0.235 V
     - 100 uA
   * - (a) second stage, 60 uA (chosen)
     - 38.2 / 25.5 / 15.5
     - 26 / 34 / 47 uV
     - 15 / 18 MHz
     - 0.338 / 0.311 / 0.286 V
     - 160 uA
   * - (b) NMOS sinks of 40 uA beside 25 kOhm loads
     - 18.3 / 15.1 / 11.4
     - 41 / 52 / 70 uV
     - 32 / 38 MHz
     - 0.311 / 0.281 / 0.255 V
     - 140 uA

Gain is the lowest and noise the highest over inputs of 0.2, 0.7 and 1.2 V, and the noise is integrated
from 1 kHz to 500 MHz. The figures are on the preamp's schematic, from `signoff sim
signoff/vicslope.toml preamp --corner CORNER --schematic` for (a) and from the same bench on copies of
the design with the other preamps. The redrawn preamp's merged extraction gives the same gain and common
mode, 13.1 to 18.4 MHz and 26.6, 34.5 and 48.2 uV at ss_cold, tt and ff_hot (the same command without
--schematic).

- (b) misses 12 at ff_hot at this sizing. Its noise at the same bandwidth would be about that of (a),
  since the sinks run at gm/ID 10 to stay saturated at 0.25 V and add their own noise. Its common mode
  is the 10 uA difference of two mirrored currents, so a 1% error in either moves it five times as far
  as in (a).
- (c), more capacitance on fp and fn with a larger latch pair, was not simulated. With the preamp's gain
  unchanged the latch would have to be about 3.3 times quieter at ff_hot, which takes about 11 times the
  integrating capacitance and, for the same decision time, 11 times the pair's current, with the
  kickback growing alike.

The chosen second stage takes the first stage's outputs near 0.25 V on a pair of 250 um at 30 uA a side
(gm/ID 19 at tt, 15.5 at ff_hot), from a tail of six fingers of the bias block's tail reference with its
cascode, 60 uA. Its 10.4 kOhm loads return the latch's common mode to 0.29 to 0.34 V. The first stage is
unchanged except that each 5.2 kOhm load is now two units in series, so that the loads can be
interleaved. The bias block needs nothing more, since vbpa and vbpca only drive gates. Both tails have
0.27 to 0.37 V across them and both cascodes more than 0.48 V, at ss_cold, tt and ff_hot (operating
points of the block bench's deck).

Both stages keep the 20.5 um MIM pair, which sets about 13 to 18 MHz of bandwidth and lowers the
integrated noise. The delay rises to 11 to 16 ns, 1.1 to 1.6 LSB of the ramp's travel, and is the same at
every level to within 0.12 ns, so the offset correction takes it out. The preamp draws 60 uA more than
before, about 0.2 mW at tt.

With the redrawn preamp, extracted and merged, the converter's benches gave:

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - result
   * - noise
     - tt
     - 39.2 uV rms at -40 C, 68.8 uV at 125 C, gain 21.4 to 30.0 dB
   * - noise
     - ff_hot
     - 41.6 uV rms at -40 C, 184.6 uV at 125 C (missed, see below), 62.0 uV with DC-only ties
   * - delay
     - tt
     - 12.92 to 13.31 ns, variation 0.089 ns, no late decision
   * - delay
     - ff_hot
     - 11.03 to 11.08 ns at 125 C, variation 0.070 ns, no late decision
   * - delay
     - ss_cold
     - 15.67 to 15.76 ns at 125 C, variation 0.112 ns, no late decision
   * - ramp
     - tt
     - INL 0.060 and 0.077 LSB (1.0 and 0.5 V ranges, 125 C)
   * - trip, nominal
     - ss_cold
     - 35 clocks
   * - trip, six mismatch samples
     - ss_cold
     - 21 to 37 clocks, 13.5 at the mean less 3 sigma
   * - trip, six mismatch samples
     - ff_hot
     - 19 to 35 clocks, 10.8 at the mean less 3 sigma
   * - power
     - tt
     - 1.325 mW (1.031 mW analog, 0.289 mW logic)

Each is `signoff sim signoff/vicslope.toml BENCH --corner CORNER`, and the nominal trip run adds
`--samples 0`. In the clocked runs of the delay bench at ss_cold the latch's output moves 2.0 to
3.4 ns after the deciding clock edge, so the comparator still decides within the clock's high half
where it is slowest. The latch now sees 0.29 to 0.34 V of common mode instead of 0.24 to 0.28 V.

With the second stage the comparator meets its noise with its latch. The comparator_noise bench of the
clean-clone CI run at 2b2fcb2 reads, at each corner's own temperature:

.. list-table::
   :header-rows: 1

   * - corner
     - preamp gain at 0.2 V
     - latch at the latch's input
     - latch at the comparator's input
     - noise row
     - comparator
     - kT/C check
   * - tt, 27 C
     - 25.5
     - 468 +- 47 uV
     - 18.3 +- 1.8 uV
     - 45.7 uV
     - 49.2 uV
     - +1.7%
   * - ss_cold, -40 C
     - 38.2
     - 402 +- 41 uV
     - 10.5 +- 1.1 uV
     - 36.6 uV
     - 38.1 uV
     - +1.3%
   * - ff_hot, 125 C
     - 15.5
     - 527 +- 53 uV
     - 34.0 +- 3.4 uV
     - 60.6 uV
     - 69.5 uV
     - -4.0%

The latch's own noise at its input is about what the one-stage runs read, as it should be, and the gain
ahead of it now divides it by 15 to 38. The worst comparator figure, 69.5 uV at ff_hot, meets the 150 uV
of the specification's main figure and the 100 uV stretch target. The latch bench
(benches/blocks/latch_decision.sp) now loads the latch with the second stage's output network, four
2.6 kOhm units and a pole capacitor at 30 uA, and the latch decides within 3.67 ns at ss_cold, 125 C
with its input at 0.34 V (signoff/latch.toml in the same run).

Noise bench off balance at 125 C
--------------------------------

With the second stage the noise row read 184.6 uV rms at ff_hot, 125 C, with a gain of only 10.2 dB at
0.2 V. The deck ties the held node and the ramp node to the common mode through 100 MOhm, and the hold
switch's leakage leaves vpin - vhold at -50.4, -37.8 and -30.2 mV at 0.2, 0.7 and 1.2 V (operating point of
that run's deck). The one-stage preamp lost only about 1 dB of gain there, but the two stages saturate
at about 20 mV, and the outputs sit 0.40 to 0.52 V apart. No decision sees that state. The same deck with
1 MH ties in place of the 100 MOhm resistors, run as a copy outside the project, read 62.0 uV rms, with a
gain of 23.5 dB. The deck's ties are design review finding B1. benches/noise.sp now ties both inputs
through 1 MH, refers the gain to vpin - vhold and prints the largest imbalance of its three operating
points (own row noise_imbalance, at most 1 mV). With the one-stage preamp the fix alone took the row at
ff_hot, 125 C from 103.5 to 88.2 uV (imbalance 0.11 uV), and with the two stages it reads 60.6 uV at 23.8
dB of gain (signoff sim of noise at ff_hot, before and after the merge of the second stage).

Ramp source noise
-----------------

The 1 uA ramp source's current noise is integrated on the bank from release to the crossing, so the
ramp's error at the crossing grows with the level. For a noise current of density S_i(f) and a time T
to the crossing, the ramp's rms error is

    v_rms^2 = (1 / C^2) * integral from 1 kHz of S_i(f) sin^2(pi f T) / (pi f)^2 df

with C the bank of the range. The ramp noise bench (benches/ramp_noise.sp) holds the bias block, the
ramp with its bank and the preamp through the connect switch, the latch in reset, at each level of
interest. The ramp node and the held node are tied to the level through 1 MH, which is a short at DC
and open in band, and a test current into the ramp node is the input of .noise, so the input-referred
noise is the node's current noise density. The same run reads the bank and the hold capacitance at
1 MHz and the ramp current at the operating point. tools/ramp_noise.py integrates each spectrum, with T
from the bank and the current and the ramp starting at VRST, and adds the comparator's noise, the hold's
kT/C and the bank's kT/C in root sum square. The model fit uses the same run with T from its fitted
ramp, which also counts the start pedestal.

Ramp source term in uV rms (`signoff sim signoff/vicslope.toml ramp_noise`, schematic, from 1 kHz):

.. list-table::
   :header-rows: 1

   * - range, level
     - ss_cold
     - tt
     - ff_hot
   * - 1.0 V, 0.3 V
     - 21.6
     - 24.1
     - 26.8
   * - 1.0 V, 0.5 V
     - 40.3
     - 44.5
     - 48.8
   * - 1.0 V, 0.85 V
     - 65.1
     - 71.2
     - 76.8
   * - 1.0 V, 1.2 V
     - 86.2
     - 93.7
     - 100.3
   * - 0.5 V, 0.25 V
     - 16.0
     - 18.6
     - 21.7
   * - 0.5 V, 0.35 V
     - 23.5
     - 26.5
     - 30.0
   * - 0.5 V, 0.525 V
     - 34.9
     - 38.6
     - 42.4
   * - 0.5 V, 0.7 V
     - 45.1
     - 49.3
     - 53.5

The banks read 10.7 and 20.8 pF at tt, and the hold 8.3 pF. The current noise is 1.1 pA/sqrt(Hz) at
1 kHz with a floor of 0.33 pA/sqrt(Hz) (tt), and both the flicker part and the floor matter. Note that on
the 0.5 V range the floor above 1 MHz also holds C2's switch, whose thermal noise reaches the ramp node
through C2. That part does not grow with T and is a few uV of the figures above. The per-device breakdown
of the .noise run at the top of the 1.0 V range puts about three quarters of the power in the bias block's
NMOS mirror (xmn1 and xmn2 equally, mirrored into the ramp by a tenth), a quarter in the ramp's own
PMOS, and little in the PMOS reference. The preamp's rppd loads show thermal and flicker noise in the
same breakdown, so the kit's resistors are noisy in .noise.

With a comparator term of 110 uV rms the converter's noise at ff_hot comes to 116.6, 118.4, 122.2 and
126.4 uV at the four levels of the 0.5 V range, and 118.8, 125.6, 138.9 and 153.2 uV on the 1.0 V range
(`python3 tools/ramp_noise.py --run FOLDER --temp 125 --comparator-uv 110` on the ff_hot run). The top
of the 1.0 V range is then over 150 uV. Degeneration would bring it down, and was tried on copies of the
bias and ramp blocks in the same bench (ff_hot, top of each range):

.. list-table::
   :header-rows: 1

   * - variant
     - ramp term, 1.0 V / 0.5 V range
     - converter noise with 110 uV
   * - as designed
     - 100.3 / 53.4 uV
     - 153.2 / 126.4 uV
   * - rppd of about 20 kOhm under each 10 uA NMOS of the bias mirror (40 kOhm at 5 uA)
     - 82.4 / 45.1 uV
     - 142.1 / 123.1 uV
   * - the same, and rppd under the PMOS ramp reference (20 kOhm), its cascode bias (40 kOhm) and the ramp device (200 kOhm)
     - 65.8 / 37.4 uV
     - 133.2 / 120.5 uV

At ss_cold the second variant takes the top terms from 86.2 to 47.1 uV and from 45.0 to 26.6 uV. Each
resistor drops about 0.2 V, and the ramp current stays within 0.01% of the design's. The ramp device
keeps its 0.6 V, because the cascode bias is degenerated with it, but at ss_cold the ramp cascode has
0.99 V instead of 1.21 V at a 1.2 V ramp, and the iref pin rises from 2.03 to 2.36 V on a 3.0 V supply,
which the reference source must allow. The 200 kOhm is about 750 squares of rppd. These runs were made
on copies of the blocks with ngspice on the ramp noise bench's decks, outside signoff. The design keeps
its undegenerated mirrors for now, because the change touches every ramp row and the figures above
rest on a comparator term that is not yet measured.

Converter noise in the model
----------------------------

The model draws two kinds of noise. The comparator's noise is drawn on every decision. The hold's and
the bank's kT/C and the ramp source's term are drawn once at release and held for the conversion, the
ramp source's term taken from a table of level and uV for each range (parameters ktc_uv and ramp_noise,
from the ramp noise bench through tools/model_fit.py). The comparator's noise (comparator_uv) is an
argument of the fit. Until the comparator's S-curve bench provides it, the fit takes the noise row's
preamp term, which leaves the latch out. The hand estimate of the latch (0.6 mV at the latch, which put
the model's comparator noise at 117 to 252 uV over the corners) is no longer used, since a simulation of
the latch replaces it. At tt the model's noise reads 117.7 uV at the top of the 1.0 V range and 84.1 uV
at the top of the 0.5 V range, with 61.9 uV of comparator term, and the density bench then reads INL and
DNL of 0.066 and 0.077 LSB on the 1.0 V range and 0.081 and 0.099 LSB on the 0.5 V range (`signoff sim
signoff/vicslope.toml density --corner tt`).

- The first ramp noise run at ff_hot stopped the integration: with a 9.7 pF bank the lowest level is
  reached in under 1 us, and a spectrum to 10 MHz does not reach ten times 1/T. The bench now runs to
  100 MHz, and the integration fails on a spectrum that stops short.

Figures cut by a simulator note
-------------------------------

`make comparator-noise` stopped at tt, -40 C: the ramp noise deck's line for 0.525 V on the 0.5 V range
read "4.81615E-Note: Starting dynamic gmin stepping", and the bench refused the run for a missing level.
ngspice writes its notes to stderr unbuffered and its echo lines to a block-buffered stdout, and the
project's command benches send both into one log, so a note can land inside a printed figure. The
benches' runner (tools/model_fit.py, run_spice) now starts ngspice under `stdbuf -oL`, so every printed
line leaves whole before a note. The same bench at tt and 27 C gives the same figures as before.
After the fix the bench at tt, -40 C read 40.5 uV rms for the comparator, 60.3 and 97.5 uV for the
converter at the top of the 0.5 and 1.0 V ranges, and +3.8% for the kT/C check. The target's other
temperatures (tt at 125 C, ss_cold at 125 C, ff_hot at -40 C) have not been run on the two-stage preamp.

Transistor staircase against the model
--------------------------------------

The crossing bench that feeds the model runs with the count clock held low, so anything tied to the
clock (latch kickback onto the ramp and the held node, clk3 feedthrough, slow resolution near a crossing)
could not reach the model's density DNL. benches/staircase.py converts 32 inputs from 0.45 V up in steps
of a quarter LSB of the 0.5 V range (0.122 mV), three back to back in each whole-circuit run, and compares
each code with the model's, fitted at the same corner and run without noise. `make staircase` at tt with
the two-stage preamp (`signoff sim signoff/vicslope.toml staircase --corner tt`, 174 CPU-minutes on six
workers, 32 minutes of wall time) gave:

- The transistors read codes 559 to 567. The seven whole codes inside the staircase each span 4, 3, 4, 4,
  4, 4 and 4 steps, so their widths lie within a quarter LSB of one LSB at this resolution.
- The model reads the same code at 30 of the 32 steps. At 0.4501 and 0.4506 V it reads one code higher
  (560 and 561 against 559 and 560), so two of its eight transitions lie one step (a quarter LSB) early,
  and the largest difference is one code.

No clock-tied nonlinearity shows at a quarter LSB near 0.45 V. The run covers one corner and one
region of one range only.

Planted circuit fault
---------------------

The circuit fault must move a figure of the model through the block simulations, so that the density or
agreement rows catch it. Several slips a designer could make were tried on copies of the design with
the crossing bench, which is what the model's shape comes from. The ramp itself proved hard to bend,
because its 12 um long mirror device alone holds the current to a fraction of a percent:

.. list-table::
   :header-rows: 1

   * - slip
     - crossing INL, 1.0 / 0.5 V range
     - where
   * - C2 switch at L = 0.45 um
     - 0.079 / 0.13 LSB
     - ff_hot, 125 C
   * - connect inverter's PMOS at L = 0.5 um
     - 0.058 / 0.071 LSB
     - tt, 125 C
   * - connect gated by selb (joins at sel)
     - 0.43 / 0.36 LSB
     - tt, 125 C
   * - kick capacitor 2 um instead of 8 um
     - 0.052 / 0.040 LSB
     - tt, 125 C
   * - ramp cascode gate on vbp
     - slope 19% low, no 1.2 V crossing in 14 us at 125 C
     - ss_cold
   * - ramp cascode gate on vramp
     - 0.25 / 0.096 LSB
     - ss_cold, -40 C
   * - PMOS dummy ten times wide
     - 0.27 / 0.16 LSB
     - tt, 125 C
   * - PMOS hold switch ten times wide
     - 0.28 / 0.25 LSB
     - tt, 125 C
   * - NMOS hold switch at L = 4.5 um
     - early trip at 0.2 V on the 0.5 V range
     - tt
   * - tracking switch of vpin never on
     - 0.34 / 0.57 LSB
     - tt, -40 C
   * - park gated by smpb instead of sel
     - 1.50 / 0.92 LSB
     - tt, -40 C

The last is the planted fault (tests/faults/park_on_hold.patch). It moves the park to the hold edge and
unbalances the pair at the hold instant. The density bench on a patched copy read 1.40 and 1.12 LSB of
INL at ss_cold.

Since the sample-and-hold is drawn, the converter simulates its merged extraction, so a slip in its
schematic alone no longer reaches a simulation. The park fault now carries the same wiring in the drawing
(xmpk1's gate on the smpb track), which LVS matches, and its build runs `make merged`, so the converter's
benches simulate the patched layout. The density bench at ss_cold on a patched copy of the working tree
(with the sample-and-hold and Makefile of 2666ba5) read 1.84 and 1.22 LSB of INL on the 1.0 and 0.5 V
ranges. The hold capacitor's decimal slip stays in the schematic alone and is a fault of
signoff/sample_hold.toml, where LVS against the drawing's 51.6 um units catches it (53 against 5325 um2
for the two units). A copy of the slip in the drawing, with 5.16 um units at the same places, left the
units off the vhold riser, and `make merged` stopped at that LVS mismatch before any simulation, so the
noise row is no longer the check that sees it.

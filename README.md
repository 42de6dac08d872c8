# vicslope

vicslope is a 10-bit single-slope ADC IP in IHP SG13G2 for slow sensor channels, with two input
ranges above 0.2 V: 1.0 V and 0.5 V full scale. The analog runs at 3.0 to 3.6 V on sg13_hv devices,
rppd and cap_cmim, from -40 to 125 C, and the control logic at 1.2 V on the kit's standard cells. A
sample-and-hold captures the input, a cascoded PMOS current source charges a range-selected capacitor
bank from the 0.2 V reset level, and a two-stage PMOS-input preamplifier with a clocked latch compares
the ramp with the held input on every edge of the 100 MHz count clock. The code is the raw count at the first
decision. Every device is sized from the project's own gm/ID tables.

```
 vin --[sample_hold]-- vhold ------------------------------------ inn
           |  \-- vpin (tracks vin, parks, joins the ramp) ------ inp [preamp]--[latch]--q--[downshift]-- comp
 vrst --[ramp]-- vramp ----------/            ^ vbpa, vbpca            ^ clk3                         |
 iref --[bias]-- vbp, vbpc (ramp), vbpa, vbpca (preamp)                                               |
 [upshift] x5: clk3, smp3, sel3, rst3, rng3 <-- clk, smp, sel, ramp_rst, c2_on <-- [vicslope_ctrl] <--+
                                                 clk, rst_n, start, range --> code[10:0], done, ovf
```

The preamplifier's ramp input follows the input while the sample-and-hold tracks, so the pair is in
the same state at the hold instant and at the crossing. One clock after the hold it is parked at 0 V,
and a few ns after the ramp's release it joins the ramp, so the pair's gate charge is the same offset for
every input. doc/design_notes.rst gives the reasons for this and for the other changes to the first
architecture. Every block is drawn (layout/, pictures in doc/) and simulated from its extracted layout,
the preamp, bias, sample-and-hold, ramp and up-shifter with their parallel fingers merged in the
converter's benches. The up-shifter is drawn once and placed five times.

## Results

All figures are from the clean-clone run of `bash .ci/run` on 2026-12-26 at commit 6f293b9, 8 cores,
which exited 0. The seven blocks' configurations (signoff/preamp.toml, latch.toml, downshift.toml,
upshift.toml, bias.toml, sample_hold.toml and ramp.toml) and signoff/vicslope.toml each ended in SIGNOFF
PASS: DRC clean, LVS matched and the own row met on every drawn block, all 28 spec items of the
converter met with every block extracted, and the five planted faults caught. Every bench's time-out is
doubled (patience = 2 in signoff/vicslope.toml) since two clean-clone runs at 55bb8a9 and 58286a2 failed
when the agreement bench at tt and the power deck ran past their time-outs on fully loaded cores.
signoff/pending holds rows that gate nothing: the runs outside CI that have not been repeated since the
preamp's second stage, and CI's own time.

In the converter's transistor rows every block is extracted: the preamp, bias, sample-and-hold, ramp and
up-shifter with their parallel fingers merged (the bias without its shorted dummies), the latch and
down-shifter as Magic writes them. signoff marks a row "configured" when it ran on these netlists, and
"schematic" when its deck also holds the kit's standard cells at the logic's boundary, which have no
layout here. The block rows are on the extracted block alone.
The model's rows run the real-number model with parameters from block simulations of the same netlists
at the same corner, made in the same bench. doc/design_notes.rst ("Every block extracted in the
converter's benches") gives the figures that moved against the last run with schematics, at e4ef232.

| row | netlist | limit | worst | where |
| --- | --- | --- | --- | --- |
| convert_1v0_typ, middle code after two-point correction | extracted | 2 LSB | 0.34 LSB | tt |
| convert_0v5_typ, middle code after two-point correction | extracted | 2 LSB | 0.69 LSB | tt |
| convert_0v5_corners, five mismatch samples at each corner | extracted | 3 LSB | 0.41 LSB | ss_cold samples 1, 3 and 5 |
| noise, from .noise with hold and ramp kT/C | extracted | 150 uV rms | 60.6 uV rms | ff_hot, 125 C |
| noise_stretch | extracted | 100 uV rms | 60.6 uV rms | ff_hot, 125 C |
| delay_variation | extracted | 3 ns | 0.348 ns | ss_cold, 125 C |
| delay_variation_stretch | extracted | 1.5 ns | 0.348 ns | ss_cold, 125 C |
| ramp_inl_1v0, at the crossings | extracted | 0.5 LSB | 0.055 LSB | ff_hot, 125 C |
| ramp_inl_0v5, at the crossings | extracted | 0.5 LSB | 0.083 LSB | ff_hot, 125 C |
| density_inl_1v0, 256 hits a code | model | 1 LSB | 0.104 LSB | ff_hot |
| density_dnl_1v0 | model | 0.5 LSB | 0.072 LSB | ss_cold |
| density_inl_0v5 | model | 1 LSB | 0.109 LSB | ff_hot |
| density_dnl_0v5 | model | 0.5 LSB | 0.076 LSB | ff_hot |
| model_agreement, 0.205, 0.25, 0.45 and 0.69 V on the 0.5 V range and 1.15 V on the 1.0 V range | model and extracted | 2 LSB | 1 LSB | ff_hot |
| power, total | extracted, logic routed | 2.2 mW | 1.315 mW | tt |
| logic_bench, failures of the self-checking bench around the model | RTL | 0 | 0 |  |
| logic_reset, unknown outputs after reset in Icarus | RTL | 0 | 0 |  |
| flow_slack_slow, setup or hold with a 5% derate | routed | at least 0 ns | 0.285 ns (hold) | slow Liberty |
| flow_slack_fast | routed | at least 0 ns | 0.105 ns (hold) | fast Liberty |
| flow_route_violations | routed | 0 | 0 |  |
| preamp_noise (signoff/preamp.toml) | preamp extracted | 150 uV rms | 47.8 uV rms | ff_hot, 125 C |
| latch_decision (signoff/latch.toml) | latch extracted | 5 ns | 3.67 ns | ss_cold, 125 C |
| downshift_delay (signoff/downshift.toml) | down-shifter extracted | 2 ns | 0.65 ns | ss_cold, -40 C |
| upshift_delay (signoff/upshift.toml), rising edge into the latch's clock | up-shifter extracted | 1.5 ns | 0.84 ns | ss_cold, 3.6 V, 125 C |
| bias_spread (signoff/bias.toml), ramp current and both tails against 1, 100 and 60 uA | bias extracted | 1% | 0.23% | ff_hot, 125 C |
| hold_error_nonlinear (signoff/sample_hold.toml), middle of 0.2, 0.7 and 1.2 V against the line through the outer two | sample-and-hold extracted | 0.25 LSB | 0.063 LSB | ff_hot, 125 C |
| ramp_linearity (signoff/ramp.toml), 0.2 to 0.4 V on the 1.0 V range | ramp extracted | 0.25 LSB | 0.0049 LSB | ff_hot |
| comparator_noise (own row), noise row and the latch's S-curve term | extracted | 150 uV rms | 69.0 uV rms | ff_hot |
| comparator_noise_stretch (own row) | extracted | 100 uV rms | 69.0 uV rms | ff_hot |
| converter_noise (own row), top of the 0.5 V range | extracted | 150 uV rms | 85.5 uV rms | ff_hot |
| converter_noise_1v0 (own row), top of the 1.0 V range | extracted | 150 uV rms | 121.4 uV rms | ff_hot |
| latch_noise_construction (own row), kT/C of the S-curve's construction | extracted | 10% | -3.99% | ff_hot |
| held_node_k (own row) | extracted | 1% | -0.12% | tt |
| held_node_curvature (own row) | extracted | 0.25 LSB | 0.05 LSB | ff_hot |
| trip_headroom (own row), mean less 3 sigma of six samples | extracted | at least 2 clocks | 17.6 clocks | ff_hot |
| ramp_range_change (own row) | extracted | 1 LSB | 0.42 LSB | ff_hot |
| noise_imbalance (own row), between the preamp's inputs in the noise row | extracted | 1 mV | 0.11 uV | ff_hot, 125 C |
| delay_late_decisions (own row) | extracted | 0 | 0 | every corner |

The comparator-noise rows run at each corner's own temperature (tt at 27 C, ss_cold at -40 C, ff_hot at
125 C). Their terms, from the comparator_noise bench of the same run, in uV rms:

| corner | preamp (noise row) | latch (S-curve) | noise row with kT/C | comparator | ramp source, top of 0.5 / 1.0 V range | converter, top of 0.5 / 1.0 V range |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 34.5 | 18.8 +- 1.9 | 45.7 | 49.4 | 49.3 / 93.5 | 68.4 / 105.7 |
| ss_cold | 26.6 | 10.5 +- 1.1 | 36.6 | 38.1 | 45.0 / 86.0 | 57.8 / 94.1 |
| ff_hot | 48.5 | 32.9 +- 3.3 | 60.6 | 69.0 | 53.4 / 99.9 | 85.5 / 121.4 |

The preamp's gain from vpin - vhold to the latch is 25.5, 38.2 and 15.5 at tt, ss_cold and ff_hot, so
the latch's own noise of 400 to 510 uV at its input adds 10 to 33 uV at the comparator's input. The
planted faults and what caught them:

| fault | patch | caught by |
| --- | --- | --- |
| hold capacitor units written at a tenth of their side in the schematic | tests/faults/hold_cap_decimal.patch | LVS of signoff/sample_hold.toml |
| park switch gated by smpb instead of sel, in the schematic and the drawing | tests/faults/park_on_hold.patch | density_inl_1v0, through the model's fit |
| synchroniser gate that waits one clock too long | tests/faults/sync_gate_off_by_one.patch | logic_bench |
| down-shifter drawn without its mid stub | tests/faults/downshift_open_mid.patch | LVS of signoff/downshift.toml |
| a C2 unit of the ramp's bank wired to the C1 plate below it | tests/faults/ramp_c2_jumper.patch | LVS of signoff/ramp.toml |

At tt the conversions read these raw codes, with offset and gain error taken before the two-point
correction:

| range | inputs (V) | codes | offset | gain error |
| --- | --- | --- | --- | --- |
| 1.0 V | 0.23, 0.30, 0.40 | 71, 146, 254 | 38.7 LSB | +5.1% |
| 0.5 V | 0.215, 0.25, 0.30 | 67, 141, 245 | 35.6 LSB | +2.3% |

The offset is the ramp's start pedestal (about 35 clocks, from the kick capacitor and the preamp's gate
charge at connect), less the held-input error, plus the comparator's delay of about 1.3 clocks and the
logic's latency of three clocks. The model puts the offset at 35 to 39 LSB and the gain error at -7.6 to
+15.2% over the corners (density bench), the largest at ss_cold with its wcs MIM. Power at tt splits into
1.022 mW from vdda, 0.005 mW in the boundary standard cells and 0.289 mW of logic (OpenSTA on the routed
netlist with its SPEF, with the activity of the logic bench run on that netlist). doc/datasheet.rst has
the whole table over the corners and the curves.

The clean-clone run above took 79.0 minutes on 8 cores, over the 40 minutes set for CI and the 30 that it
aims at. CI's own run of e4ef232, with schematics for four blocks, passed in 69.5 minutes, and the
clean-clone runs at a75c2f2 and 2b2fcb2 took 49.2 and 46.7. The seven blocks' configurations run side by
side, and the converter's configuration after them. The parts of the run at 6f293b9:

| part | time |
| --- | --- |
| install | 6 s |
| build (gm/ID tables, logic, model, layouts, merged netlists, routed control logic) | 188 s |
| pytest | 33 s |
| rules (own LU.b and wide-line measure) | 1 s |
| signoff run of the seven blocks side by side (the ramp's 505 s the longest) | 505 s |
| signoff run, vicslope (spec 3505 s, faults 502 s) | 4007 s |

The converter's rows keep all 8 cores busy until the agreement bench's last conversions run alone at
the end, so only less CPU, or a shorter agreement bench, shortens them.
Most of it is whole-circuit simulation: the 17 conversion runs of the convert rows (390 to 530 s each
with eight at once in the run at 58286a2) and the agreement bench's three conversion runs a corner, two
of which need about 14 CPU-minutes each. signoff starts the agreement bench after the convert, noise,
delay, ramp and density runs, about 20 minutes into the spec part, and its two long conversions end it.
The density bench (the model's fit with the latch's S-curve) and the comparator-noise bench take about
10 CPU-minutes a corner each. signoff gives each of the three planted faults two cores, so the circuit
fault's rerun of the density bench at three corners takes two rounds. doc/design_notes.rst
("Whole-circuit run time") has the profile, the simulator settings and orders tried, and why none was
kept.

## Use

`make convert VIN=0.45 RANGE=1` converts one held input at the typical corner on transistors, with the
logic running in Icarus through ngspice's d_cosim, and prints its raw code (`RANGE=0` is the 1.0 V range,
`RANGE=1` the 0.5 V range). It takes about 5 to 15 CPU-minutes, depending on the code.

`make model-convert VIN=0.45 RANGE=1` converts the same input on the real-number model around the same
RTL, in Verilator, and prints its code in well under a second. The first call fits the model's parameters
from block simulations at typical (`signoff sim` of the model_fit bench, with the latch's S-curve about
11 CPU-minutes on two workers), and later calls reuse them. On a fresh clone at 8822313, before the
second preamp stage, both commands with VIN=0.45 RANGE=1 printed code 558. They have not been timed on a
fresh clone since.

`bash .ci/run` runs the tests: it installs what it uses, builds the gm/ID tables, the logic, the model,
the layouts and the control logic's routed block (`make all`), runs pytest and the own rule measure
(`make rules`), runs `signoff run` on the seven blocks' configurations side by side (signoff/preamp.toml,
latch.toml, downshift.toml, upshift.toml, bias.toml, sample_hold.toml and ramp.toml) and then on
vicslope.toml, each over every corner, and prints signoff/pending. `make test` runs pytest alone.

The runs outside CI are make targets, each of CPU-hours, whose results are recorded in
doc/design_notes.rst: `make crossings` (each block's shortest bench at the specification's crossings),
`make trip-mismatch` (the trip point with 30 mismatch samples at ss_cold and ff_hot) and
`make conversion-extremes` (full scale at ss_cold and 0.2005 V at ss_cold and ff_hot, with mismatch).
These three were run on the one-stage preamp. Since its second stage `make crossings` has been run
again and met every row, and the other two have not.
`make comparator-noise` runs the comparator's noise at every corner at -40 and 125 C, and `make
staircase` takes 32 transistor conversions in quarter-LSB steps near 0.45 V on the 0.5 V range at
typical and compares each with the model's code.

doc/datasheet.rst describes the converter as an IP user reads it. Its characteristics table and plots
and its table of the drawn blocks' areas are written by tools/datasheet.py from a sign-off run's folder.

## Tools

The project needs `signoff`, the sign-off command of this flow. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on signoff/pending. It also needs
ngspice 45 with d_cosim and Icarus 13 (ivlng), Verilator 5 (the model's fast runs), Yosys with
read_slang, OpenROAD with OpenSTA and OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow),
KLayout (the kit's PCells), Magic and Netgen (signoff's extraction and LVS), and the IHP SG13G2 kit in
`$PDK_ROOT`. Python 3.11 with numpy, matplotlib, pytest and gdstk is
installed from PyPI by .ci/run.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one hand-written subcircuit a block, comparator.spice and vicslope.spice above them |
| layout/ | one drawing a block (sample_hold.py, ramp.py, bias.py, preamp.py, latch.py, downshift.py, upshift.py) from the kit's PCells with the shapes of parts.py, draw.py, which writes them, layers.py, the one table of layer numbers, and rules.py, the own measure of LU.b and the wide-line spaces |
| benches/ | ngspice decks and command benches (density, agreement, logic) of the sign-off, benches/model/ with the model's own decks, and benches/blocks/ with each block's shortest bench |
| rtl/, tb/ | control logic, its directed testbench, the logic bench around the model, the reset test and the model's harness |
| model/ | real-number model of the analog part |
| flow/ | configuration, SDC and run script of the stock ORFS flow for the control logic |
| tools/ | gm/ID tables, measurements, bench post-processing, the model's fit and runner, ramp source noise, code-density linearity, logic power, finger merging, layout pictures, datasheet tables and plots |
| signoff/ | configurations of the converter, of each drawn block and of the crossings, the locked limits copy, pending |
| doc/ | datasheet, design review, design notes, gm/ID curves, layout pictures and the datasheet's plots |
| tests/ | pytest, own test inputs in tests/cases/, and the planted faults in tests/faults/ |

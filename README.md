# vicslope

vicslope is a 10-bit single-slope ADC IP in IHP SG13G2 for slow sensor channels, with two input
ranges above 0.2 V: 1.0 V and 0.5 V full scale. The analog runs at 3.0 to 3.6 V on sg13_hv devices,
rppd and cap_cmim, from -40 to 125 C, and the control logic at 1.2 V on the kit's standard cells. A
sample-and-hold captures the input, a cascoded PMOS current source charges a range-selected capacitor
bank from the 0.2 V reset level, and a PMOS-input preamplifier with a clocked latch compares the ramp
with the held input on every edge of the 100 MHz count clock. The code is the raw count at the first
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
architecture. The preamp, latch and down-shifter are drawn (layout/draw.py, pictures in doc/) and
simulated from their extracted layouts, the preamp's with its parallel fingers merged in the converter's
benches. The bias, sample-and-hold, ramp and up-shifters are not drawn and are simulated as schematics.

## Results

All figures are from the clean-clone run of `bash .ci/run` on 2026-12-25 at commit a73ec1e, 8 cores,
which exited 0. signoff/preamp.toml, latch.toml and downshift.toml ended in SIGNOFF PASS, with DRC
clean and LVS matched. signoff/vicslope.toml ended in SIGNOFF OPEN: 13 of 23 spec items met, and the
other 10 are the rows whose parts are not built yet, each listed in signoff/pending. The figures equal
those of the run before it, at 014a43b.

In the converter's rows the comparator is extracted (the preamp with its parallel fingers merged, the
latch and down-shifter as Magic writes them) and the bias, sample-and-hold, ramp and up-shifters are
schematics; signoff therefore calls these figures "on the schematic". The three block rows are on the
extracted block alone.

| row | netlist | limit | worst | where |
| --- | --- | --- | --- | --- |
| convert_1v0_typ, middle code after two-point correction | comparator extracted | 2 LSB | 0.06 LSB | tt |
| convert_0v5_typ, middle code after two-point correction | comparator extracted | 2 LSB | 0.29 LSB | tt |
| convert_0v5_corners, five mismatch samples at each corner | comparator extracted | 3 LSB | 0.79 LSB | ss_cold sample 4 |
| noise, from .noise with hold and ramp kT/C | comparator extracted | 150 uV rms | 103.5 uV rms | ff_hot, 125 C |
| noise_stretch | comparator extracted | 100 uV rms | 103.5 uV rms, missed | ff_hot, 125 C |
| delay_variation | comparator extracted | 3 ns | 0.078 ns | ss_cold, -40 C |
| delay_variation_stretch | comparator extracted | 1.5 ns | 0.078 ns | ss_cold, -40 C |
| ramp_inl_1v0, at the crossings | comparator extracted | 0.5 LSB | 0.087 LSB | ff_hot, 125 C |
| ramp_inl_0v5, at the crossings | comparator extracted | 0.5 LSB | 0.133 LSB | ff_hot, 125 C |
| power, total | comparator extracted | 2.2 mW | 1.03 mW | tt |
| preamp_noise (signoff/preamp.toml) | preamp extracted | 150 uV rms | 79.5 uV rms | ff_hot, 125 C |
| latch_decision (signoff/latch.toml) | latch extracted | 5 ns | 3.67 ns | ss_cold, 125 C |
| downshift_delay (signoff/downshift.toml) | down-shifter extracted | 2 ns | 0.65 ns | ss_cold, -40 C |
| held_node_k (own row) | comparator extracted | 1% | -0.12% | tt |
| held_node_curvature (own row) | comparator extracted | 0.25 LSB | 0.10 LSB | ff_hot |
| trip_headroom (own row), mean less 3 sigma of six samples | comparator extracted | at least 2 clocks | 6.95 clocks | ff_hot |
| ramp_range_change (own row) | comparator extracted | 1 LSB | 0.42 LSB | ff_hot |
| delay_late_decisions (own row) | comparator extracted | 0 | 0 | every corner |
| density_inl/dnl_1v0 and _0v5, model_agreement | | | not built | |
| logic_bench, logic_reset, flow_slack_slow/fast, flow_route_violations | | | not built | |

The crossing bench also prints the ramp's start shift over the inputs of 0.45 V and above, at most
0.018 LSB in that run. Both planted faults were caught: hold capacitor units written at a tenth of their side fail
the noise row, and the down-shifter drawn without its mid stub fails LVS.

At tt the conversions read these raw codes, with offset and gain error taken before the two-point
correction:

| range | inputs (V) | codes | offset | gain error |
| --- | --- | --- | --- | --- |
| 1.0 V | 0.23, 0.30, 0.40 | 67, 140, 245 | 37.9 LSB | +4.6% |
| 0.5 V | 0.215, 0.25, 0.30 | 70, 145, 252 | 35.6 LSB | +2.3% |

The offset is the ramp's start pedestal (about 35 clocks, from the kick capacitor and the preamp's gate
charge at connect), less the held-input error, plus the logic's latency of three clocks. Power at tt
splits into 0.84 mW from vdda, 0.005 mW in the boundary standard cells and 0.19 mW of logic (OpenSTA
with the logic testbench's activity on the RTL's ports and registers, so combinational nets count as
idle).

CI took 28 minutes on 8 cores in that run:

| part | time |
| --- | --- |
| install | 3 s |
| build (gm/ID tables, logic, layouts, merged preamp netlist) | 42 s |
| pytest | 2 s |
| rules (own LU.b and wide-line measure) | under 1 s |
| signoff run, preamp | 6 s |
| signoff run, latch | 20 s |
| signoff run, downshift | 6 s |
| signoff run, vicslope | 1580 s |

## Use

`make convert VIN=0.45 RANGE=1` converts one held input at the typical corner on transistors, with the
logic running in Icarus through ngspice's d_cosim, and prints its raw code (`RANGE=0` is the 1.0 V range,
`RANGE=1` the 0.5 V range). It takes about 5 to 15 CPU-minutes, depending on the code.

`make model-convert VIN=0.45 RANGE=1` converts the same input on the real-number model around the same
RTL, in Verilator, and prints its code in well under a second. The first call fits the model's parameters
from block simulations at typical (`signoff sim` of the model_fit bench, about a minute and a half), and
later calls reuse them.

`bash .ci/run` runs the tests: it installs what it uses, builds the gm/ID tables, the logic, the model,
the layouts and the control logic's routed block (`make all`), runs pytest and the own rule measure
(`make rules`), runs `signoff run` on signoff/preamp.toml, latch.toml, downshift.toml and vicslope.toml
over every corner, and prints signoff/pending. `make test` runs pytest alone.

The runs outside CI are make targets, each of CPU-hours, whose results are recorded in
doc/design_notes.rst: `make crossings` (each block's shortest bench at the specification's crossings),
`make trip-mismatch` (the trip point with 30 mismatch samples at ss_cold and ff_hot) and
`make conversion-extremes` (full scale at ss_cold and 0.2005 V at ss_cold and ff_hot, with mismatch).

doc/datasheet.rst describes the converter as an IP user reads it. Its characteristics table and plots
are written by tools/datasheet.py from a sign-off run's folder.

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
| layout/ | draw.py, which draws the preamp, latch and down-shifter from the kit's PCells, and rules.py, the own measure of LU.b and the wide-line spaces |
| benches/ | ngspice decks and command benches (density, agreement, logic) of the sign-off, benches/model/ with the model's own decks, and benches/blocks/ with each block's shortest bench |
| rtl/, tb/ | control logic, its directed testbench, the logic bench around the model, the reset test and the model's harness |
| model/ | real-number model of the analog part |
| flow/ | configuration, SDC and run script of the stock ORFS flow for the control logic |
| tools/ | gm/ID tables, measurements, bench post-processing, the model's fit and runner, code-density linearity, logic power, finger merging, layout pictures, datasheet tables and plots |
| signoff/ | configurations of the converter and of the preamp, latch and down-shifter, the crossings, the locked limits copy, pending |
| doc/ | datasheet, design review, design notes, gm/ID curves, layout pictures and the datasheet's plots |
| tests/ | pytest, own test inputs in tests/cases/, and the planted faults in tests/faults/ |

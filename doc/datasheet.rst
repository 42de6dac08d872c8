vicslope datasheet
==================

vicslope is a 10-bit single-slope ADC for slow sensor channels in IHP SG13G2. It converts a held input
of 0.2 to 1.2 V (1.0 V range) or 0.2 to 0.7 V (0.5 V range) with a 100 MHz count clock. A
transmission-gate sample-and-hold captures the input on 8 pF, a cascoded PMOS source charges a
range-selected capacitor bank from the 0.2 V reset level, and a two-stage PMOS-input preamplifier with a
clocked latch compares the ramp with the held input on every clock edge. The control logic counts
clocks from the ramp's release to the first decision and returns the raw count. The analog part runs at
3.0 to 3.6 V on sg13_hv devices, rppd and cap_cmim, and the logic at 1.2 V on sg13g2_stdcell.

.. code-block:: text

    vin --[sample_hold]-- vhold ------------------------------------ inn
              |  \-- vpin (tracks vin, parks, joins the ramp) ------ inp [preamp]--[latch]--q--[downshift]-- comp
    vrst --[ramp]-- vramp ----------/            ^ vbpa, vbpca            ^ clk3                         |
    iref --[bias]-- vbp, vbpc (ramp), vbpa, vbpca (preamp)                                               |
    [upshift] x5: clk3, smp3, sel3, rst3, rng3 <-- clk, smp, sel, ramp_rst, c2_on <-- [vicslope_ctrl] <--+
                                                    clk, rst_n, start, range --> code[10:0], done, ovf

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Port
     - Domain
     - Direction
     - Function
   * - vin
     - analog
     - in
     - Input, 0.2 V plus the selected full scale. It is tracked for 32 clocks and held at the end of them.
   * - vrst
     - analog
     - in
     - Ramp reset level, 0.2 V.
   * - iref
     - analog
     - in
     - Reference current of 10 uA, sunk by the bias block.
   * - clk
     - 1.2 V
     - in
     - Count clock, 100 MHz.
   * - rst_n
     - 1.2 V
     - in
     - Reset, active low. Assertion acts at once. Release must be synchronous to clk, because the
       logic has no reset synchroniser and its release is timed as a clk input.
   * - start
     - 1.2 V
     - in
     - Converts continuously while high. A conversion in progress finishes when start falls.
   * - range
     - 1.2 V
     - in
     - 0 selects the 1.0 V range, 1 the 0.5 V range. Registered at the first tracking clock.
   * - code[10:0]
     - 1.2 V
     - out
     - Raw count at the decision, valid while done is high and until the next done.
   * - done
     - 1.2 V
     - out
     - One-clock pulse at the end of each conversion.
   * - ovf
     - 1.2 V
     - out
     - No decision within the count window. code is then 2047.

Supplies
--------

.. list-table::
   :header-rows: 1

   * - Supply
     - Min
     - Typ
     - Max
     - Use
   * - vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
     - Bias, sample-and-hold, ramp, preamplifier, latch, level shifters
   * - vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - Control logic, down-shifter and the clock and control inputs of the up-shifters
   * - vss
     - 0 V
     -
     -
     - Common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Junction temperature
     - -40 to 125 C
   * - Count clock
     - 100 MHz, edges of 100 ps, from a 50 Ohm source
   * - Input source impedance
     - 1 kOhm or less, settled within the 32 tracking clocks
   * - vrst source
     - 0.2 V through 100 Ohm or less
   * - iref
     - 10 uA with 1 GOhm or more in parallel
   * - code load
     - one standard-cell input per output

Conversion timing
-----------------

A conversion takes 32 tracking clocks, a hold phase of three clocks and the count. The sample-and-hold
opens on the clock edge that ends tracking, and on the 0.5 V range C2 stays on the ramp while on the 1.0 V
range it opens with the hold. One clock later sel parks the preamplifier's ramp input at 0 V, and two
clocks after that the ramp is released and the count starts. The preamplifier's ramp input joins the
ramp about 3 ns after release. The latch evaluates on every rising clock edge, and its decision reaches
the logic through the down-shifter and a two-flop synchroniser. The logic ignores comp until the first
evaluation after release has passed the synchroniser, so a comparator that is high through tracking
cannot end a conversion early.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - smp
     - sel
     - ramp_rst
   * - tracking
     - 32
     - 1
     - 0
     - 1
   * - hold
     - 1
     - 0
     - 0
     - 1
   * - park
     - 2
     - 0
     - 1
     - 1
   * - count
     - until the decision, at most 1283
     - 0
     - 1
     - 0

The code is floor(t / 10 ns) + 3, where t is the time from the ramp's release to the comparator's
crossing, that is the count during the crossing plus three. The latch decides on the first clock edge
after the crossing, and the decision reaches the counter through the down-shifter and the two-flop
synchroniser. The ramp starts about 35 clocks below the reset level,
through a defined negative pedestal, so an input at 0.2 V reads a code of about 35 to 39, and the
two-point correction removes it with the gain error. A conversion lasts 35 plus code plus one clocks, about 1.1 us near the
bottom of a range and 11 us at its top. Without a decision the count stops at 1282 and code 2047 is
returned with ovf.

Characteristics
---------------

The table lists every figure of the sign-off run named in its caption over the corners tt (3.3 V,
27 C), ss_cold (ss, 3.0 V, -40 C, wcs passives) and ff_hot (ff, 3.6 V, 125 C, bcs passives), and over
-40 and 125 C where the row asks for both. Min and Max are over the corners, temperatures and
mismatch samples that the row runs, and Typ is the value at tt. Offset and gain error are taken
before the two-point correction, and every limit applies after it. The limits are those of the
specification, in signoff/vicslope.limits.toml, and the own rows' in signoff/vicslope.toml. The
source says which netlist made each figure. "transistors, extracted" means that every block is
simulated from its extracted layout. "model" means the real-number model whose parameters come from block simulations of
that netlist at the same corner in the same run.

.. include:: characteristics.rst

Comparator noise
~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure
here is an estimate. The specification's noise row takes the preamplifier's output noise from .noise, 1
kHz to 500 MHz, over its DC gain, with the hold's and the ramp bank's kT/C. Its inputs are tied for DC
only, so the pair is balanced as at a decision. That row leaves the latch out.

The latch's own noise is taken from an S-curve of the whole comparator in transient. Seeded Gaussian
currents, each sized from the thermal noise of its device, run across the latch's integrating pair, its
reset and precharge switches and its second-stage pair while the latch integrates and decides. A probit
fit of the decisions around the trip point gives the latch's noise at the comparator's input, referred
through the preamplifier's real gain and bandwidth. The comparator's noise is the root sum square of the
noise row and this term.

The converter's noise adds the ramp source's current noise, integrated on the bank from release to the
crossing from 1 kHz, which grows with the input level, and uses each range's own bank for the kT/C of the
ramp. The terms at the top of each range:

.. include:: noise_terms.rst

Curves
------

The code density of each range from the model, with its transfer, INL and DNL at each corner:

.. image:: model_1v0.png
.. image:: model_0v5.png

Comparator noise referred to the input, from .noise of the preamplifier loaded by the latch, at three
common modes:

.. image:: noise_spectrum.png

Comparator delay against the crossing level at the 1.0 V range's slope, and the ramp's INL at the
crossings (endpoint fit over each range):

.. image:: delay.png
.. image:: ramp_inl.png

Power at typical, from the whole-circuit run over one conversion and the routed logic with the logic
testbench's activity:

.. image:: power.png

Every block is drawn from the kit's PCells (layout/), and the converter's rows simulate all of them
extracted. The up-shifter is drawn once and placed five times.

.. include:: layout_areas.rst

.. image:: layout_sample_hold.png
.. image:: layout_ramp.png
.. image:: layout_bias.png
.. image:: layout_preamp.png
.. image:: layout_latch.png
.. image:: layout_downshift.png
.. image:: layout_upshift.png

* vicslope analog top: every analog block and level shifter
.include comparator.spice
.subckt vicslope vin vrst iref clk smp sel ramp_rst c2_on comp vdda vddd vss

* COMPLEMENTS
* Each control enters as one 1.2 V signal; the up-shifters take both phases.
xiclk clkb clk vddd vss sg13g2_inv_1
xismp smpb smp vddd vss sg13g2_inv_1
xisel selb sel vddd vss sg13g2_inv_1
xirst ramp_rstb ramp_rst vddd vss sg13g2_inv_1
xic2 c2_onb c2_on vddd vss sg13g2_inv_1

* UP-SHIFTERS
xuclk clk clkb clk3 clk3b vdda vddd vss upshift
xusmp smp smpb smp3 smp3b vdda vddd vss upshift
xusel sel selb sel3 sel3b vdda vddd vss upshift
xurst ramp_rst ramp_rstb rst3 rst3b vdda vddd vss upshift
xuc2 c2_on c2_onb rng3 rng3b vdda vddd vss upshift

* ANALOG
xbias iref vbp vbpc vbpa vbpca vdda vss bias
xsh vin vramp vhold vpin smp3 smp3b sel3 sel3b rst3 vdda vss sample_hold
xramp vbp vbpc rst3 rng3 vrst vramp vdda vss ramp
xcmp vpin vhold clk3 comp vbpa vbpca vdda vddd vss comparator

* WIRE LOADS BETWEEN BLOCKS
* The ramp's MIM array is about 190 um across, so its control lines and vramp run that far.
xwclk3 clk3 vss cparasitic c=30f
xwsmp3 smp3 vss cparasitic c=20f
xwsmp3b smp3b vss cparasitic c=20f
xwsel3 sel3 vss cparasitic c=20f
xwsel3b sel3b vss cparasitic c=20f
xwrst3 rst3 vss cparasitic c=40f
xwrng3 rng3 vss cparasitic c=40f
xwramp vramp vss cparasitic c=50f
xwhold vhold vss cparasitic c=30f
xwpin vpin vss cparasitic c=15f
xwcomp comp vss cparasitic c=10f
.ends vicslope

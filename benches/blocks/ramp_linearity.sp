ramp linearity: 1.0 V range from 0.2 to 0.4 V into the preamp, latch clocked, endpoint fit
.include spice/bias.spice
.include spice/sample_hold.spice
.include spice/comparator.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/downshift.spice
.include spice/upshift.spice
.csparam low=0.2 high=0.4 lsb={1/1024}

* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
vdl vddd_s 0 {vddd}
rdl vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
* Held 0.4 V above the window's top, so the pair stays fully steered to the ramp side.
vlvl vin_s 0 0.8
rin vin_s vin 1k

* CONTROLS
* One conversion's sequence, each edge 0.5 ns after a count clock edge: hold at 40 ns, sel at 50 ns,
* release at 70 ns. C2 opens with the hold, as on the 1.0 V range.
vclk clk_s 0 pulse(0 {vddd} 0 0.1n 0.1n 4.9n 10n)
vsmp smp_s 0 pwl(0 {vddd} 40.5n {vddd} 40.6n 0)
vsel sel_s 0 pwl(0 0 50.5n 0 50.6n {vddd})
vrel rel_s 0 pwl(0 {vddd} 70.5n {vddd} 70.6n 0)
vc2 c2_s 0 pwl(0 {vddd} 40.5n {vddd} 40.6n 0)
xbclk clk clk_s vddd 0 sg13g2_buf_1
xbsmp smp smp_s vddd 0 sg13g2_buf_1
xbsel sel sel_s vddd 0 sg13g2_buf_1
xbrel ramp_rst rel_s vddd 0 sg13g2_buf_1
xbc2 c2_on c2_s vddd 0 sg13g2_buf_1

* CONVERTER AROUND THE RAMP
* The same instances and wire loads as the analog top, with the ramp drawn.
xiclk clkb clk vddd 0 sg13g2_inv_1
xismp smpb smp vddd 0 sg13g2_inv_1
xisel selb sel vddd 0 sg13g2_inv_1
xirst ramp_rstb ramp_rst vddd 0 sg13g2_inv_1
xic2 c2_onb c2_on vddd 0 sg13g2_inv_1
xuclk clk clkb clk3 clk3b vdda vddd 0 upshift
xusmp smp smpb smp3 smp3b vdda vddd 0 upshift
xusel sel selb sel3 sel3b vdda vddd 0 upshift
xurst ramp_rst ramp_rstb rst3 rst3b vdda vddd 0 upshift
xuc2 c2_on c2_onb rng3 rng3b vdda vddd 0 upshift
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xsh vin vramp vhold vpin smp3 smp3b sel3 sel3b rst3 vdda 0 sample_hold
xdut vbp vbpc rst3 rng3 vrst vramp vdda 0 ramp
xcmp vpin vhold clk3 comp vbpa vbpca vdda vddd 0 comparator
xwclk3 clk3 0 cparasitic c=30f
xwsmp3 smp3 0 cparasitic c=20f
xwsmp3b smp3b 0 cparasitic c=20f
xwsel3 sel3 0 cparasitic c=20f
xwsel3b sel3b 0 cparasitic c=20f
xwrst3 rst3 0 cparasitic c=40f
xwrng3 rng3 0 cparasitic c=40f
xwramp vramp 0 cparasitic c=50f
xwhold vhold 0 cparasitic c=30f
xwpin vpin 0 cparasitic c=15f
xwcomp comp 0 cparasitic c=10f

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save vramp

* One sample a clock, 1 ns before each rising edge, after the kickback of both of the latch's edges.
* Every run stops just past the window, because the slope moves by a fifth over the corners.
stop when v(vramp) > 0.402
tran 10n 3.5u 79n 1n
linearize vramp
let v = vramp
let n = length(v)
let index = vector(n)
let inside = (v ge $&low) & (v le $&high)
let first = vecmin(index + (1 - inside)*n)
let last = vecmax(index*inside - (1 - inside)*n)
if last - first ge 100
  let v0 = v[first]
  let v1 = v[last]
  let line = v0 + (v1 - v0)*(index - first)/(last - first)
  let inl_lsb = vecmax(abs(v - line)*inside)/$&lsb
  let slope_mv_us = (v1 - v0)/((last - first)*10e-9)/1e3
  let samples = last - first + 1
  echo samples = $&samples
  echo slope_mv_us = $&slope_mv_us
  echo inl_lsb = $&inl_lsb
else
  echo "the ramp did not cross the window"
end
.endc
.end

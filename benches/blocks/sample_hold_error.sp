sample-and-hold error at the crossing: held level less input at 0.2, 0.7 and 1.2 V on the 1.0 V range
.include spice/bias.spice
.include spice/ramp.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/downshift.spice
.include spice/comparator.spice
.include spice/upshift.spice
.csparam lsb={1.0/1024}

* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
vdl vddd_s 0 {vddd}
rdl vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
vlvl vin_s 0 0.7
rin vin_s vin 1k

* CONTROLS
* One conversion's sequence with the count clock held low, so the latch rests in reset: hold at 320 ns,
* sel at 330 ns, release at 350 ns, and C2 open from the hold for the 1.0 V range.
vsmp smp_s 0 pwl(0 {vddd} 320n {vddd} 320.1n 0)
vsel sel_s 0 pwl(0 0 330n 0 330.1n {vddd})
vrel rel_s 0 pwl(0 {vddd} 350n {vddd} 350.1n 0)
vc2 c2_s 0 pwl(0 {vddd} 320n {vddd} 320.1n 0)
vclk clk 0 0
xbsmp smp smp_s vddd 0 sg13g2_buf_1
xbsel sel sel_s vddd 0 sg13g2_buf_1
xbrel ramp_rst rel_s vddd 0 sg13g2_buf_1
xbc2 c2_on c2_s vddd 0 sg13g2_buf_1

* COMPLEMENTS AND UP-SHIFTERS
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

* ANALOG, LOADED AS IN THE CONVERTER
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xdut vin vramp vhold vpin smp3 smp3b sel3 sel3b rst3 vdda 0 sample_hold
xramp vbp vbpc rst3 rng3 vrst vramp vdda 0 ramp
xcmp vpin vhold clk3 comp vbpa vbpca vdda vddd 0 comparator
xbcomp comp_out comp vddd 0 sg13g2_buf_1

* WIRE LOADS BETWEEN BLOCKS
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

* CROSSING
* The preamp's differential output, masked until just after release.
bdif dif 0 v=time > 352n ? v(xcmp.outp)-v(xcmp.outn) : -1
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save dif vhold
stop when v(dif) > 0.02
compose levels values 0.2 0.7 1.2
let error = levels*0
let k = 0
while k < 3
  let level = levels[k]
  alter vlvl dc = level
  tran 1n 16u 0 20n
  meas tran tc when v(dif)=0 rise=1 td=352n
  meas tran sampled find v(vhold) at=328n
  meas tran crossed find v(vhold) at=tc
  let mv = level*1000
  let pedestal_mv = (sampled - level)*1e3
  let error_mv = (crossed - level)*1e3
  let crossing_us = tc*1e6
  echo "pedestal_{$&mv}mv_mv = $&pedestal_mv"
  echo "error_{$&mv}mv_mv = $&error_mv"
  echo "crossing_{$&mv}mv_us = $&crossing_us"
  set held = "$&error_mv"
  destroy all
  let error[k] = $held
  let k = k + 1
end

* BEND
* The middle level's error from the line through the outer two, in LSB of the 1.0 V range.
let line = error[0] + (error[2] - error[0])*(levels[1] - levels[0])/(levels[2] - levels[0])
let nonlinear_lsb = (error[1] - line)*1e-3/lsb
echo "nonlinear_lsb = $&nonlinear_lsb"
.endc
.end

bias currents: ramp source held in reset and both preamp tails, at the ends of the input range
.include spice/ramp.spice
.include spice/preamp.spice
.include spice/upshift.spice

* SUPPLIES AND REFERENCE
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G

* DEVICE UNDER TEST
xdut iref vbp vbpc vbpa vbpca vdda 0 bias

* RAMP
* Held at vrst by its reset switch, as between conversions, with C2 switched in. The controls enter
* as in the converter, through a kit inverter and the up-shifter.
vrel rel_s 0 {vddd}
vrng rng_s 0 {vddd}
xbrel ramp_rst rel_s vddd 0 sg13g2_buf_1
xbrng c2_on rng_s vddd 0 sg13g2_buf_1
xirst ramp_rstb ramp_rst vddd 0 sg13g2_inv_1
xic2 c2_onb c2_on vddd 0 sg13g2_inv_1
xurst ramp_rst ramp_rstb rst3 rst3b vdda vddd 0 upshift
xuc2 c2_on c2_onb rng3 rng3b vdda vddd 0 upshift
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
xramp vbp vbpc rst3 rng3 vrst vramp vdda 0 ramp
xwrst3 rst3 0 cparasitic c=40f
xwrng3 rng3 0 cparasitic c=40f
xwramp vramp 0 cparasitic c=50f

* PREAMP
* Both inputs at one held level through the input's 1 kOhm.
vcm cm 0 0.2
rinp cm inp 1k
rinn cm inn 1k
xpre inp inn outp outn vbpa vbpca vdda 0 preamp

.control
set num_threads=1
let spread = 0
let held = 1
foreach level 0.2 1.2
  alter vcm dc = $level
  let mv = $level*1000
  op

  * The ramp's current leaves through its reset switch into the vrst source.
  let ramp_ua = i(vrst)*1e6
  let tail_ua = abs(@n.xpre.xmt.nsg13_hv_pmos[ids])*1e6
  let tail2_ua = abs(@n.xpre.xmt2.nsg13_hv_pmos[ids])*1e6
  echo "ramp_cm{$&mv}_ua = $&ramp_ua"
  echo "tail_cm{$&mv}_ua = $&tail_ua"
  echo "tail2_cm{$&mv}_ua = $&tail2_ua"
  let deviations = vector(3)
  let deviations[0] = abs(ramp_ua - 1)*100
  let deviations[1] = abs(tail_ua/100 - 1)*100
  let deviations[2] = abs(tail2_ua/60 - 1)*100
  if vecmax(deviations) > spread
    let spread = vecmax(deviations)
  end

  * A reset left low by the up-shifter would let the ramp float, so no figure is given then.
  if v(rst3) < v(vdda) - 0.1
    let held = 0
  end
end
if held
  echo "spread_pct = $&spread"
end
.endc
.end

vicslope ramp linearity at the comparator's crossings, both ranges
.include spice/vicslope.spice

* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
vdl vddd_s 0 {vddd}
rdl vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
vlvl vin_s 0 0.5
rin vin_s vin 1k

* CONTROLS
* One conversion's sequence with the count clock held low, so the latch stays in reset: hold at
* 320 ns, sel at 330 ns, release at 350 ns. C2 opens with the hold on the 1.0 V range (vrng = 0).
vrng rngsel 0 0
vsmp smp_s 0 pwl(0 {vddd} 320n {vddd} 320.1n 0)
vsel sel_s 0 pwl(0 0 330n 0 330.1n {vddd})
vrel rel_s 0 pwl(0 {vddd} 350n {vddd} 350.1n 0)
bc2 c2_s 0 v={vddd}*(time < 320.05n ? 1 : v(rngsel))
xbsmp smp smp_s vddd 0 sg13g2_buf_1
xbsel sel sel_s vddd 0 sg13g2_buf_1
xbrel ramp_rst rel_s vddd 0 sg13g2_buf_1
xbc2 c2_on c2_s vddd 0 sg13g2_buf_1
vclk clk 0 0

xadc vin vrst iref clk smp sel ramp_rst c2_on comp vdda vddd 0 vicslope

* CROSSING
* The preamp's differential output, masked until just after release.
bdif dif 0 v=time > 352n ? v(xadc.xcmp.outp)-v(xadc.xcmp.outn) : -1
.ic v(xadc.xcmp.q)=0 v(xadc.xcmp.qb)={vdd}
* Crossing times are read to a hundredth of an LSB, so this deck keeps the tighter tolerance
* that the whole-circuit runs leave.
.option method=gear reltol=1e-4

.control
save dif xadc.vramp
stop when v(dif) > 0.02
* The 1.0 V range runs first on C1 alone, then C2 joins for the 0.5 V range.
compose levels_1v0 values 0.2 0.21 0.225 0.25 0.275 0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8 1.0 1.2
compose levels_0v5 values 0.2 0.21 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.45 0.5 0.55 0.6 0.7
let r = 0
while r < 2
  alter vrng dc = r
  if r = 0
    let levels = levels_1v0
    set range = "1v0"
  else
    let levels = levels_0v5
    set range = "0v5"
  end
  let n = length(levels)
  let k = 0
  while k < n
    let level = levels[k]
    alter vlvl dc = level
    tran 1n 14u 0 20n
    meas tran tc when v(dif)=0 rise=1 td=352n
    meas tran vstart find v(xadc.vramp) at=450n
    echo "crossing $range $&level $&tc $&vstart"
    destroy all
    let k = k + 1
  end
  let r = r + 1
end
.endc
.end

vicslope held-node coupling, sample-and-hold, preamp and the real ramp
* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
vin vin_s 0 0.3
rin vin_s vin 1k

* CONTROL EDGES
* Hold opens at 280 ns, the preamp input moves to the ramp at 290 ns, ramp release at 310 ns.
vsmp smp_s 0 pwl(0 {vdd} 280n {vdd} 280.1n 0)
vsmpb smpb_s 0 pwl(0 0 280n 0 280.1n {vdd})
vrstg rstg 0 pwl(0 {vdd} 310n {vdd} 310.1n 0)
vsel sel_s 0 pwl(0 0 290n 0 290.1n {vdd})
vselb selb_s 0 pwl(0 {vdd} 290n {vdd} 290.1n 0)
rsel sel_s sel 200
rselb selb_s selb 200
vc2 c2_s 0 {vdd}
rsmp smp_s smp 200
rsmpb smpb_s smpb 200
rrg rstg rst 200
rc2 c2_s c2on 200

* DEVICES UNDER TEST
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xsh vin vr vh vpin smp smpb sel selb rst vdda 0 sample_hold
xr vbp vbpc rst c2on vrst vr vdda 0 ramp
xp vpin vh outp outn vbpa vbpca vdda 0 preamp

.option method=gear reltol=1e-4
.control
save vh vr vin

* 0.5 V RANGE
* Each point prints the input, the held level just after the hold, the held level at the
* crossing and the ramp's reset level.
foreach v 0.2005 0.215 0.25 0.3 0.45 0.7
  alter vin dc = $v
  tran 1n 13u 0 20n
  meas tran held find v(vh) at=285n
  meas tran start find v(vr) at=309n
  meas tran tc when v(vr)=v(vh) td=312n cross=1
  meas tran crossed find v(vh) at=tc
  echo "coupling_point $v $&held $&crossed $&start"
end
.endc
.end

vicslope held-input error at the crossing against the input, both ranges, dense near VRST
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
* As in the coupling bench: hold at 280 ns, park at 290 ns, release at 310 ns. C2 opens with the
* hold on the 1.0 V range.
vsmp smp_s 0 pwl(0 {vdd} 280n {vdd} 280.1n 0)
vsmpb smpb_s 0 pwl(0 0 280n 0 280.1n {vdd})
vrstg rstg 0 pwl(0 {vdd} 310n {vdd} 310.1n 0)
vsel sel_s 0 pwl(0 0 290n 0 290.1n {vdd})
vselb selb_s 0 pwl(0 {vdd} 290n {vdd} 290.1n 0)
vrng rng 0 0
bc2 c2_s 0 v={vdd}*(time < 280.05n ? 1 : v(rng))
rsel sel_s sel 200
rselb selb_s selb 200
rsmp smp_s smp 200
rsmpb smpb_s smpb 200
rrg rstg rst 200
rc2 c2_s c2on 200

* DEVICES UNDER TEST
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xsh vin vr vh vpin smp smpb sel selb rst vdda 0 sample_hold
xr vbp vbpc rst c2on vrst vr vdda 0 ramp
xp vpin vh outp outn vbpa vbpca vdda 0 preamp

* Crossing times are read to a hundredth of an LSB, so this deck keeps the tighter tolerance
* that the whole-circuit runs leave.
.option method=gear reltol=1e-4
.control
save vh vr
compose levels_1v0 values 0.2005 0.202 0.205 0.21 0.22 0.25 0.3 0.4 0.6 0.8 1.0 1.2
compose levels_0v5 values 0.2005 0.202 0.205 0.21 0.22 0.25 0.3 0.35 0.4 0.5 0.6 0.7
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
  let k = 0
  while k < length(levels)
    let level = levels[k]
    alter vin dc = level
    tran 1n 13u 0 20n
    meas tran tc when v(vr)=v(vh) td=312n cross=1
    meas tran crossed find v(vh) at=tc
    echo "held $range $&level $&crossed"
    destroy all
    let k = k + 1
  end
  let r = r + 1
end
.endc
.end

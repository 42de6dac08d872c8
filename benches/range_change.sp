vicslope ramp on the 1.0 V range after a 0.5 V range conversion, against a fresh one
* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
vhi hi_s 0 1.4
rhi hi_s hi 1k
chi hi 0 8p

* CONTROL EDGES
* Release at 300 ns. C2 opens with the hold, 30 ns earlier, on the 1.0 V range.
vrstg rstg 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vc2a c2a_s 0 pwl(0 {vdd} 270n {vdd} 270.1n 0)
rrg rstg rst 200
rc2a c2a_s c2a 200

* RANGE CHANGE
* The second ramp runs on the 0.5 V range to 0.7 V, is reset and tracks with C2 connected, then runs
* on the 1.0 V range from a release at 11.03 us.
vrstc rstc_s 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 10.7u 0 10.7001u {vdd} 11.03u {vdd} 11.0301u 0)
vc2c c2c_s 0 pwl(0 {vdd} 11.0u {vdd} 11.0001u 0)
rrc rstc_s rstc 200
rc2c c2c_s c2c 200

* DEVICES UNDER TEST
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xr1 vbp vbpc rst c2a vrst vr1 vdda 0 ramp
xp1 vr1 hi o1p o1n vbpa vbpca vdda 0 preamp
* The second ramp has a bias of its own, since the first runs into its rail after 11 us.
iiref3 vdda iref3 10u
riref3 vdda iref3 1G
xbias3 iref3 vbp3 vbpc3 vbpa3 vbpca3 vdda 0 bias
xr2 vbp3 vbpc3 rstc c2c vrst vr2 vdda 0 ramp
xp2 vr2 hi o2p o2n vbpa3 vbpca3 vdda 0 preamp

.option method=gear reltol=1e-4
.control
save vr1 vr2
tran 1n 23u 0 20n
wrdata ramp_wave.txt vr1 vr2
.endc
.end

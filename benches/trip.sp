vicslope trip point at the bottom of the 0.5 V range, count clock running
.include spice/vicslope.spice
.param lsb={0.5/1024}
.csparam lsb={0.5/1024}

* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
vdl vddd_s 0 {vddd}
rdl vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
vlvl vin_s 0 0.2
rin vin_s vin 1k

* CONTROLS
* One conversion's sequence on the 0.5 V range, each edge 0.5 ns after a count clock edge as it leaves
* the control flip-flops: hold at 320 ns, sel at 330 ns, release at 350 ns.
vclk clk_s 0 pulse(0 {vddd} 0 0.1n 0.1n 4.9n 10n)
vsmp smp_s 0 pwl(0 {vddd} 320.5n {vddd} 320.6n 0)
vsel sel_s 0 pwl(0 0 330.5n 0 330.6n {vddd})
vrel rel_s 0 pwl(0 {vddd} 350.5n {vddd} 350.6n 0)
xbclk clk clk_s vddd 0 sg13g2_buf_1
xbsmp smp smp_s vddd 0 sg13g2_buf_1
xbsel sel sel_s vddd 0 sg13g2_buf_1
xbrel ramp_rst rel_s vddd 0 sg13g2_buf_1
vc2 c2_on 0 {vddd}

xadc vin vrst iref clk smp sel ramp_rst c2_on comp vdda vddd 0 vicslope

* comp, masked until release
btrip trip 0 v=time > 352n ? v(comp) : 0

.control
save trip xadc.vramp xadc.vhold
stop when v(trip) > 0.6
tran 0.1n 1.2u 0 0.1n
meas tran tc when v(trip)=0.6 rise=1

* The latch decided on the last count clock edge before comp rose, counted from the release edge.
let clocks = floor(tc/1e-8) - 35
let edge = 1e-8*floor(tc/1e-8) + 0.5e-9
meas tran ramp_at find v(xadc.vramp) at=$&edge
meas tran held_at find v(xadc.vhold) at=$&edge

* The trip point above the held level, with half a clock's travel taken off for the edge's quantisation.
let offset_lsb = (ramp_at - held_at)/lsb - 0.5
echo "clocks = $&clocks"
echo "offset_lsb = $&offset_lsb"
.endc
.end

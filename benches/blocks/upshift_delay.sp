upshift delay: count clock at vddd into the latch's clock at vdda, half swing to half swing
.include spice/latch.spice
.csparam half={vdd/2} halfd={vddd/2}

* SUPPLIES
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5

* 1.2 V DRIVE THROUGH KIT CELLS
* Both phases come from kit cells as in the converter, where an inverter makes the complement.
vsrc src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
rsrc src srcd 100
xbuf in srcd vddd 0 sg13g2_buf_1
xinv inb in vddd 0 sg13g2_inv_1

* DEVICE UNDER TEST INTO THE LATCH
* The latch's inputs sit at the preamp's output level with 10 mV between them.
xdut in inb clk clkb vdda vddd 0 upshift
xwire clk 0 cparasitic c=30f
vlp lp 0 0.305
vln ln 0 0.295
xlatch lp ln clk q qb vdda 0 latch

.ic v(q)={vdd} v(qb)=0

.control
set num_threads=1
save in clk
tran 5p 40n

meas tran t_rise trig v(in) val=$&halfd td=24n rise=1 targ v(clk) val=$&half td=24n rise=1
meas tran t_fall trig v(in) val=$&halfd td=29n fall=1 targ v(clk) val=$&half td=29n fall=1
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = t_fall*1e9
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
.endc
.end

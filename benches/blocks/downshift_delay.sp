downshift delay: from the latch's output stage into one standard-cell input, half swing to half swing
.csparam half={vdd/2} halfd={vddd/2}

* SUPPLIES
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5

* DRIVER AT VDDA LEVELS
* The latch's SR gate as an inverter: its PMOS stack with the cross-coupled device held on, and its
* two NMOS side by side with the cross-coupled one held off.
vsrc src 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n)
rsrc src drive 500
xqp1 qm drive vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1
xqp2 in 0 qm vdda sg13_hv_pmos w=3u l=0.4u ng=1
xqn1 in drive 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xqn2 in 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* DEVICE UNDER TEST INTO ONE STANDARD-CELL INPUT
xdut in out vddd 0 downshift
xload outbuf out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save in out
tran 5p 45n

meas tran t_rise trig v(in) val=$&half td=20n rise=1 targ v(out) val=$&halfd td=20n rise=1
meas tran t_fall trig v(in) val=$&half td=20n fall=1 targ v(out) val=$&halfd td=20n fall=1
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = t_fall*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo delay_ns = $&delay_ns
.endc
.end

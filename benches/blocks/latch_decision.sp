latch decision: clk3 rise to q at 1 mV of either sign, at the preamp's output level
.include spice/downshift.spice
.param big=10m small=1m
.csparam half={vdd/2}

* SUPPLIES
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5

* CLOCK
* Two edges at 10 mV set q high. The clock then rests low for 35 ns before each measured edge, so
* the input settles onto exactly 1 mV through the preamp's output pole and the last kickback is gone.
vclk clk_s 0 pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0
+ 109.95n 0 110.05n {vdd} 114.95n {vdd} 115.05n 0)
rclk clk_s clk 500

* DIFFERENTIAL INPUT
* 10 mV, then -1 mV for the falling decision at 60 ns, then +1 mV for the rising one at 110 ns.
vdiff d 0 pwl(0 {big} 25.5n {big} 25.6n {-small} 75.5n {-small} 75.6n {small})

* PREAMP OUTPUT NETWORK
* Each input is a second-stage load, half of the 60 uA tail into four 2.6 kOhm rppd units and a pole
* capacitor. A third string carries 30 uA alone and scales the currents, so the settled difference is
* v(d) at every corner while the common mode follows the load resistance.
iref 0 ref 30u
xrref1 ref ref1 0 rppd w=1u l=9.8u b=0
xrref2 ref1 ref2 0 rppd w=1u l=9.8u b=0
xrref3 ref2 ref3 0 rppd w=1u l=9.8u b=0
xrref4 ref3 0 0 rppd w=1u l=9.8u b=0
bip 0 inp i=30u*(1+v(d)/(2*v(ref)))
bin 0 inn i=30u*(1-v(d)/(2*v(ref)))
xrp1 inp rp1 0 rppd w=1u l=9.8u b=0
xrp2 rp1 rp2 0 rppd w=1u l=9.8u b=0
xrp3 rp2 rp3 0 rppd w=1u l=9.8u b=0
xrp4 rp3 0 0 rppd w=1u l=9.8u b=0
xrn1 inn rn1 0 rppd w=1u l=9.8u b=0
xrn2 rn1 rn2 0 rppd w=1u l=9.8u b=0
xrn3 rn2 rn3 0 rppd w=1u l=9.8u b=0
xrn4 rn3 0 0 rppd w=1u l=9.8u b=0
xcp inp 0 cap_cmim w=20.5u l=20.5u
xcn inn 0 cap_cmim w=20.5u l=20.5u
xwp inp 0 cparasitic c=15f
xwn inn 0 cparasitic c=15f

* DEVICE UNDER TEST, LOADED BY THE DOWN-SHIFTERS
xdut inp inn clk q qb vdda 0 latch
xdsq q qd vddd 0 downshift
xdsqb qb qbd vddd 0 downshift
xbq qdo qd vddd 0 sg13g2_buf_1
xbqb qbdo qbd vddd 0 sg13g2_buf_1

.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save clk q inp inn
tran 5p 120n

* DECISIONS
meas tran t_fall trig v(clk) val=$&half td=55n rise=1 targ v(q) val=$&half td=55n fall=1
meas tran t_rise trig v(clk) val=$&half td=105n rise=1 targ v(q) val=$&half td=105n rise=1
let decision_fall_ns = t_fall*1e9
let decision_rise_ns = t_rise*1e9
let decision_ns = max(decision_fall_ns, decision_rise_ns)
echo decision_fall_ns = $&decision_fall_ns
echo decision_rise_ns = $&decision_rise_ns
echo decision_ns = $&decision_ns

* INPUT AT EACH MEASURED EDGE
let vd = v(inp) - v(inn)
let win = (time ge 59.93e-9) & (time le 59.95e-9)
let vin_fall_mv = mean(vd*win)/mean(win)*1e3
let win = (time ge 109.93e-9) & (time le 109.95e-9)
let vin_rise_mv = mean(vd*win)/mean(win)*1e3
let win = (time ge 59e-9) & (time le 60e-9)
let level_mv = mean((v(inp) + v(inn))/2*win)/mean(win)*1e3
echo vin_fall_mv = $&vin_fall_mv
echo vin_rise_mv = $&vin_rise_mv
echo input_level_mv = $&level_mv
.endc
.end

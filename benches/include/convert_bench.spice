* Whole-circuit conversion of one or three held inputs: the deck sets nconv, vin1..vin3, rng,
* the start time t1, a tstop that the last decision always comes before, and the list of
* code names in the control variable codes.

* SUPPLIES AND REFERENCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
vdl vddd_s 0 {vddd}
rdl vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100

* INPUT
* Conversions run back to back. A bench counter of done pulses moves vin to the next input as
* each conversion ends, so it settles during the next 32 tracking clocks.
bvin vin_s 0 v={vin1} + ({vin2}-{vin1})*v(after1) + ({vin3}-{vin2})*v(after2)
rin vin_s vin 1k
.model done_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
* Slow edges on the counts leave the last code readable before the run stops.
.model count_out dac_bridge out_low=0 out_high=1 t_rise=20n t_fall=20n
.model count_ff d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
* The counter is cleared with the logic's reset, because done glitches while the run starts.
vclear clear 0 pwl(0 {vddd} 32n {vddd} 32.1n 0)
adone [done clear] [done_d clear_d] done_in
ahigh high_d pullup
.model pullup d_pullup load=0
aff1 high_d done_d NULL clear_d after1_d NULL count_ff
aff2 after1_d done_d NULL clear_d after2_d NULL count_ff
aff3 after2_d done_d NULL clear_d after3_d NULL count_ff
acount [after1_d after2_d after3_d] [after1 after2 after3] count_out
blast last 0 v={nconv} < 2 ? v(after1) : v(after3)

* CLOCK AND CONTROLS
vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrstn rst_n_s 0 pwl(0 0 32n 0 32.1n {vddd})
rrstn rst_n_s rst_n 1k
vstart start_s 0 pwl(0 0 {t1} 0 {t1+0.1n} {vddd})
rstart start_s start 1k
vrange range_s 0 {rng*vddd}
rrange range_s range 1k

* CONVERTER
xlogic clk rst_n start range comp smp sel ramp_rst c2_on done ovf
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 vddd 0 ctrl_cosim
xadc vin vrst iref clk smp sel ramp_rst c2_on comp vdda vddd 0 vicslope

* START
* The logic's outputs are all 0 at time zero, which releases the ramp and floats the held node and
* the preamp input, so there is no sound operating point. The run starts from these states instead,
* and rst_n holds the logic in reset (tracking) over the first three clocks.
.ic v(vdda)={vdd} v(vddd)={vddd} v(vin)={vin1} v(vrst)=0.2
.ic v(xadc.vramp)=0.2 v(xadc.vhold)={vin1} v(xadc.vpin)={vin1} v(xadc.xramp.c2b)=0
.ic v(xadc.xcmp.q)=0 v(xadc.xcmp.qb)={vdd}
* A 1 ns step limit let one mismatch sample at ff_hot stop with "timestep too small" on a clock edge.
.tran 0.2n {tstop} 0 0.5n uic

.control
save last done ovf code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 vdda_s vddd_s
save vdd#branch vdl#branch
stop when v(last) gt 0.5
run
let half = v(vddd_s)[0]/2
let n = 1
foreach name $codes
  meas tran tdone when v(done)=half td=50n rise=$&n
  let tread = tdone + 5n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran level find v(code$bit) at=$&tread
    let code = code + weight*(level gt half)
    let weight = 2*weight
  end
  echo "$name = $&code"
  meas tran flag find v(ovf) at=$&tread
  if flag gt half
    echo "$name is an overflow"
  end
  let n = n + 1
end
.endc

preamp design figures: gain, input noise, output common mode and supply current at each input common mode
.include spice/bias.spice
.include spice/latch.spice

* SUPPLIES AND BIAS
* The preamp has its own zero-volt source in its supply, so its current is read apart from the bias.
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vpre vdda vdda_pre 0
iiref vdda iref 10u
riref vdda iref 1G
xbias iref vbp vbpc vbpa vbpca vdda 0 bias

* RAMP SIDE
* As in the comparator: C1 of the 0.5 V range in series with the test source, then the connect switch.
* Both inputs are tied to the common mode through inductors, which are shorts at DC and open in band,
* so leakage at 125 C cannot pull the pair off balance.
vcm cm 0 0.7
vin drive cm dc 0 ac 1
xcb1 drive ramp cap_cmim w=41.26u l=41.26u
xcb2 drive ramp cap_cmim w=41.26u l=41.26u
xcb3 drive ramp cap_cmim w=41.26u l=41.26u
xcb4 drive ramp cap_cmim w=41.26u l=41.26u
lramp ramp cm 1meg
xsel ramp vdda vpin 0 sg13_hv_nmos w=2u l=0.45u ng=1

* HELD SIDE
xch1 vhold 0 cap_cmim w=51.6u l=51.6u
xch2 vhold 0 cap_cmim w=51.6u l=51.6u
lhold vhold cm 1meg

* WIRE LOADS
xwramp ramp 0 cparasitic c=110f
xwpin vpin 0 cparasitic c=35f
xwhold vhold 0 cparasitic c=30f

* DEVICE UNDER TEST, LOADED BY THE LATCH IN RESET
vclk clk3 0 0
xdut vpin vhold outp outn vbpa vbpca vdda_pre 0 preamp
xlat outp outn clk3 q qb vdda 0 latch
.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
foreach level 0.2 0.7 1.2
  alter vcm dc = $level
  let mv = $level*1000

  op
  let imbalance_uv = (v(vpin) - v(vhold))*1e6
  let out_cm = (v(outp) + v(outn))/2
  let out_diff_mv = (v(outp) - v(outn))*1e3
  let supply_ua = i(vpre)*1e6
  echo "imbalance_cm{$&mv}_uv = $&imbalance_uv"
  echo "out_cm{$&mv}_v = $&out_cm"
  echo "out_diff_cm{$&mv}_mv = $&out_diff_mv"
  echo "supply_cm{$&mv}_ua = $&supply_ua"

  ac dec 20 1k 1g
  let gain = abs(v(outp)-v(outn))/abs(v(vpin)-v(vhold))
  let gain_dc = gain[0]
  meas ac bandwidth when gain=$&gain_dc*0.7071 fall=1
  let bandwidth_mhz = bandwidth/1e6
  set gain = "$&gain_dc"
  echo "gain_cm{$&mv} = $gain"
  echo "bandwidth_cm{$&mv}_mhz = $&bandwidth_mhz"

  noise v(outp,outn) vin dec 40 1k 500meg
  let noise_uv = onoise_total/$gain*1e6
  echo "input_cm{$&mv}_uv = $&noise_uv"
end
.endc
.end

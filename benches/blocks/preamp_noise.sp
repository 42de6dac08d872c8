preamp noise: input-referred over 1 kHz to 500 MHz, loaded by the latch in reset, worst input common mode
.include spice/bias.spice
.include spice/latch.spice

* SUPPLIES AND BIAS
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
iiref vdda iref 10u
riref vdda iref 1G
xbias iref vbp vbpc vbpa vbpca vdda 0 bias

* RAMP SIDE
* The ramp node is a current source into C1 (the 0.5 V range), so the test source drives it through
* that bank in series. Both inputs are held at the common mode by a noiseless 100 MOhm, because
* junction leakage at 125 C moves a node tied by 1 TOhm by 0.1 V. Their poles stay under 200 Hz.
vcm cm 0 0.7
vin drive cm dc 0 ac 1
xcb1 drive ramp cap_cmim w=41.26u l=41.26u
xcb2 drive ramp cap_cmim w=41.26u l=41.26u
xcb3 drive ramp cap_cmim w=41.26u l=41.26u
xcb4 drive ramp cap_cmim w=41.26u l=41.26u
rramp ramp cm 100meg noisy=0
xsel ramp vdda vpin 0 sg13_hv_nmos w=2u l=0.45u ng=1

* HELD SIDE
* Floating on the hold capacitor, so kT/C stays out.
xch1 vhold 0 cap_cmim w=51.6u l=51.6u
xch2 vhold 0 cap_cmim w=51.6u l=51.6u
rhold vhold cm 100meg noisy=0

* WIRE LOADS
xwramp ramp 0 cparasitic c=110f
xwpin vpin 0 cparasitic c=35f
xwhold vhold 0 cparasitic c=30f

* DEVICE UNDER TEST, LOADED BY THE LATCH IN RESET
vclk clk3 0 0
xdut vpin vhold outp outn vbpa vbpca vdda 0 preamp
xlat outp outn clk3 q qb vdda 0 latch
.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
set worst = 0
foreach level 0.2 0.7 1.2
  alter vcm dc = $level
  let mv = $level*1000

  ac lin 1 1k 1k
  let gain = abs(v(outp)-v(outn))/abs(v(vpin)-v(vhold))
  let gain_db = db(gain)
  set gain = "$&gain"
  echo "gain_cm{$&mv}_db = $&gain_db"

  noise v(outp,outn) vin dec 40 1k 500meg
  let noise_uv = onoise_total/$gain*1e6
  echo "input_cm{$&mv}_uv = $&noise_uv"
  if noise_uv > $worst
    set worst = "$&noise_uv"
  end
end
echo "input_uv = $worst"
.endc
.end

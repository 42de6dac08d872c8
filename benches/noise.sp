vicslope comparator noise: preamp .noise over DC gain through the connect switch, hold and ramp kT/C
* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
vdl vddd_s 0 {vddd}
rdl vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G
vcm cm 0 0.7
vclk clk3 0 0

* CONVERSION STATE
* Held, released and connected: the hold switch off, park off, connect on.
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vsel sel 0 {vdd}
vselb selb 0 0
vrstg rstg 0 0

* RAMP NODE
* The 1.0 V range's bank, C1 alone, driven at its bottom plate by the test source. The ramp's own
* current source is left out. Its noise, integrated from release to the crossing, grows with the level
* and is the ramp noise bench's (benches/ramp_noise.sp), not part of the frozen kT/C term below.
vin bank cm dc 0 ac 1
xc1a vr bank cap_cmim w=41.26u l=41.26u
xc1b vr bank cap_cmim w=41.26u l=41.26u
xc1c vr bank cap_cmim w=41.26u l=41.26u
xc1d vr bank cap_cmim w=41.26u l=41.26u
lr vr cm 1meg

* HELD NODE
* Floats on the hold capacitor at the common mode. Both inputs are tied by 1 MH, a short for the
* operating point and open in band, because a resistive tie lets the hold switch's leakage at 125 C
* pull the pair tens of mV off balance.
vhin hin 0 0.7
lhold vhold cm 1meg

* PREAMP THROUGH THE SAMPLE-AND-HOLD, LOADED BY THE LATCH IN RESET
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xsh hin vr vhold vpin smp smpb sel selb rstg vdda 0 sample_hold
xpre vpin vhold outp outn vbpa vbpca vdda 0 preamp
xlat outp outn clk3 q qb vdda 0 latch

* CAPACITANCE PROBES
* Copies of the hold and the ramp bank, each driven by a test current at 1 MHz. The ramp copy is released
* with its source off, and C2 open for the 1.0 V range, whose smaller bank gives the larger kT/C.
vhin2 hin2 0 0.7
ihold 0 vhold2 dc 0 ac 1
rhold2 vhold2 cm 1G
xsh2 hin2 cm vhold2 vpin2 smp smpb sel selb rstg vdda 0 sample_hold
xpre2 vpin2 vhold2 o2p o2n vbpa vbpca vdda 0 preamp
iramp 0 vr2 dc 0 ac 1
rramp vr2 cm 1G
vrst2 vrst2 0 0.2
vc2 c2off 0 0
xramp2 vdda vbpc rstg c2off vrst2 vr2 vdda 0 ramp

.control
set num_threads=1
let tk = $temp + 273.15

* Hold and ramp capacitance
ac lin 1 1meg 1meg
let hold_f = 1/(2*pi*1e6*abs(v(vhold2)))
let ramp_f = 1/(2*pi*1e6*abs(v(vr2)))
let hold_pf = hold_f*1e12
let ramp_pf = ramp_f*1e12
let hold_uv = sqrt(1.380649e-23*tk/hold_f)*1e6
let ramp_uv = sqrt(1.380649e-23*tk/ramp_f)*1e6
echo "hold_pf = $&hold_pf"
echo "ramp_pf = $&ramp_pf"
echo "ktc_uv = $&hold_uv"
echo "ramp_ktc_uv = $&ramp_uv"
set hold_uv = "$&hold_uv"
set ramp_uv = "$&ramp_uv"

* Preamp at the bottom, middle and top of the input span
set worst = 0
set imbalance = 0
foreach level 0.2 0.7 1.2
  alter vcm dc = $level
  alter vhin dc = $level
  op
  let offset_uv = abs(v(vpin)-v(vhold))*1e6
  if offset_uv > $imbalance
    set imbalance = "$&offset_uv"
  end
  ac lin 1 1k 1k
  let gain = abs(v(outp)-v(outn))/abs(v(vpin)-v(vhold))
  let gain_db = db(gain)
  set gain = "$&gain"
  let mv = $level*1000
  set mv = "$&mv"
  echo "gain_cm{$mv}_db = $&gain_db"
  noise v(outp,outn) vin dec 40 1k 500meg
  let pre_uv = onoise_total/$gain*1e6
  setplot previous
  wrdata noise_spectrum_{$mv} onoise_spectrum
  setplot next
  echo "preamp_cm{$mv}_uv = $&pre_uv"
  if pre_uv > $worst
    set worst = "$&pre_uv"
  end
end

let total_uv = sqrt($worst^2 + $hold_uv^2 + $ramp_uv^2)
echo "preamp_uv = $worst"
echo "imbalance_uv = $imbalance"
echo "total_uv = $&total_uv"
.endc
.end

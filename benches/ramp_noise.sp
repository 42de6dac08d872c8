vicslope ramp source noise: current noise into the bank at levels of both ranges, with the bank capacitance
* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
iiref vdda iref 10u
riref vdda iref 1G
vrst vrst_s 0 0.2
rrst vrst_s vrst 100
vclk clk3 0 0

* CONVERSION STATE
* Released and connected: hold switch off, park off, connect on, reset switch off. vrng at 1 closes C2
* for the 0.5 V range.
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vsel sel 0 {vdd}
vselb selb 0 0
vrstg rstg 0 0
vrng rngsel 0 0
erng rng 0 rngsel 0 {vdd}

* LEVEL
* The ramp node and the held node are tied to the level for DC only, through 1 MH, which is open in
* band. The ramp's own current then flows into vlvl, so its operating point is that of the crossing.
vlvl lvl 0 0.7
lramp vramp lvl 1meg
lhold vhold lvl 1meg
vin vin_s 0 0.7
rin vin_s vin 1k

* PROBES
* Test currents into the ramp node and the held node. Referred to the first, .noise gives the ramp
* node's current noise density. Each in turn reads its node's capacitance at 1 MHz.
iprobe 0 vramp dc 0 ac 1
ihprobe 0 vhold dc 0 ac 0

* RAMP INTO THE BANK AND THE PREAMP, LOADED BY THE LATCH IN RESET
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xramp vbp vbpc rstg rng vrst vramp vdda 0 ramp
xsh vin vramp vhold vpin smp smpb sel selb rstg vdda 0 sample_hold
xpre vpin vhold outp outn vbpa vbpca vdda 0 preamp
xlat outp outn clk3 q qb vdda 0 latch

.control
set num_threads=1
compose levels_1v0 values 0.3 0.5 0.85 1.2
compose levels_0v5 values 0.25 0.35 0.525 0.7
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
    alter vlvl dc = level
    alter vin dc = level
    let mv = level*1000
    set mv = "$&mv"
    set volts = "$&level"

    * Ramp current, bank and hold capacitance at the level
    op
    let current = abs(i(vlvl))
    let imbalance = v(vhold) - v(vpin)
    set current = "$&current"
    set imbalance = "$&imbalance"
    ac lin 1 1meg 1meg
    let farad = 1/(2*pi*1e6*abs(v(vramp)))
    set farad = "$&farad"
    alter @iprobe[acmag] = 0
    alter @ihprobe[acmag] = 1
    ac lin 1 1meg 1meg
    let hold_farad = 1/(2*pi*1e6*abs(v(vhold)))
    alter @iprobe[acmag] = 1
    alter @ihprobe[acmag] = 0
    echo "ramp $range $volts $farad $current $imbalance $&hold_farad"

    * Current noise density at the ramp node, and each device's share at the top level
    noise v(vramp) iprobe dec 40 1k 100meg 1
    if k = length(levels) - 1
      print all
    end
    setplot previous
    wrdata ramp_noise_{$range}_{$mv} inoise_spectrum
    setplot next
    destroy all
    let k = k + 1
  end
  let r = r + 1
end
.endc
.end

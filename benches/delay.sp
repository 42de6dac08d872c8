vicslope comparator delay over the common-mode range at the 1.0 V range slope
* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
iiref vdda iref 10u
riref vdda iref 1G

* RAMP AND HELD LEVEL
* ramp = level + phase offset + a 97.7 mV/us ramp that passes zero at 255.9 ns. The offset moves each
* crossing by 1.4 ns, so the six clocked runs see six clock phases.
vlvl lvl 0 0.2
vph ph lvl 0
vrmp rs ph pwl(0 -25m 500n 23.85m)
rrs rs ramp 100
rlv lvl inn 1k

* CONVERSION STATE
* Held, released and connected, so the ramp reaches the pair through the connect switch and the held
* level sits on the hold capacitor.
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vsel sel 0 {vdd}
vselb selb 0 0
vrstg rstg 0 0

* CLOCK
* Held low (latch in reset) for the delay runs, 100 MHz for the clocked runs.
vclk clk3 0 pulse(0 0 5n 100p 100p 4.9n 10n)

xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xsh lvl ramp inn inp smp smpb sel selb rstg vdda 0 sample_hold
xpre inp inn outp outn vbpa vbpca vdda 0 preamp
xlat outp outn clk3 q qb vdda 0 latch

.option method=gear reltol=1e-4
.control
save ramp inn outp outn clk3 q vdda_s
foreach level 0.2 0.4 0.6 0.8 1.0 1.2
  let dph = -0.684e-3*($level - 0.2)
  alter vlvl dc = $level
  alter vph dc = $&dph
  alter @vclk[pulse] = [ 0 0 5n 100p 100p 4.9n 10n ]
  tran 0.1n 320n 0 0.2n
  wrdata delay_$level v(ramp) v(inn) v(outp) v(outn)
  let vsup = v(vdda_s)[0]
  alter @vclk[pulse] = [ 0 $&vsup 5n 100p 100p 4.9n 10n ]
  tran 0.1n 320n 0 0.2n
  wrdata clocked_$level v(clk3) v(q)
end
.endc
.end

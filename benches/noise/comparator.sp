vicslope comparator decisions at a held input difference, clocked as in a conversion
* The command bench writes vcm, vdiff, the analyses and any noise sources ahead of this deck.
.include spice/comparator.spice

* BENCH SOURCES
vdd vdda_s 0 {vdd}
rdd vdda_s vdda 0.5
vdl vddd_s 0 {vddd}
rdl vddd_s vddd 0.5
iiref vdda iref 10u
riref vdda iref 1G

* INPUTS
* Held, released and connected, as at a crossing: the ramp side reaches the preamp from the 1.0 V
* range's bank through the sample-and-hold's connect switch, and the held side sits on its hold
* capacitor. Each is fed from its source through 1 kOhm.
vsp sp 0 dc {vcm+vdiff/2} ac 0.5
rsp sp bank 1k
xc1a bank 0 cap_cmim w=41.26u l=41.26u
xc1b bank 0 cap_cmim w=41.26u l=41.26u
xc1c bank 0 cap_cmim w=41.26u l=41.26u
xc1d bank 0 cap_cmim w=41.26u l=41.26u
vsn sn 0 dc {vcm-vdiff/2} ac 0.5 180
rsn sn inn 1k
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vsel sel 0 {vdd}
vselb selb 0 0
vrstg rstg 0 0
xsh sn bank inn inp smp smpb sel selb rstg vdda 0 sample_hold
xwpin inp 0 cparasitic c=15f
xwhold inn 0 cparasitic c=30f

* COUNT CLOCK
* 1.2 V with 100 ps edges, through the converter's inverter and up-shifter.
vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_s clk 50
xiclk clkb clk vddd 0 sg13g2_inv_1
xuclk clk clkb clk3 clk3b vdda vddd 0 upshift
xwclk3 clk3 0 cparasitic c=30f

* COMPARATOR, LOADED BY THE LOGIC'S INPUT BUFFER
xbias iref vbp vbpc vbpa vbpca vdda 0 bias
xcmp inp inn clk3 comp vbpa vbpca vdda vddd 0 comparator
xwcomp comp 0 cparasitic c=10f
xbuf comp_logic comp vddd 0 sg13g2_buf_1

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.end

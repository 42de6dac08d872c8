vicslope latch noise construction check: copies of the latch's reset switch sampling a capacitor
* The command bench writes the copies, their noise sources and the analyses ahead of this deck.

.subckt cell hold gate
xs hold gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ; the latch's reset switch xrfp
xc hold 0 cparasitic c=20f ; about the capacitance on fp
.ends cell

* GATE
* On in the low phase of the count clock and off from its rising edge, as clkb drives xrfp.
vgate gate 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)

* PROBES
* xprobe gives the switch's conductance over a cycle, xoff the held node's capacitance at 1 MHz.
xprobe probe gate cell
xoff off 0 cell
iprobe 0 off dc 0 ac 1
rprobe off 0 1g
.end

* vicslope sample-and-hold: hv transmission gate, half-size dummies, 8 pF hold, preamp input park
.subckt sample_hold vin vramp vhold vpin smp smpb sel selb rst vdda vss

* SWITCH
* Ron under 500 Ohm over 0.2 to 1.2 V at ss_cold, so (1k + Ron) x 8 pF stays under 15 ns. Kept small,
* since its channel charge sets the hold pedestal.
xmn vin smp vhold vss sg13_hv_nmos w=8u l=0.45u ng=2       ; Ron 270 Ohm at 0.2 V, 660 Ohm at 1.2 V
xmp vin smpb vhold vdda sg13_hv_pmos w=16u l=0.45u ng=4    ; carries the top of the 1.0 V range

* DUMMIES
* Half size, shorted on the hold side. They switch with sel, one clock after the hold, because dummies
* clocked on the same edge fill from vin while the main switch is still on and cancel nothing.
xmnd vhold sel vhold vss sg13_hv_nmos w=4u l=0.45u ng=1
xmpd vhold selb vhold vdda sg13_hv_pmos w=8u l=0.45u ng=2

* HOLD CAPACITOR
* Two units of 4.0 pF; kT/C is 28 uV at 125 C with cap bcs.
xch1 vhold vss cap_cmim w=51.6u l=51.6u
xch2 vhold vss cap_cmim w=51.6u l=51.6u

* PREAMP INPUT SELECT
* vpin follows vin while tracking, so the pair is balanced at the hold instant exactly as it is again at
* the crossing. From sel to release vpin is parked at 0 V, and it joins the ramp only after the reset
* switch is off. Every bit of the pair's gate charge between 0 V and the crossing then comes from the
* ramp capacitor, so it is a constant offset (a negative pedestal of vrst x Cgate / C) for every input
* rather than a bend near vrst.
xmb vin smp vpin vss sg13_hv_nmos w=2u l=0.45u ng=1        ; VGS 1.8 V or more, 0.3 pF gate load

* PARK
* On only while both sel and rst are high. At the end of a conversion sel falls as rst rises, which may
* leave both on for a gate delay while vpin is still off the input.
xmpk1 vpin sel pk vss sg13_hv_nmos w=1u l=0.45u ng=1       ; Ron 3 kOhm in series, 0.3 pF to 0 V in 20 ns
xmpk2 pk rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* CONNECT
* The gate inverter's PMOS is weak and long, so connect turns on a few ns after rst has fallen
* through the reset switch's threshold, and the NMOS side turns it off at once when rst rises.
xmcn vramp cn vpin vss sg13_hv_nmos w=2u l=0.45u ng=1      ; Ron under 1 kOhm up to 1.2 V
xmin cn rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1         ; low threshold, fast turn-off
xmip cn rst vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1       ; about 4 uA, sets the turn-on delay
.ends sample_hold

* vicslope ramp: cascoded PMOS source into C1, C2 added by a bottom-plate NMOS, NMOS reset to vrst
.subckt ramp vbp vbpc rst c2on vrst vramp vdda vss

* CURRENT SOURCE
* One unit of the bias block's ramp reference, so 1.0 uA. No regulated cascode.
xmp1 s1 vbp vdda vdda sg13_hv_pmos w=6u l=12u ng=1         ; gm/ID 5.5 at 1 uA, 72 um2 for 0.6% sigma
xmp1c vramp vbpc s1 vdda sg13_hv_pmos w=6u l=2u ng=1       ; cascode, Rout 31 GOhm or more with the switches

* RESET
* An NMOS alone passes 0.2 V with 2.8 V of gate drive; a PMOS beside it would be off.
xmr vramp rst vrst vss sg13_hv_nmos w=10u l=0.45u ng=2     ; Ron about 250 Ohm, 0.25 mV at 1 uA

* START PEDESTAL
* The falling reset gate kicks vramp down by Cped x vdda / C, with the switch's own charge, and the
* preamp's gate charge at connect takes about 5 LSB more. In clocks from release it is the same in both
* ranges, because LSB x C is. It covers the comparator offset at 3 sigma (2.2 to 2.9 LSB sigma on the
* 0.5 V range, comparator extracted) for an input at 0.2 V, with some 25 clocks to spare.
xcped rst vramp cap_cmim w=8u l=8u

* C1, FOUR UNITS OF 2.56 PF
xc1a vramp vss cap_cmim w=41.26u l=41.26u
xc1b vramp vss cap_cmim w=41.26u l=41.26u
xc1c vramp vss cap_cmim w=41.26u l=41.26u
xc1d vramp vss cap_cmim w=41.26u l=41.26u

* C2, FOUR UNITS OF 2.56 PF
xc2a vramp c2b cap_cmim w=41.26u l=41.26u
xc2b vramp c2b cap_cmim w=41.26u l=41.26u
xc2c vramp c2b cap_cmim w=41.26u l=41.26u
xc2d vramp c2b cap_cmim w=41.26u l=41.26u

* C2 SWITCH
* L of 2 um holds the off leakage to tens of pA at ff and 125 C.
xmc2 c2b c2on vss vss sg13_hv_nmos w=4u l=2u ng=1          ; Ron about 1.5 kOhm, a constant 0.75 mV

.ends ramp

* vicslope preamplifier: PMOS pair with its well at vdda, cascoded tail, rppd loads, MIM pole capacitors
.subckt preamp inp inn outp outn vbpa vbpca vdda vss

* TAIL
* Ten fingers of the bias block's 9.6u/0.45u tail reference, so 100 uA.
xmt t1 vbpa vdda vdda sg13_hv_pmos w=96u l=0.45u ng=10     ; gm/ID 10 at 100 uA, 0.3 V across
xmtc cs vbpca t1 vdda sg13_hv_pmos w=96u l=0.45u ng=10

* PAIR
* The well sits at vdda, so the off device's gate sees the moving common source only through overlap.
xm1 outn inp cs vdda sg13_hv_pmos w=250u l=0.45u ng=25      ; gm/ID 16.9 at 50 uA (tt), 14.5 at ff_hot
xm2 outp inn cs vdda sg13_hv_pmos w=250u l=0.45u ng=25

* LOADS
* About 5.2 kOhm each at tt, so the fully steered drop is 0.47 V at ff_hot and the steered drain stays
* saturated.
xr1 outn vss vss rppd w=1u l=19.6u b=0
xr2 outp vss vss rppd w=1u l=19.6u b=0

* POLE CAPACITORS
xc1 outn vss cap_cmim w=20.5u l=20.5u
xc2 outp vss cap_cmim w=20.5u l=20.5u
.ends preamp

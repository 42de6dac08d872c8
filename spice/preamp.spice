* vicslope preamplifier: two PMOS pairs with their wells at vdda, cascoded tails, rppd loads, MIM pole capacitors
.subckt preamp inp inn outp outn vbpa vbpca vdda vss

* FIRST TAIL
* Ten fingers of the bias block's 9.6u/0.45u tail reference, so 100 uA.
xmt t1 vbpa vdda vdda sg13_hv_pmos w=96u l=0.45u ng=10     ; gm/ID 10 at 100 uA, 0.3 V across
xmtc cs vbpca t1 vdda sg13_hv_pmos w=96u l=0.45u ng=10   ; cascode, the reference's own size

* FIRST PAIR
* The well sits at vdda, so the off device's gate sees the moving common source only through overlap.
xm1 mn inp cs vdda sg13_hv_pmos w=250u l=0.45u ng=25      ; gm/ID 16.9 at 50 uA (tt), 14.5 at ff_hot
xm2 mp inn cs vdda sg13_hv_pmos w=250u l=0.45u ng=25      ; matches xm1

* FIRST LOADS
* Two 2.6 kOhm units in series each, so the fully steered drop is 0.47 V at ff_hot and the steered drain
* stays saturated.
xr1a mn r1 vss rppd w=1u l=9.8u b=0
xr1b r1 vss vss rppd w=1u l=9.8u b=0
xr2a mp r2 vss rppd w=1u l=9.8u b=0
xr2b r2 vss vss rppd w=1u l=9.8u b=0

* FIRST POLE CAPACITORS
xc1 mn vss cap_cmim w=20.5u l=20.5u
xc2 mp vss cap_cmim w=20.5u l=20.5u

* SECOND TAIL
* Six fingers of the same reference, so 60 uA.
xmt2 t2 vbpa vdda vdda sg13_hv_pmos w=57.6u l=0.45u ng=6  ; gm/ID 10 at 60 uA, 0.3 V across, as the first tail
xmtc2 cs2 vbpca t2 vdda sg13_hv_pmos w=57.6u l=0.45u ng=6 ; cascode, the reference's own size

* SECOND PAIR
* Its gates sit at the first stage's 0.25 V, and its drains hand the latch the same common mode.
xm3 outn mp cs2 vdda sg13_hv_pmos w=250u l=0.45u ng=25    ; gm/ID 19 at 30 uA (tt), 15.5 at ff_hot, L 0.45 for gain
xm4 outp mn cs2 vdda sg13_hv_pmos w=250u l=0.45u ng=25    ; matches xm3

* SECOND LOADS
* Four units in series each, 10.4 kOhm, so 60 uA leaves the latch near 0.31 V at tt.
xr3a outn r3a vss rppd w=1u l=9.8u b=0
xr3b r3a r3b vss rppd w=1u l=9.8u b=0
xr3c r3b r3c vss rppd w=1u l=9.8u b=0
xr3d r3c vss vss rppd w=1u l=9.8u b=0
xr4a outp r4a vss rppd w=1u l=9.8u b=0
xr4b r4a r4b vss rppd w=1u l=9.8u b=0
xr4c r4b r4c vss rppd w=1u l=9.8u b=0
xr4d r4c vss vss rppd w=1u l=9.8u b=0

* SECOND POLE CAPACITORS
* The first stage's size. With both, the preamp's bandwidth is 12.5 to 18 MHz.
xc3 outn vss cap_cmim w=20.5u l=20.5u
xc4 outp vss cap_cmim w=20.5u l=20.5u
.ends preamp

* vicslope bias: cascoded NMOS mirror from iref, low-voltage cascode PMOS references
.subckt bias iref vbp vbpc vbpa vbpca vdda vss

* NMOS INPUT STACK
* iref of 10 uA is sunk here; gate nodes are iref (cascode) and ng (mirror)
xmn1c iref iref ng_s vss sg13_hv_nmos w=16u l=4u ng=2     ; gm/ID 8 at 10 uA, L=4 for ro
xmn1 ng_s ng_s vss vss sg13_hv_nmos w=16u l=4u ng=2       ; gm/ID 8 at 10 uA, sets every branch

* NMOS OUTPUTS
xmn2 n2 ng_s vss vss sg13_hv_nmos w=16u l=4u ng=2         ; ramp reference, 10 uA
xmn2c vbp iref n2 vss sg13_hv_nmos w=16u l=4u ng=2
xmn3 n3 ng_s vss vss sg13_hv_nmos w=8u l=4u ng=1          ; ramp cascode bias, 5 uA
xmn3c vbpc iref n3 vss sg13_hv_nmos w=8u l=4u ng=1
xmn4 n4 ng_s vss vss sg13_hv_nmos w=16u l=4u ng=2         ; tail reference, 10 uA
xmn4c vbpa iref n4 vss sg13_hv_nmos w=16u l=4u ng=2
xmn5 n5 ng_s vss vss sg13_hv_nmos w=8u l=4u ng=1          ; tail cascode bias, 5 uA
xmn5c vbpca iref n5 vss sg13_hv_nmos w=8u l=4u ng=1

* RAMP REFERENCE
* Ten fingers of the ramp's own 6u/12u unit, so the ramp gets a tenth of iref.
xmp1 p1 vbp vdda vdda sg13_hv_pmos w=60u l=12u ng=10      ; gm/ID 5.5 at 10 uA, 720 um2 for matching
xmp1c vbp vbpc p1 vdda sg13_hv_pmos w=60u l=2u ng=10      ; cascode, keeps p1 as the ramp's own drain
xmp1b vbpc vbpc vdda vdda sg13_hv_pmos w=4u l=12u ng=1    ; 5 uA, leaves 0.59 to 0.78 V across xmp1

* TAIL REFERENCE
* One finger of the preamp tails' 9.6u/0.45u unit; the first tail has ten and the second six. vbpa and vbpca
* drive gates only, so the second tail costs this branch nothing.
xmp2 p2 vbpa vdda vdda sg13_hv_pmos w=9.6u l=0.45u ng=1   ; gm/ID 10 at 10 uA, short L for headroom
xmp2c vbpa vbpca p2 vdda sg13_hv_pmos w=9.6u l=0.45u ng=1
xmp2b vbpca vbpca vdda vdda sg13_hv_pmos w=1u l=1u ng=1    ; 5 uA, leaves 0.27 to 0.36 V across the tail

.ends bias

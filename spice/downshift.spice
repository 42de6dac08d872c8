.subckt downshift in out vddd vss

* FIRST INVERTER, GATES AT VDDA LEVELS
* The NMOS sees the full vdda swing and the PMOS only vddd, so the PMOS is four times wider and the
* threshold still sits near 0.6 V.
xn1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gm/ID 0.4 at 0.16 mA peak, L min
xp1 mid in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; gm/ID 3.3 at 32 uA peak, L min

* SECOND INVERTER
xn2 out mid vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 3.3 at 40 uA peak, L min
xp2 out mid vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; gm/ID 3.3 at 31 uA peak, L min
.ends downshift

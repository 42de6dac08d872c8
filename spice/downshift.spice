.subckt downshift in out vddd vss

* FIRST INVERTER, GATES AT VDDA LEVELS
* The NMOS sees the full vdda swing and the PMOS only vddd, so the PMOS is four times wider and the
* threshold still sits near 0.6 V.
xn1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; pulls mid down from the full vdda swing, L min for speed
xp1 mid in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; four times xn1, so the threshold sits near 0.6 V

* SECOND INVERTER
xn2 out mid vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; drives one sg13g2_buf_1, 0.65 ns worst with xp2 (downshift_delay)
xp2 out mid vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; drives one sg13g2_buf_1, 0.65 ns worst with xn2 (downshift_delay)
.ends downshift

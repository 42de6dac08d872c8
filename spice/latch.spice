.subckt latch inp inn clk q qb vdda vss

* CLOCK
xckn clkb clk vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gm/ID 0.4 at 0.25 mA peak, L min
xckp clkb clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ; gm/ID 0.5 at 0.23 mA peak, L min

* TAIL GATE
* The first-stage tail is on only while clk is high and neither x nor y has fallen, so the pair
* stops charging fp and fn once the decision is made. Two mirrored stacks load x and y alike.
xtgpc tg clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; gm/ID 0.2 at 29 uA peak, L min
xtgpx tg x vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; gm/ID 0.5 at 0.10 mA peak, L min
xtgpy tg y vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; gm/ID 0.5 at 0.10 mA peak, L min
xtgn1 tg x tgm1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 1.0 at 0.19 mA peak, L min
xtgn2 tgm1 y tgc1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.5 at 0.22 mA peak, L min
xtgn3 tgc1 clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.4 at 0.33 mA peak, L min
xtgn4 tg y tgm2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 1.0 at 0.19 mA peak, L min
xtgn5 tgm2 x tgc2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.5 at 0.22 mA peak, L min
xtgn6 tgc2 clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.4 at 0.33 mA peak, L min

* INTEGRATING STAGE
xtail tail tg vdda vdda sg13_hv_pmos w=1.5u l=1u ng=1 ; gm/ID 0.5 at 0.12 mA, L 1u sets the pair current
xinp fp inp tail vdda sg13_hv_pmos w=16u l=1u ng=4 ; gm/ID 4 at 53 uA integrating, 16 um2 for offset
xinn fn inn tail vdda sg13_hv_pmos w=16u l=1u ng=4 ; gm/ID 4 at 53 uA integrating, 16 um2 for offset
xrfp fp clkb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.5 at 0.42 mA peak, L min
xrfn fn clkb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.5 at 0.42 mA peak, L min

* REGENERATING STAGE
xtail2 s2 clk vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; gm/ID 0.2 at 0.35 mA peak, L min
xn2a a fn s2 vss sg13_hv_nmos w=3u l=0.45u ng=2 ; gm/ID 2.3 at 0.17 mA on the winning side, L min
xn2b b fp s2 vss sg13_hv_nmos w=3u l=0.45u ng=2 ; gm/ID 2.3 at 0.17 mA on the winning side, L min
xcnx x y a vss sg13_hv_nmos w=2u l=0.45u ng=1 ; gm/ID 2.5 at 0.14 mA on the winning side, L min
xcny y x b vss sg13_hv_nmos w=2u l=0.45u ng=1 ; gm/ID 2.5 at 0.14 mA on the winning side, L min
xcpx x y vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; gm/ID 1.9 at 88 uA on the losing side, L min
xcpy y x vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; gm/ID 1.9 at 88 uA on the losing side, L min
xra a clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; gm/ID 0.5 at 0.13 mA peak, L min
xrb b clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; gm/ID 0.5 at 0.13 mA peak, L min
xrx x clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; gm/ID 0.5 at 0.13 mA peak, L min
xry y clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; gm/ID 0.5 at 0.13 mA peak, L min

* OUTPUT INVERTERS
* Thresholds sit low because x and y both dip before they split.
xxbn xb x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; gm/ID 1.0 at 0.41 mA peak, L min
xxbp xb x vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ; gm/ID 0.6 at 0.18 mA peak, L min
xybn yb y vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; gm/ID 1.0 at 0.41 mA peak, L min
xybp yb y vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ; gm/ID 0.6 at 0.18 mA peak, L min

* SR LATCH
xqp1 qm yb vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; gm/ID 0.3 at 0.33 mA peak, L min
xqp2 q qb qm vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; gm/ID 0.9 at 0.33 mA peak, L min
xqn1 q yb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.5 at 0.44 mA peak, L min
xqn2 q qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.4 at 81 uA peak, L min
xqbp1 qbm xb vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; gm/ID 0.3 at 0.33 mA peak, L min
xqbp2 qb q qbm vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; gm/ID 0.9 at 0.33 mA peak, L min
xqbn1 qb xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.5 at 0.44 mA peak, L min
xqbn2 qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gm/ID 0.4 at 81 uA peak, L min
.ends latch

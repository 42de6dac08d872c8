.subckt latch inp inn clk q qb vdda vss

* CLOCK
xckn clkb clk vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; clkb for the reset switches of fp and fn, L min
xckp clkb clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ; clkb for the reset switches of fp and fn, L min

* TAIL GATE
* The first-stage tail is on only while clk is high and neither x nor y has fallen, so the pair
* stops charging fp and fn once the decision is made. Two mirrored stacks load x and y alike.
xtgpc tg clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; precharges tg in the low phase, minimum size
xtgpx tg x vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; holds tg high once x falls, minimum size
xtgpy tg y vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; holds tg high once y falls, minimum size
xtgn1 tg x tgm1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; tail-gate pull-down, sized with its stack to open the tail within the clock edge
xtgn2 tgm1 y tgc1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; tail-gate pull-down, sized with its stack to open the tail within the clock edge
xtgn3 tgc1 clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; tail-gate pull-down, sized with its stack to open the tail within the clock edge
xtgn4 tg y tgm2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; tail-gate pull-down, sized with its stack to open the tail within the clock edge
xtgn5 tgm2 x tgc2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; tail-gate pull-down, sized with its stack to open the tail within the clock edge
xtgn6 tgc2 clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; tail-gate pull-down, sized with its stack to open the tail within the clock edge

* INTEGRATING STAGE
xtail tail tg vdda vdda sg13_hv_pmos w=1.5u l=1u ng=1 ; gm/ID 0.5 at 0.12 mA, L 1u sets the pair current
xinp fp inp tail vdda sg13_hv_pmos w=16u l=1u ng=4 ; gm/ID 4 at 53 uA integrating, 16 um2 for offset
xinn fn inn tail vdda sg13_hv_pmos w=16u l=1u ng=4 ; gm/ID 4 at 53 uA integrating, 16 um2 for offset
xrfp fp clkb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; reset switch, empties fp in the 5 ns low phase
xrfn fn clkb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; reset switch, empties fn in the 5 ns low phase

* REGENERATING STAGE
xtail2 s2 clk vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; regeneration tail, its width sets the decision time (3.67 ns worst, extracted)
xn2a a fn s2 vss sg13_hv_nmos w=3u l=0.45u ng=2 ; gm/ID 2.3 at 0.17 mA on the winning side, L min
xn2b b fp s2 vss sg13_hv_nmos w=3u l=0.45u ng=2 ; gm/ID 2.3 at 0.17 mA on the winning side, L min
xcnx x y a vss sg13_hv_nmos w=2u l=0.45u ng=1 ; gm/ID 2.5 at 0.14 mA on the winning side, L min
xcny y x b vss sg13_hv_nmos w=2u l=0.45u ng=1 ; gm/ID 2.5 at 0.14 mA on the winning side, L min
xcpx x y vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; gm/ID 1.9 at 88 uA on the losing side, L min
xcpy y x vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; gm/ID 1.9 at 88 uA on the losing side, L min
xra a clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; precharge switch, a to vdda in the low phase
xrb b clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; precharge switch, b to vdda in the low phase
xrx x clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; precharge switch, x to vdda in the low phase
xry y clk vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 ; precharge switch, y to vdda in the low phase

* OUTPUT INVERTERS
* Thresholds sit low because x and y both dip before they split.
xxbn xb x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; twice the PMOS width, which puts the threshold low
xxbp xb x vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ; half the NMOS width, which puts the threshold low
xybn yb y vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; twice the PMOS width, which puts the threshold low
xybp yb y vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ; half the NMOS width, which puts the threshold low

* SR LATCH
xqp1 qm yb vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; NOR2 series pull-up, wide since q's rise counts in the decision time
xqp2 q qb qm vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; NOR2 series pull-up, wide since q's rise counts in the decision time
xqn1 q yb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR2 pull-down, L min
xqn2 q qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR2 pull-down, L min
xqbp1 qbm xb vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; NOR2 series pull-up, wide since qb's rise counts in the decision time
xqbp2 qb q qbm vdda sg13_hv_pmos w=3u l=0.4u ng=1 ; NOR2 series pull-up, wide since qb's rise counts in the decision time
xqbn1 qb xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR2 pull-down, L min
xqbn2 qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR2 pull-down, L min
.ends latch

.subckt upshift in inb out outb vdda vddd vss

* PULL-DOWNS
xn1 nb in vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ; gm/ID 4.4 at 0.21 mA at ss, -40 C, vddd 1.08 V, drain at vdda/2
xn2 na inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ; gm/ID 4.4 at 0.21 mA at ss, -40 C, vddd 1.08 V, drain at vdda/2

* LIMITED CROSS-COUPLED PULL-UPS
* Each limiter shares its gate with the pull-down on the same node, so it is fully on while that
* node rises and keeps only vdda - vddd of drive while the pull-down fights it.
xl1 la inb vdda vdda sg13_hv_pmos w=1.5u l=1.5u ng=1 ; gm/ID 0.9 at 50 uA fighting at ss, -40 C, 3.6 V, L 1.5u for a ratio of 4
xp1 na nb la vdda sg13_hv_pmos w=1.5u l=0.4u ng=1 ; gm/ID 1.2 at 50 uA fighting, L min
xl2 lb in vdda vdda sg13_hv_pmos w=1.5u l=1.5u ng=1 ; gm/ID 0.9 at 50 uA fighting at ss, -40 C, 3.6 V, L 1.5u for a ratio of 4
xp2 nb na lb vdda sg13_hv_pmos w=1.5u l=0.4u ng=1 ; gm/ID 1.2 at 50 uA fighting, L min

* OUTPUT INVERTERS
xon out nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; output inverter, drives 20 to 50 fF of switch gates
xop out nb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; output inverter, drives 20 to 50 fF of switch gates
xobn outb na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; output inverter, drives 20 to 50 fF of switch gates
xobp outb na vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; output inverter, drives 20 to 50 fF of switch gates

.ends upshift

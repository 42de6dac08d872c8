* latch in the style of a Magic extraction: fingers as separate numbered devices
.subckt latch inp inn clk q qb vdda vss
X5 vss clkb fn vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X6 fp inp tail vdda sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X8 b fp s2 vss sg13_hv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.45u pre_layout=0
X9 vdda tg tail vdda sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=1u pre_layout=0
X10 tail inp fp vdda sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X14 fn inn tail vdda sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X17 fp clkb vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X18 fp inp tail vdda sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X19 x clk vdda vdda sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u pre_layout=0
X20 tail inn fn vdda sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X21 tail inn fn vdda sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X30 tail inp fp vdda sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X31 vdda clk a vdda sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.4u pre_layout=0
X35 fn inn tail vdda sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X38 b fp s2 vss sg13_hv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.45u pre_layout=0
X41 b clk vdda vdda sg13_hv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.4u pre_layout=0
X42 vdda clk y vdda sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u pre_layout=0
X44 s2 fn a vss sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
X46 s2 fn a vss sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
C1 fp vss 3.1f
C2 fn vss 3.1f
.ends latch

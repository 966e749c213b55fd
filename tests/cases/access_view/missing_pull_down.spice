* synthetic 2 x 4 array in the form of the extracted netlist
.subckt devnap_array bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 vcell vss
X0 vss xcell_0_0_qb xcell_0_0_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X1 xcell_0_0_qb xcell_0_0_q vss vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 vcell xcell_0_0_qb xcell_0_0_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 xcell_0_0_qb xcell_0_0_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 xcell_0_0_q wl0 bl0 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
X5 blb0 wl0 xcell_0_0_qb vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X6 vss xcell_0_1_qb xcell_0_1_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X7 xcell_0_1_qb xcell_0_1_q vss vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X8 vcell xcell_0_1_qb xcell_0_1_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 xcell_0_1_qb xcell_0_1_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X10 bl1 wl0 xcell_0_1_q vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X11 xcell_0_1_qb wl0 blb1 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
X12 vss xcell_0_2_qb xcell_0_2_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X13 xcell_0_2_qb xcell_0_2_q vss vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X14 vcell xcell_0_2_qb xcell_0_2_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X15 xcell_0_2_qb xcell_0_2_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X16 xcell_0_2_q wl0 bl2 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
X17 blb2 wl0 xcell_0_2_qb vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X18 vss xcell_0_3_qb xcell_0_3_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X20 vcell xcell_0_3_qb xcell_0_3_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X21 xcell_0_3_qb xcell_0_3_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X22 bl3 wl0 xcell_0_3_q vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X23 xcell_0_3_qb wl0 blb3 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
X24 vss xcell_1_0_qb xcell_1_0_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X25 xcell_1_0_qb xcell_1_0_q vss vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X26 vcell xcell_1_0_qb xcell_1_0_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X27 xcell_1_0_qb xcell_1_0_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X28 xcell_1_0_q wl1 bl0 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
X29 blb0 wl1 xcell_1_0_qb vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X30 vss xcell_1_1_qb xcell_1_1_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X31 xcell_1_1_qb xcell_1_1_q vss vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X32 vcell xcell_1_1_qb xcell_1_1_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X33 xcell_1_1_qb xcell_1_1_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X34 bl1 wl1 xcell_1_1_q vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X35 xcell_1_1_qb wl1 blb1 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
X36 vss xcell_1_2_qb xcell_1_2_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X37 xcell_1_2_qb xcell_1_2_q vss vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X38 vcell xcell_1_2_qb xcell_1_2_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X39 xcell_1_2_qb xcell_1_2_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X40 xcell_1_2_q wl1 bl2 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
X41 blb2 wl1 xcell_1_2_qb vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X42 vss xcell_1_3_qb xcell_1_3_q vss sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X43 xcell_1_3_qb xcell_1_3_q vss vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X44 vcell xcell_1_3_qb xcell_1_3_q vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X45 xcell_1_3_qb xcell_1_3_q vcell vcell sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X46 bl3 wl1 xcell_1_3_q vss sg13_lv_nmos ad=0.104p pd=1.34u as=91.99999f ps=0.91u w=0.2u l=0.18u pre_layout=0
X47 xcell_1_3_qb wl1 blb3 vss sg13_lv_nmos ad=91.99999f pd=0.91u as=0.104p ps=1.34u w=0.2u l=0.18u pre_layout=0
Cw0 xcell_0_0_q xcell_0_0_qb 8.61e-17
Cw1 xcell_0_1_q xcell_0_1_qb 8.61e-17
Cw2 xcell_0_2_q xcell_0_2_qb 8.61e-17
Cw3 xcell_0_3_q xcell_0_3_qb 8.61e-17
Cw4 xcell_1_0_q xcell_1_0_qb 8.61e-17
Cw5 xcell_1_1_q xcell_1_1_qb 8.61e-17
Cw6 xcell_1_2_q xcell_1_2_qb 8.61e-17
Cw7 xcell_1_3_q xcell_1_3_qb 8.61e-17
Cw8 bl0 vss 1.2e-15
Cw9 wl0 wl1
+ 3.1e-17
.ends devnap_array

* one-device header
.subckt devnap_header hdr_en vdd vddc vddp vcell vperi pd vss
X0 vperi hdr_en vddp vddp sg13_lv_pmos w=2u l=0.15u
.ends devnap_header

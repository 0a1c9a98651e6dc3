* hold_cell, extracted by Magic
.subckt hold_cell vdd vss in xfer xferb hold
X0 hold vss cap_cmim l=5.965u w=8.945u
X1 hold xfer hold vdd sg13_hv_pmos ad=0.102p pd=1.28u as=1.4364p ps=10.96u w=0.3u l=0.4u pre_layout=0
X2 hold xferb in vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
Cw0 hold in 6e-17
Cw1 hold net_1_2_0_m4 4e-17
Cw2 hold vss 7.5e-16
Cw3 hold xfer 1.2e-16
Cw4 in net_1_2_0_m4 1e-17
Cw5 in vss 1.7e-16
Cw6 in hold 3e-17f
Cw7 vdd xfer 2.5e-15
Rfloat0 net_1_2_0_m4 0 1e15
.ends hold_cell

* sampler_array of two channels, in the form that signoff extract writes, for
* tests/python/test_coupling.py. Its wiring capacitors are chosen for the test, and
* the two channels differ wherever a kind of pair has any coupling.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] selb[0] selb[1] outs[0] outs[1] outr[0] outr[1]
X0 h1s[0] sel[0] vin vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X1 h1s[1] sel[1] vin vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X2 h1r[0] sel[0] vref vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X3 h1r[1] sel[1] vref vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X4 h1s[0] vss cap_cmim l=11.55u w=17.32u
X5 h1s[1] vss cap_cmim l=11.55u w=17.32u
X6 h1r[0] vss cap_cmim l=11.55u w=17.32u
X7 h1r[1] vss cap_cmim l=11.55u w=17.32u
X8 vss h1s[0] f1s[0] f1s[0] sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X9 vss h1s[1] f1s[1] f1s[1] sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X10 vss h1r[0] f1r[0] f1r[0] sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X11 vss h1r[1] f1r[1] f1r[1] sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X12 f1s[0] ibias vdd vdd sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=4u pre_layout=0
X13 f1s[1] ibias vdd vdd sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=4u pre_layout=0
X14 f1r[0] ibias vdd vdd sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=4u pre_layout=0
X15 f1r[1] ibias vdd vdd sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=4u pre_layout=0
X16 f1s[0] selb[1] outs[0] vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X17 f1s[1] selb[1] outs[1] vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X18 f1r[0] selb[1] outr[0] vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X19 f1r[1] selb[1] outr[1] vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X20 outs[0] vss cap_cmim l=5.965u w=8.945u
X21 outs[1] vss cap_cmim l=5.965u w=8.945u
X22 outr[0] vss cap_cmim l=5.965u w=8.945u
X23 outr[1] vss cap_cmim l=5.965u w=8.945u
Cw0 f1s[0] h1s[0] 5e-16
Cw1 f1s[1] h1s[1] 4e-16
Cw2 f1s[0] outs[0] 5e-17
Cw3 f1s[1] outs[1] 4e-17
Cw4 f1s[0] outs[1] 2e-17
Cw5 outs[1] f1s[0] 1e-17
Cw6 f1s[1] outs[0] 1e-17
Cw7 f1s[0] h1r[1] 8e-17
Cw8 f1s[1] h1r[0] 6e-17
Cw9 f1s[1] h1s[0] 6e-17
Cw10 f1s[0] h1s[1] 2e-17
Cw11 h1s[0] h1s[1] 3e-17
Cw12 h1s[0] vin 1.6e-16
Cw13 h1s[1] vin 1.2e-16
Cw14 h1s[0] outs[0] 6e-17
Cw15 h1r[0] vin 2e-17
Cw16 h1r[0] h1s[0] 9e-17
Cw17 h1s[1] h1r[0] 1e-17
Cw18 f1s[1] outr[0] 1.5e-17
Cw19 f1r[0] h1s[0] 6.2e-17
Cw20 h1s[0] sel[0] 1.8e-17
Cw21 outs[0] selb[1] 2.9e-16
Cw22 f1s[0] vdd 1e-15
Cw23 h1s[1] vss 3.7e-15
Cw24 outs[1] vss 4.1e-15
Cw25 vin vss 8e-15
Cw26 f1r[0] outr[0] 4e-17
Cw27 outr[1] f1r[1] 3e-17
Cw28 f1r[1] outs[1] 1.2e-17
Cw29 f1r[1] outr[0] 7e-18
.ends sampler_array

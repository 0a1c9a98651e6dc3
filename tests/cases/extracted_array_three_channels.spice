* sampler_array of three channels, in the form that signoff extract writes, for
* tests/python/test_coupling.py. Channel 1 has both neighbours. Its wiring capacitors
* are chosen for the test: a pair between neighbouring and between far channels, and
* each node against its own selects, with sel[2] and selb[2] as the stage-2 rails.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] selb[0] selb[1] selb[2] outs[0] outs[1] outs[2] outr[0] outr[1] outr[2]
X0 h1s[0] sel[0] vin vss sg13_hv_nmos w=0.3u l=0.45u
X1 vin selb[0] h1s[0] vdd sg13_hv_pmos w=0.3u l=0.4u
X2 h1r[0] sel[0] vref vss sg13_hv_nmos w=0.3u l=0.45u
X3 vref selb[0] h1r[0] vdd sg13_hv_pmos w=0.3u l=0.4u
X4 h1s[0] vss cap_cmim l=11.55u w=17.32u
X5 h1r[0] vss cap_cmim l=11.55u w=17.32u
X6 vss h1s[0] f1s[0] f1s[0] sg13_hv_pmos w=4u l=0.5u
X7 vss h1r[0] f1r[0] f1r[0] sg13_hv_pmos w=4u l=0.5u
X8 f1s[0] selb[2] outs[0] vdd sg13_hv_pmos w=0.3u l=0.4u
X9 f1r[0] selb[2] outr[0] vdd sg13_hv_pmos w=0.3u l=0.4u
X10 outs[0] vss cap_cmim l=5.965u w=8.945u
X11 outr[0] vss cap_cmim l=5.965u w=8.945u
X12 h1s[1] sel[1] vin vss sg13_hv_nmos w=0.3u l=0.45u
X13 vin selb[1] h1s[1] vdd sg13_hv_pmos w=0.3u l=0.4u
X14 h1r[1] sel[1] vref vss sg13_hv_nmos w=0.3u l=0.45u
X15 vref selb[1] h1r[1] vdd sg13_hv_pmos w=0.3u l=0.4u
X16 h1s[1] vss cap_cmim l=11.55u w=17.32u
X17 h1r[1] vss cap_cmim l=11.55u w=17.32u
X18 vss h1s[1] f1s[1] f1s[1] sg13_hv_pmos w=4u l=0.5u
X19 vss h1r[1] f1r[1] f1r[1] sg13_hv_pmos w=4u l=0.5u
X20 f1s[1] selb[2] outs[1] vdd sg13_hv_pmos w=0.3u l=0.4u
X21 f1r[1] selb[2] outr[1] vdd sg13_hv_pmos w=0.3u l=0.4u
X22 outs[1] vss cap_cmim l=5.965u w=8.945u
X23 outr[1] vss cap_cmim l=5.965u w=8.945u
X24 h1s[2] sel[2] vin vss sg13_hv_nmos w=0.3u l=0.45u
X25 vin selb[2] h1s[2] vdd sg13_hv_pmos w=0.3u l=0.4u
X26 h1r[2] sel[2] vref vss sg13_hv_nmos w=0.3u l=0.45u
X27 vref selb[2] h1r[2] vdd sg13_hv_pmos w=0.3u l=0.4u
X28 h1s[2] vss cap_cmim l=11.55u w=17.32u
X29 h1r[2] vss cap_cmim l=11.55u w=17.32u
X30 vss h1s[2] f1s[2] f1s[2] sg13_hv_pmos w=4u l=0.5u
X31 vss h1r[2] f1r[2] f1r[2] sg13_hv_pmos w=4u l=0.5u
X32 f1s[2] selb[2] outs[2] vdd sg13_hv_pmos w=0.3u l=0.4u
X33 f1r[2] selb[2] outr[2] vdd sg13_hv_pmos w=0.3u l=0.4u
X34 outs[2] vss cap_cmim l=5.965u w=8.945u
X35 outr[2] vss cap_cmim l=5.965u w=8.945u
Cw0 f1s[1] h1s[0] 3e-18
Cw1 f1s[2] h1s[0] 5e-19
Cw2 h1s[0] f1s[0] 4e-16
Cw3 f1s[0] h1s[2] 9e-19
Cw4 h1s[0] sel[0] 1.8e-17
Cw5 h1s[0] selb[0] 1.9e-16
Cw6 h1r[0] sel[0] 1.8e-17
Cw7 selb[0] h1r[0] 1.83e-16
Cw8 h1s[1] selb[1] 1.9e-16
Cw9 h1r[1] selb[1] 1.9e-16
Cw10 h1s[2] selb[2] 1.9e-16
Cw11 h1r[2] selb[2] 1.86e-16
Cw12 h1r[0] selb[1] 2.4e-17
Cw13 outs[0] sel[2] 1.94e-16
Cw14 outs[0] selb[2] 1.41e-16
Cw15 outr[0] sel[2] 1.58e-16
Cw16 outr[0] selb[2] 1e-16
Cw17 outs[1] sel[2] 1.94e-16
Cw18 outs[1] selb[2] 1.41e-16
Cw19 outr[1] sel[2] 1.94e-16
Cw20 outr[1] selb[2] 1.41e-16
Cw21 outs[2] vss 4.1e-15
.ends sampler_array

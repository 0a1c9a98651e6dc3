* A hold node for the noise check's own test. h1s[0] carries a MIM of 10 x 20 um and one
* of 5 x 4 um written the other way round, and wiring of 4 fF to vss and 1 fF to f1s[0].
* At 1.5 fF/um2 and 40 aF/um that is 330 fF of area, 3.12 fF of perimeter and 5 fF of
* wiring, 338.12 fF in all. The other capacitors do not touch it.
.subckt sampler_array vdd vss vin h1s[0] h1r[0] f1s[0]
X1 h1s[0] vss cap_cmim l=10u w=20u
X2 vss h1s[0] cap_cmim l=5u w=4u
X3 h1r[0] vss cap_cmim l=30u w=30u
X4 vin sel[0] h1s[0] vdd sg13_hv_pmos w=0.3u l=0.4u
Cw1 h1s[0] vss 4e-15
Cw2 f1s[0] h1s[0] 1e-15
Cw3 h1r[0] vss 7e-15
.ends

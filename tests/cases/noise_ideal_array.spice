* The array's ports around ideal elements, for the noise bench's own check. Each switch is
* a noiseless conductance, 1 S while its select is high and 1 fS while it is low, in series
* with a 100 kOhm resistor. Stage 1 tracks vin onto 200 fF on the signal side and vref
* onto 250 fF on the reference side. The followers are ideal, with gains of 0.95 and 0.9.
* Stage 2 tracks on sel[7] onto 80 fF on the signal side and 60 fF on the reference side,
* beside the bench's 20 fF. Every hold node's sampled noise is therefore sqrt(kT/C) at
* 27 C: 143.94 and 128.75 uV at stage 1, 136.75 and 115.87 uV of it at the outputs,
* 203.57 and 227.60 uV at stage 2, and 354.07 uVrms in all. The span leaves out
* under 0.2 % of each variance, below 10 kHz and above 10 GHz.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] selb[0] selb[1] selb[2] selb[3] selb[4] selb[5] selb[6] selb[7]
+ outs[0] outs[1] outs[2] outs[3] outs[4] outs[5] outs[6] outs[7] outr[0] outr[1] outr[2] outr[3] outr[4] outr[5] outr[6] outr[7]
Rbias vdd ibias 1meg
Bsignal_switch0 vin signal0 i=(v(vin)-v(signal0))*(v(sel[0])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal0 signal0 h1s[0] 100k
Csignal0 h1s[0] vss 200f
Bsignal_follower0 f1s[0] vss v=0.95*v(h1s[0])+0.8
Breference_switch0 vref reference0 i=(v(vref)-v(reference0))*(v(sel[0])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference0 reference0 h1r[0] 100k
Creference0 h1r[0] vss 250f
Breference_follower0 f1r[0] vss v=0.9*v(h1r[0])+0.9
Bheld_switch0 f1s[0] held0 i=(v(f1s[0])-v(held0))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld0 held0 outs[0] 100k
Cheld0 outs[0] vss 80f
Bheld_reference_switch0 f1r[0] held_reference0 i=(v(f1r[0])-v(held_reference0))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference0 held_reference0 outr[0] 100k
Cheld_reference0 outr[0] vss 60f
Bsignal_switch1 vin signal1 i=(v(vin)-v(signal1))*(v(sel[1])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal1 signal1 h1s[1] 100k
Csignal1 h1s[1] vss 200f
Bsignal_follower1 f1s[1] vss v=0.95*v(h1s[1])+0.8
Breference_switch1 vref reference1 i=(v(vref)-v(reference1))*(v(sel[1])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference1 reference1 h1r[1] 100k
Creference1 h1r[1] vss 250f
Breference_follower1 f1r[1] vss v=0.9*v(h1r[1])+0.9
Bheld_switch1 f1s[1] held1 i=(v(f1s[1])-v(held1))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld1 held1 outs[1] 100k
Cheld1 outs[1] vss 80f
Bheld_reference_switch1 f1r[1] held_reference1 i=(v(f1r[1])-v(held_reference1))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference1 held_reference1 outr[1] 100k
Cheld_reference1 outr[1] vss 60f
Bsignal_switch2 vin signal2 i=(v(vin)-v(signal2))*(v(sel[2])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal2 signal2 h1s[2] 100k
Csignal2 h1s[2] vss 200f
Bsignal_follower2 f1s[2] vss v=0.95*v(h1s[2])+0.8
Breference_switch2 vref reference2 i=(v(vref)-v(reference2))*(v(sel[2])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference2 reference2 h1r[2] 100k
Creference2 h1r[2] vss 250f
Breference_follower2 f1r[2] vss v=0.9*v(h1r[2])+0.9
Bheld_switch2 f1s[2] held2 i=(v(f1s[2])-v(held2))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld2 held2 outs[2] 100k
Cheld2 outs[2] vss 80f
Bheld_reference_switch2 f1r[2] held_reference2 i=(v(f1r[2])-v(held_reference2))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference2 held_reference2 outr[2] 100k
Cheld_reference2 outr[2] vss 60f
Bsignal_switch3 vin signal3 i=(v(vin)-v(signal3))*(v(sel[3])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal3 signal3 h1s[3] 100k
Csignal3 h1s[3] vss 200f
Bsignal_follower3 f1s[3] vss v=0.95*v(h1s[3])+0.8
Breference_switch3 vref reference3 i=(v(vref)-v(reference3))*(v(sel[3])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference3 reference3 h1r[3] 100k
Creference3 h1r[3] vss 250f
Breference_follower3 f1r[3] vss v=0.9*v(h1r[3])+0.9
Bheld_switch3 f1s[3] held3 i=(v(f1s[3])-v(held3))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld3 held3 outs[3] 100k
Cheld3 outs[3] vss 80f
Bheld_reference_switch3 f1r[3] held_reference3 i=(v(f1r[3])-v(held_reference3))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference3 held_reference3 outr[3] 100k
Cheld_reference3 outr[3] vss 60f
Bsignal_switch4 vin signal4 i=(v(vin)-v(signal4))*(v(sel[4])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal4 signal4 h1s[4] 100k
Csignal4 h1s[4] vss 200f
Bsignal_follower4 f1s[4] vss v=0.95*v(h1s[4])+0.8
Breference_switch4 vref reference4 i=(v(vref)-v(reference4))*(v(sel[4])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference4 reference4 h1r[4] 100k
Creference4 h1r[4] vss 250f
Breference_follower4 f1r[4] vss v=0.9*v(h1r[4])+0.9
Bheld_switch4 f1s[4] held4 i=(v(f1s[4])-v(held4))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld4 held4 outs[4] 100k
Cheld4 outs[4] vss 80f
Bheld_reference_switch4 f1r[4] held_reference4 i=(v(f1r[4])-v(held_reference4))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference4 held_reference4 outr[4] 100k
Cheld_reference4 outr[4] vss 60f
Bsignal_switch5 vin signal5 i=(v(vin)-v(signal5))*(v(sel[5])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal5 signal5 h1s[5] 100k
Csignal5 h1s[5] vss 200f
Bsignal_follower5 f1s[5] vss v=0.95*v(h1s[5])+0.8
Breference_switch5 vref reference5 i=(v(vref)-v(reference5))*(v(sel[5])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference5 reference5 h1r[5] 100k
Creference5 h1r[5] vss 250f
Breference_follower5 f1r[5] vss v=0.9*v(h1r[5])+0.9
Bheld_switch5 f1s[5] held5 i=(v(f1s[5])-v(held5))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld5 held5 outs[5] 100k
Cheld5 outs[5] vss 80f
Bheld_reference_switch5 f1r[5] held_reference5 i=(v(f1r[5])-v(held_reference5))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference5 held_reference5 outr[5] 100k
Cheld_reference5 outr[5] vss 60f
Bsignal_switch6 vin signal6 i=(v(vin)-v(signal6))*(v(sel[6])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal6 signal6 h1s[6] 100k
Csignal6 h1s[6] vss 200f
Bsignal_follower6 f1s[6] vss v=0.95*v(h1s[6])+0.8
Breference_switch6 vref reference6 i=(v(vref)-v(reference6))*(v(sel[6])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference6 reference6 h1r[6] 100k
Creference6 h1r[6] vss 250f
Breference_follower6 f1r[6] vss v=0.9*v(h1r[6])+0.9
Bheld_switch6 f1s[6] held6 i=(v(f1s[6])-v(held6))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld6 held6 outs[6] 100k
Cheld6 outs[6] vss 80f
Bheld_reference_switch6 f1r[6] held_reference6 i=(v(f1r[6])-v(held_reference6))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference6 held_reference6 outr[6] 100k
Cheld_reference6 outr[6] vss 60f
Bsignal_switch7 vin signal7 i=(v(vin)-v(signal7))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rsignal7 signal7 h1s[7] 100k
Csignal7 h1s[7] vss 200f
Bsignal_follower7 f1s[7] vss v=0.95*v(h1s[7])+0.8
Breference_switch7 vref reference7 i=(v(vref)-v(reference7))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rreference7 reference7 h1r[7] 100k
Creference7 h1r[7] vss 250f
Breference_follower7 f1r[7] vss v=0.9*v(h1r[7])+0.9
Bheld_switch7 f1s[7] held7 i=(v(f1s[7])-v(held7))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld7 held7 outs[7] 100k
Cheld7 outs[7] vss 80f
Bheld_reference_switch7 f1r[7] held_reference7 i=(v(f1r[7])-v(held_reference7))*(v(sel[7])-v(vss) > 1.65 ? 1 : 1e-15)
Rheld_reference7 held_reference7 outr[7] 100k
Cheld_reference7 outr[7] vss 60f
.ends sampler_array

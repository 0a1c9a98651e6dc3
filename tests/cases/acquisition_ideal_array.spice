* The array's ports around ideal elements, for the acquisition bench's own check. Each
* h1s[k] is an ideal switch of 250 kOhm from vin onto 200 fF + k x 20 fF, a time constant of
* 50 ns + k x 5 ns, closed while sel[k] is above 1 mV, so from the start of its rise to the
* end of its fall. At the read instant it has tracked for 400 ns. The followers are ideal
* level shifts, by 0.8 V on the signal side and 0.9 V on the reference side.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] selb[0] selb[1] selb[2] selb[3] selb[4] selb[5] selb[6] selb[7]
+ outs[0] outs[1] outs[2] outs[3] outs[4] outs[5] outs[6] outs[7] outr[0] outr[1] outr[2] outr[3] outr[4] outr[5] outr[6] outr[7]
.model ideal_switch sw vt=1m vh=0 ron=250k roff=1e15
Rbias vdd ibias 1meg
Ssignal0 vin h1s[0] sel[0] vss ideal_switch
Csignal0 h1s[0] vss 200f
Bsignal0 f1s[0] vss v=v(h1s[0])+0.8
Sreference0 vref h1r[0] sel[0] vss ideal_switch
Creference0 h1r[0] vss 200f
Breference0 f1r[0] vss v=v(h1r[0])+0.9
Rs0 outs[0] vss 1g
Rr0 outr[0] vss 1g
Ssignal1 vin h1s[1] sel[1] vss ideal_switch
Csignal1 h1s[1] vss 220f
Bsignal1 f1s[1] vss v=v(h1s[1])+0.8
Sreference1 vref h1r[1] sel[1] vss ideal_switch
Creference1 h1r[1] vss 200f
Breference1 f1r[1] vss v=v(h1r[1])+0.9
Rs1 outs[1] vss 1g
Rr1 outr[1] vss 1g
Ssignal2 vin h1s[2] sel[2] vss ideal_switch
Csignal2 h1s[2] vss 240f
Bsignal2 f1s[2] vss v=v(h1s[2])+0.8
Sreference2 vref h1r[2] sel[2] vss ideal_switch
Creference2 h1r[2] vss 200f
Breference2 f1r[2] vss v=v(h1r[2])+0.9
Rs2 outs[2] vss 1g
Rr2 outr[2] vss 1g
Ssignal3 vin h1s[3] sel[3] vss ideal_switch
Csignal3 h1s[3] vss 260f
Bsignal3 f1s[3] vss v=v(h1s[3])+0.8
Sreference3 vref h1r[3] sel[3] vss ideal_switch
Creference3 h1r[3] vss 200f
Breference3 f1r[3] vss v=v(h1r[3])+0.9
Rs3 outs[3] vss 1g
Rr3 outr[3] vss 1g
Ssignal4 vin h1s[4] sel[4] vss ideal_switch
Csignal4 h1s[4] vss 280f
Bsignal4 f1s[4] vss v=v(h1s[4])+0.8
Sreference4 vref h1r[4] sel[4] vss ideal_switch
Creference4 h1r[4] vss 200f
Breference4 f1r[4] vss v=v(h1r[4])+0.9
Rs4 outs[4] vss 1g
Rr4 outr[4] vss 1g
Ssignal5 vin h1s[5] sel[5] vss ideal_switch
Csignal5 h1s[5] vss 300f
Bsignal5 f1s[5] vss v=v(h1s[5])+0.8
Sreference5 vref h1r[5] sel[5] vss ideal_switch
Creference5 h1r[5] vss 200f
Breference5 f1r[5] vss v=v(h1r[5])+0.9
Rs5 outs[5] vss 1g
Rr5 outr[5] vss 1g
Ssignal6 vin h1s[6] sel[6] vss ideal_switch
Csignal6 h1s[6] vss 320f
Bsignal6 f1s[6] vss v=v(h1s[6])+0.8
Sreference6 vref h1r[6] sel[6] vss ideal_switch
Creference6 h1r[6] vss 200f
Breference6 f1r[6] vss v=v(h1r[6])+0.9
Rs6 outs[6] vss 1g
Rr6 outr[6] vss 1g
Ssignal7 vin h1s[7] sel[7] vss ideal_switch
Csignal7 h1s[7] vss 340f
Bsignal7 f1s[7] vss v=v(h1s[7])+0.8
Sreference7 vref h1r[7] sel[7] vss ideal_switch
Creference7 h1r[7] vss 200f
Breference7 f1r[7] vss v=v(h1r[7])+0.9
Rs7 outs[7] vss 1g
Rr7 outr[7] vss 1g
.ends sampler_array

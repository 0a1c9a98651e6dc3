* The array's ports around ideal elements, for the acquisition bench's own check. Each
* h1s[k] is an ideal switch of 250 kOhm from vin onto 200 fF + k x 20 fF, a time constant of
* 50 ns + k x 5 ns, closed while sel[k] is above 1 mV, so from the start of its rise to the
* end of its fall. At the read instant it has tracked for 400 ns. The followers are ideal
* level shifts, by 0.8 V on the signal side and 0.9 V on the reference side.
*
* Stage 2 is an ideal switch, closed while sel[7] is above 1 mV, and 100 kOhm from each
* follower onto 700 fF - k x 30 fF, which with the bench's 20 fF is a time constant of
* 72 ns - k x 3 ns, from 72 ns on channel 0 to 51 ns on channel 7.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] selb[0] selb[1] selb[2] selb[3] selb[4] selb[5] selb[6] selb[7]
+ outs[0] outs[1] outs[2] outs[3] outs[4] outs[5] outs[6] outs[7] outr[0] outr[1] outr[2] outr[3] outr[4] outr[5] outr[6] outr[7]
.model ideal_switch sw vt=1m vh=0 ron=250k roff=1e15
.model transfer_switch sw vt=1m vh=0 ron=1 roff=1e15
Rbias vdd ibias 1meg
Ssignal0 vin h1s[0] sel[0] vss ideal_switch
Csignal0 h1s[0] vss 200f
Bsignal0 f1s[0] vss v=v(h1s[0])+0.8
Sreference0 vref h1r[0] sel[0] vss ideal_switch
Creference0 h1r[0] vss 200f
Breference0 f1r[0] vss v=v(h1r[0])+0.9
Stransfer_s0 f1s[0] transfer_s0 sel[7] vss transfer_switch
Rtransfer_s0 transfer_s0 outs[0] 100k
Chold_s0 outs[0] vss 700f
Stransfer_r0 f1r[0] transfer_r0 sel[7] vss transfer_switch
Rtransfer_r0 transfer_r0 outr[0] 100k
Chold_r0 outr[0] vss 700f
Ssignal1 vin h1s[1] sel[1] vss ideal_switch
Csignal1 h1s[1] vss 220f
Bsignal1 f1s[1] vss v=v(h1s[1])+0.8
Sreference1 vref h1r[1] sel[1] vss ideal_switch
Creference1 h1r[1] vss 200f
Breference1 f1r[1] vss v=v(h1r[1])+0.9
Stransfer_s1 f1s[1] transfer_s1 sel[7] vss transfer_switch
Rtransfer_s1 transfer_s1 outs[1] 100k
Chold_s1 outs[1] vss 670f
Stransfer_r1 f1r[1] transfer_r1 sel[7] vss transfer_switch
Rtransfer_r1 transfer_r1 outr[1] 100k
Chold_r1 outr[1] vss 670f
Ssignal2 vin h1s[2] sel[2] vss ideal_switch
Csignal2 h1s[2] vss 240f
Bsignal2 f1s[2] vss v=v(h1s[2])+0.8
Sreference2 vref h1r[2] sel[2] vss ideal_switch
Creference2 h1r[2] vss 200f
Breference2 f1r[2] vss v=v(h1r[2])+0.9
Stransfer_s2 f1s[2] transfer_s2 sel[7] vss transfer_switch
Rtransfer_s2 transfer_s2 outs[2] 100k
Chold_s2 outs[2] vss 640f
Stransfer_r2 f1r[2] transfer_r2 sel[7] vss transfer_switch
Rtransfer_r2 transfer_r2 outr[2] 100k
Chold_r2 outr[2] vss 640f
Ssignal3 vin h1s[3] sel[3] vss ideal_switch
Csignal3 h1s[3] vss 260f
Bsignal3 f1s[3] vss v=v(h1s[3])+0.8
Sreference3 vref h1r[3] sel[3] vss ideal_switch
Creference3 h1r[3] vss 200f
Breference3 f1r[3] vss v=v(h1r[3])+0.9
Stransfer_s3 f1s[3] transfer_s3 sel[7] vss transfer_switch
Rtransfer_s3 transfer_s3 outs[3] 100k
Chold_s3 outs[3] vss 610f
Stransfer_r3 f1r[3] transfer_r3 sel[7] vss transfer_switch
Rtransfer_r3 transfer_r3 outr[3] 100k
Chold_r3 outr[3] vss 610f
Ssignal4 vin h1s[4] sel[4] vss ideal_switch
Csignal4 h1s[4] vss 280f
Bsignal4 f1s[4] vss v=v(h1s[4])+0.8
Sreference4 vref h1r[4] sel[4] vss ideal_switch
Creference4 h1r[4] vss 200f
Breference4 f1r[4] vss v=v(h1r[4])+0.9
Stransfer_s4 f1s[4] transfer_s4 sel[7] vss transfer_switch
Rtransfer_s4 transfer_s4 outs[4] 100k
Chold_s4 outs[4] vss 580f
Stransfer_r4 f1r[4] transfer_r4 sel[7] vss transfer_switch
Rtransfer_r4 transfer_r4 outr[4] 100k
Chold_r4 outr[4] vss 580f
Ssignal5 vin h1s[5] sel[5] vss ideal_switch
Csignal5 h1s[5] vss 300f
Bsignal5 f1s[5] vss v=v(h1s[5])+0.8
Sreference5 vref h1r[5] sel[5] vss ideal_switch
Creference5 h1r[5] vss 200f
Breference5 f1r[5] vss v=v(h1r[5])+0.9
Stransfer_s5 f1s[5] transfer_s5 sel[7] vss transfer_switch
Rtransfer_s5 transfer_s5 outs[5] 100k
Chold_s5 outs[5] vss 550f
Stransfer_r5 f1r[5] transfer_r5 sel[7] vss transfer_switch
Rtransfer_r5 transfer_r5 outr[5] 100k
Chold_r5 outr[5] vss 550f
Ssignal6 vin h1s[6] sel[6] vss ideal_switch
Csignal6 h1s[6] vss 320f
Bsignal6 f1s[6] vss v=v(h1s[6])+0.8
Sreference6 vref h1r[6] sel[6] vss ideal_switch
Creference6 h1r[6] vss 200f
Breference6 f1r[6] vss v=v(h1r[6])+0.9
Stransfer_s6 f1s[6] transfer_s6 sel[7] vss transfer_switch
Rtransfer_s6 transfer_s6 outs[6] 100k
Chold_s6 outs[6] vss 520f
Stransfer_r6 f1r[6] transfer_r6 sel[7] vss transfer_switch
Rtransfer_r6 transfer_r6 outr[6] 100k
Chold_r6 outr[6] vss 520f
Ssignal7 vin h1s[7] sel[7] vss ideal_switch
Csignal7 h1s[7] vss 340f
Bsignal7 f1s[7] vss v=v(h1s[7])+0.8
Sreference7 vref h1r[7] sel[7] vss ideal_switch
Creference7 h1r[7] vss 200f
Breference7 f1r[7] vss v=v(h1r[7])+0.9
Stransfer_s7 f1s[7] transfer_s7 sel[7] vss transfer_switch
Rtransfer_s7 transfer_s7 outs[7] 100k
Chold_s7 outs[7] vss 490f
Stransfer_r7 f1r[7] transfer_r7 sel[7] vss transfer_switch
Rtransfer_r7 transfer_r7 outr[7] 100k
Chold_r7 outr[7] vss 490f
.ends sampler_array

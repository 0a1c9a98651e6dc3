* Stand-in for sampler_array of ideal switches and capacitors. Stage 1 samples vin onto
* h1s[k] and vref onto h1r[k] while sel[k] is high, and while sel[7] is high stage 2
* shares that charge with outs[k] and outr[k]. Each output carries 20 fF here and 20 fF
* from the bench, so of channels 0 to 6 a signal output keeps 40 / (120 + 40) = 1/4 of
* its error in each frame and a reference output 40 / (280 + 40) = 1/8. Channel 7
* samples while it transfers and settles in its first frame. ibias ends on 1 Mohm so that
* the bench's 200 nA has a path.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] selb[0] selb[1] selb[2] selb[3] selb[4] selb[5] selb[6] selb[7] outs[0] outs[1] outs[2] outs[3] outs[4] outs[5] outs[6] outs[7] outr[0] outr[1] outr[2] outr[3] outr[4] outr[5] outr[6] outr[7]
.model ideal sw vt=1.65 vh=0 ron=1k roff=1e15
Rbias ibias vss 1meg
Ssample_s0 vin h1s[0] sel[0] vss ideal
Ssample_r0 vref h1r[0] sel[0] vss ideal
Cbucket_s0 h1s[0] vss 120f
Cbucket_r0 h1r[0] vss 280f
Stransfer_s0 h1s[0] outs[0] sel[7] vss ideal
Stransfer_r0 h1r[0] outr[0] sel[7] vss ideal
Chold_s0 outs[0] vss 20f
Chold_r0 outr[0] vss 20f
Ssample_s1 vin h1s[1] sel[1] vss ideal
Ssample_r1 vref h1r[1] sel[1] vss ideal
Cbucket_s1 h1s[1] vss 120f
Cbucket_r1 h1r[1] vss 280f
Stransfer_s1 h1s[1] outs[1] sel[7] vss ideal
Stransfer_r1 h1r[1] outr[1] sel[7] vss ideal
Chold_s1 outs[1] vss 20f
Chold_r1 outr[1] vss 20f
Ssample_s2 vin h1s[2] sel[2] vss ideal
Ssample_r2 vref h1r[2] sel[2] vss ideal
Cbucket_s2 h1s[2] vss 120f
Cbucket_r2 h1r[2] vss 280f
Stransfer_s2 h1s[2] outs[2] sel[7] vss ideal
Stransfer_r2 h1r[2] outr[2] sel[7] vss ideal
Chold_s2 outs[2] vss 20f
Chold_r2 outr[2] vss 20f
Ssample_s3 vin h1s[3] sel[3] vss ideal
Ssample_r3 vref h1r[3] sel[3] vss ideal
Cbucket_s3 h1s[3] vss 120f
Cbucket_r3 h1r[3] vss 280f
Stransfer_s3 h1s[3] outs[3] sel[7] vss ideal
Stransfer_r3 h1r[3] outr[3] sel[7] vss ideal
Chold_s3 outs[3] vss 20f
Chold_r3 outr[3] vss 20f
Ssample_s4 vin h1s[4] sel[4] vss ideal
Ssample_r4 vref h1r[4] sel[4] vss ideal
Cbucket_s4 h1s[4] vss 120f
Cbucket_r4 h1r[4] vss 280f
Stransfer_s4 h1s[4] outs[4] sel[7] vss ideal
Stransfer_r4 h1r[4] outr[4] sel[7] vss ideal
Chold_s4 outs[4] vss 20f
Chold_r4 outr[4] vss 20f
Ssample_s5 vin h1s[5] sel[5] vss ideal
Ssample_r5 vref h1r[5] sel[5] vss ideal
Cbucket_s5 h1s[5] vss 120f
Cbucket_r5 h1r[5] vss 280f
Stransfer_s5 h1s[5] outs[5] sel[7] vss ideal
Stransfer_r5 h1r[5] outr[5] sel[7] vss ideal
Chold_s5 outs[5] vss 20f
Chold_r5 outr[5] vss 20f
Ssample_s6 vin h1s[6] sel[6] vss ideal
Ssample_r6 vref h1r[6] sel[6] vss ideal
Cbucket_s6 h1s[6] vss 120f
Cbucket_r6 h1r[6] vss 280f
Stransfer_s6 h1s[6] outs[6] sel[7] vss ideal
Stransfer_r6 h1r[6] outr[6] sel[7] vss ideal
Chold_s6 outs[6] vss 20f
Chold_r6 outr[6] vss 20f
Ssample_s7 vin h1s[7] sel[7] vss ideal
Ssample_r7 vref h1r[7] sel[7] vss ideal
Cbucket_s7 h1s[7] vss 120f
Cbucket_r7 h1r[7] vss 280f
Stransfer_s7 h1s[7] outs[7] sel[7] vss ideal
Stransfer_r7 h1r[7] outr[7] sel[7] vss ideal
Chold_s7 outs[7] vss 20f
Chold_r7 outr[7] vss 20f
.ends sampler_array

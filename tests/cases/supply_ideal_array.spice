* Stand-in for sampler_array for the supply bench's own check. It draws from vdd
*   3.3 V / 1 MOhm = 3.3 uA through Rload
*   the bench's 200 nA out of ibias, through Rbias
*   100 uA x v(sel[7]) / v(vdd), whose mean over the frame is 100 uA x 400 ns / 8 us = 5 uA,
*   as sel[7] is high for 400 ns with 5 ns edges
* which is 8.5 uA in all. The rest has the nets that the transfer preset reads and sets,
* and draws nothing from vdd: h1s[k] and h1r[k] follow vin and vref through 1 MOhm onto
* 100 fF, the followers are 0.7 V above them, and each output follows its own follower
* through 1 MOhm.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] selb[0] selb[1] selb[2] selb[3] selb[4] selb[5] selb[6] selb[7]
+ outs[0] outs[1] outs[2] outs[3] outs[4] outs[5] outs[6] outs[7] outr[0] outr[1] outr[2] outr[3] outr[4] outr[5] outr[6] outr[7]
Rload vdd vss 1meg
Rbias vdd ibias 1meg
Gselect vdd vss cur='100u * v(sel[7]) / v(vdd)'

Rsample_s0 vin h1s[0] 1meg
Csample_s0 h1s[0] vss 100f
Efollow_s0 f1s[0] vss vol='v(h1s[0]) + 0.7'
Rfollow_s0 f1s[0] outs[0] 1meg
Rsample_r0 vref h1r[0] 1meg
Csample_r0 h1r[0] vss 100f
Efollow_r0 f1r[0] vss vol='v(h1r[0]) + 0.7'
Rfollow_r0 f1r[0] outr[0] 1meg

Rsample_s1 vin h1s[1] 1meg
Csample_s1 h1s[1] vss 100f
Efollow_s1 f1s[1] vss vol='v(h1s[1]) + 0.7'
Rfollow_s1 f1s[1] outs[1] 1meg
Rsample_r1 vref h1r[1] 1meg
Csample_r1 h1r[1] vss 100f
Efollow_r1 f1r[1] vss vol='v(h1r[1]) + 0.7'
Rfollow_r1 f1r[1] outr[1] 1meg

Rsample_s2 vin h1s[2] 1meg
Csample_s2 h1s[2] vss 100f
Efollow_s2 f1s[2] vss vol='v(h1s[2]) + 0.7'
Rfollow_s2 f1s[2] outs[2] 1meg
Rsample_r2 vref h1r[2] 1meg
Csample_r2 h1r[2] vss 100f
Efollow_r2 f1r[2] vss vol='v(h1r[2]) + 0.7'
Rfollow_r2 f1r[2] outr[2] 1meg

Rsample_s3 vin h1s[3] 1meg
Csample_s3 h1s[3] vss 100f
Efollow_s3 f1s[3] vss vol='v(h1s[3]) + 0.7'
Rfollow_s3 f1s[3] outs[3] 1meg
Rsample_r3 vref h1r[3] 1meg
Csample_r3 h1r[3] vss 100f
Efollow_r3 f1r[3] vss vol='v(h1r[3]) + 0.7'
Rfollow_r3 f1r[3] outr[3] 1meg

Rsample_s4 vin h1s[4] 1meg
Csample_s4 h1s[4] vss 100f
Efollow_s4 f1s[4] vss vol='v(h1s[4]) + 0.7'
Rfollow_s4 f1s[4] outs[4] 1meg
Rsample_r4 vref h1r[4] 1meg
Csample_r4 h1r[4] vss 100f
Efollow_r4 f1r[4] vss vol='v(h1r[4]) + 0.7'
Rfollow_r4 f1r[4] outr[4] 1meg

Rsample_s5 vin h1s[5] 1meg
Csample_s5 h1s[5] vss 100f
Efollow_s5 f1s[5] vss vol='v(h1s[5]) + 0.7'
Rfollow_s5 f1s[5] outs[5] 1meg
Rsample_r5 vref h1r[5] 1meg
Csample_r5 h1r[5] vss 100f
Efollow_r5 f1r[5] vss vol='v(h1r[5]) + 0.7'
Rfollow_r5 f1r[5] outr[5] 1meg

Rsample_s6 vin h1s[6] 1meg
Csample_s6 h1s[6] vss 100f
Efollow_s6 f1s[6] vss vol='v(h1s[6]) + 0.7'
Rfollow_s6 f1s[6] outs[6] 1meg
Rsample_r6 vref h1r[6] 1meg
Csample_r6 h1r[6] vss 100f
Efollow_r6 f1r[6] vss vol='v(h1r[6]) + 0.7'
Rfollow_r6 f1r[6] outr[6] 1meg

Rsample_s7 vin h1s[7] 1meg
Csample_s7 h1s[7] vss 100f
Efollow_s7 f1s[7] vss vol='v(h1s[7]) + 0.7'
Rfollow_s7 f1s[7] outs[7] 1meg
Rsample_r7 vref h1r[7] 1meg
Csample_r7 h1r[7] vss 100f
Efollow_r7 f1r[7] vss vol='v(h1r[7]) + 0.7'
Rfollow_r7 f1r[7] outr[7] 1meg
.ends sampler_array

* Stand-in for sampler_array of ideal switches, capacitors and voltage-controlled sources,
* for the droop bench's own check. Stage 1 samples vin onto h1s[k] and vref onto h1r[k],
* 1 pF each, through 1 kOhm while sel[k] is above 1.65 V, and its followers are h1s + 0.7 V
* and h1r + 0.7 V. While sel[7] is above 1.65 V stage 2 tracks them onto outs[k] and
* outr[k], 80 fF here and 20 fF from the bench.
*
* Three channels differ, and a hand calculation gives the figure of each:
*   2: 50 pA leaves h1s[2]. Over its 16 us window it falls 50 pA x 16 us / 1 pF = 0.800 mV.
*   6: 10 pA leaves outr[6]. Over its 16 us window it falls 10 pA x 16 us / 100 fF = 1.600 mV,
*      the worst of the first run.
*   5: 0.5 fF joins f1s[5] to outs[5]. In the second run f1s[5] rises by 0.8 V while
*      outs[5] holds, which steps it by 0.8 V x 0.5 fF / (80 + 20 + 0.5) fF = 3.980 mV, the
*      worst of the second run and of the bench.
* ibias ends on 1 MOhm to vdd so that the bench's 200 nA has a path.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] selb[0] selb[1] selb[2] selb[3] selb[4] selb[5] selb[6] selb[7]
+ outs[0] outs[1] outs[2] outs[3] outs[4] outs[5] outs[6] outs[7] outr[0] outr[1] outr[2] outr[3] outr[4] outr[5] outr[6] outr[7]
.model ideal sw vt=1.65 vh=0 ron=1k roff=1e14
Rbias vdd ibias 1meg

* Channel 0
Ssample_s0 vin h1s[0] sel[0] vss ideal
Csample_s0 h1s[0] vss 1p
Efollow_s0 f1s[0] vss vol='v(h1s[0]) + 0.7'
Stransfer_s0 f1s[0] outs[0] sel[7] vss ideal
Chold_s0 outs[0] vss 80f
Ssample_r0 vref h1r[0] sel[0] vss ideal
Csample_r0 h1r[0] vss 1p
Efollow_r0 f1r[0] vss vol='v(h1r[0]) + 0.7'
Stransfer_r0 f1r[0] outr[0] sel[7] vss ideal
Chold_r0 outr[0] vss 80f

* Channel 1
Ssample_s1 vin h1s[1] sel[1] vss ideal
Csample_s1 h1s[1] vss 1p
Efollow_s1 f1s[1] vss vol='v(h1s[1]) + 0.7'
Stransfer_s1 f1s[1] outs[1] sel[7] vss ideal
Chold_s1 outs[1] vss 80f
Ssample_r1 vref h1r[1] sel[1] vss ideal
Csample_r1 h1r[1] vss 1p
Efollow_r1 f1r[1] vss vol='v(h1r[1]) + 0.7'
Stransfer_r1 f1r[1] outr[1] sel[7] vss ideal
Chold_r1 outr[1] vss 80f

* Channel 2
Ssample_s2 vin h1s[2] sel[2] vss ideal
Csample_s2 h1s[2] vss 1p
Efollow_s2 f1s[2] vss vol='v(h1s[2]) + 0.7'
Stransfer_s2 f1s[2] outs[2] sel[7] vss ideal
Chold_s2 outs[2] vss 80f
Ssample_r2 vref h1r[2] sel[2] vss ideal
Csample_r2 h1r[2] vss 1p
Efollow_r2 f1r[2] vss vol='v(h1r[2]) + 0.7'
Stransfer_r2 f1r[2] outr[2] sel[7] vss ideal
Chold_r2 outr[2] vss 80f
Ileak_s2 h1s[2] vss 50p

* Channel 3
Ssample_s3 vin h1s[3] sel[3] vss ideal
Csample_s3 h1s[3] vss 1p
Efollow_s3 f1s[3] vss vol='v(h1s[3]) + 0.7'
Stransfer_s3 f1s[3] outs[3] sel[7] vss ideal
Chold_s3 outs[3] vss 80f
Ssample_r3 vref h1r[3] sel[3] vss ideal
Csample_r3 h1r[3] vss 1p
Efollow_r3 f1r[3] vss vol='v(h1r[3]) + 0.7'
Stransfer_r3 f1r[3] outr[3] sel[7] vss ideal
Chold_r3 outr[3] vss 80f

* Channel 4
Ssample_s4 vin h1s[4] sel[4] vss ideal
Csample_s4 h1s[4] vss 1p
Efollow_s4 f1s[4] vss vol='v(h1s[4]) + 0.7'
Stransfer_s4 f1s[4] outs[4] sel[7] vss ideal
Chold_s4 outs[4] vss 80f
Ssample_r4 vref h1r[4] sel[4] vss ideal
Csample_r4 h1r[4] vss 1p
Efollow_r4 f1r[4] vss vol='v(h1r[4]) + 0.7'
Stransfer_r4 f1r[4] outr[4] sel[7] vss ideal
Chold_r4 outr[4] vss 80f

* Channel 5
Ssample_s5 vin h1s[5] sel[5] vss ideal
Csample_s5 h1s[5] vss 1p
Efollow_s5 f1s[5] vss vol='v(h1s[5]) + 0.7'
Stransfer_s5 f1s[5] outs[5] sel[7] vss ideal
Chold_s5 outs[5] vss 80f
Ssample_r5 vref h1r[5] sel[5] vss ideal
Csample_r5 h1r[5] vss 1p
Efollow_r5 f1r[5] vss vol='v(h1r[5]) + 0.7'
Stransfer_r5 f1r[5] outr[5] sel[7] vss ideal
Chold_r5 outr[5] vss 80f
Ccouple_s5 f1s[5] outs[5] 0.5f

* Channel 6
Ssample_s6 vin h1s[6] sel[6] vss ideal
Csample_s6 h1s[6] vss 1p
Efollow_s6 f1s[6] vss vol='v(h1s[6]) + 0.7'
Stransfer_s6 f1s[6] outs[6] sel[7] vss ideal
Chold_s6 outs[6] vss 80f
Ssample_r6 vref h1r[6] sel[6] vss ideal
Csample_r6 h1r[6] vss 1p
Efollow_r6 f1r[6] vss vol='v(h1r[6]) + 0.7'
Stransfer_r6 f1r[6] outr[6] sel[7] vss ideal
Chold_r6 outr[6] vss 80f
Ileak_r6 outr[6] vss 10p

* Channel 7
Ssample_s7 vin h1s[7] sel[7] vss ideal
Csample_s7 h1s[7] vss 1p
Efollow_s7 f1s[7] vss vol='v(h1s[7]) + 0.7'
Stransfer_s7 f1s[7] outs[7] sel[7] vss ideal
Chold_s7 outs[7] vss 80f
Ssample_r7 vref h1r[7] sel[7] vss ideal
Csample_r7 h1r[7] vss 1p
Efollow_r7 f1r[7] vss vol='v(h1r[7]) + 0.7'
Stransfer_r7 f1r[7] outr[7] sel[7] vss ideal
Chold_r7 outr[7] vss 80f
.ends sampler_array

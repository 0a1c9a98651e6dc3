* Stand-in for sampler_array of ideal switches, capacitors and voltage-controlled sources,
* for the transfer bench's own check. Stage 1 samples vin onto h1s[k] and vref onto h1r[k]
* through 1 kOhm while sel[k] is above 1.65 V, and its followers are h1s + 0.7 V and
* h1r + 0.7 V. While sel[7] is above 1.65 V stage 2 tracks them onto outs[k] and outr[k],
* each 178 fF or 180 fF here and 20 fF from the bench.
*
* Two steps arrive only once the switches have opened, as their sources stay at 0 V until
* the select's complement is 1 V from vdd and then rise by 1 V:
*   stage 2, every outs[k]: 1 V x 2 fF / (178 + 2 + 20) fF = +10 mV
*   stage 1, every h1r[k] and so f1r[k]: 1 V x 5 fF / (995 + 5) fF = +5 mV
* Channels 0 to 6 carry their stage-1 step into outr, so their pedestal is 10 - 5 = 5 mV.
* Channel 7's stage 2 opens on the same edge as its stage 1, before that step, so its
* pedestal is 10 mV.
*
* Three channels differ:
*   2: stage 2 tracks f1s less 1.5 mV, a transfer that falls short by that much, so its
*      settling reads -1.5 mV and its pedestal 5 - 1.5 = 3.5 mV
*   3: its signal follower bows by 0.02 / V x ((h1s - 1.65 V)^2 - 0.16 V^2), zero at the
*      ends of the span, which at its interior level of -50 mV is
*      0.02 x (0.0025 - 0.16) V = -3.15 mV of INL
*   5: its signal follower is 3 mV low, an offset the pedestal takes out and INL ignores
* The offsets at mid-span are 5 mV, 3.5 mV on channel 2, 2 mV on channel 5 and 10 mV on
* channel 7, a spread of 8 mV. ibias ends on 1 MOhm to vdd so that the bench's 200 nA has
* a path.
.subckt sampler_array vdd vss vin vref ibias sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] selb[0] selb[1] selb[2] selb[3] selb[4] selb[5] selb[6] selb[7]
+ outs[0] outs[1] outs[2] outs[3] outs[4] outs[5] outs[6] outs[7] outr[0] outr[1] outr[2] outr[3] outr[4] outr[5] outr[6] outr[7]
.model ideal sw vt=1.65 vh=0 ron=1k roff=1e14
Rbias vdd ibias 1meg
Estep_s step2 vss vol='max(v(selb[7]) - v(vdd) + 1, 0)'

* Channel 0
Ssample_s0 vin h1s[0] sel[0] vss ideal
Csample_s0 h1s[0] vss 1p
Efollow_s0 f1s[0] vss vol='v(h1s[0]) + 0.7'
Stransfer_s0 f1s[0] outs[0] sel[7] vss ideal
Chold_s0 outs[0] vss 178f
Cstep_s0 step2 outs[0] 2f
Ssample_r0 vref h1r[0] sel[0] vss ideal
Csample_r0 h1r[0] vss 995f
Estep_r0 step1[0] vss vol='max(v(selb[0]) - v(vdd) + 1, 0)'
Cstep_r0 step1[0] h1r[0] 5f
Efollow_r0 f1r[0] vss vol='v(h1r[0]) + 0.7'
Stransfer_r0 f1r[0] outr[0] sel[7] vss ideal
Chold_r0 outr[0] vss 180f

* Channel 1
Ssample_s1 vin h1s[1] sel[1] vss ideal
Csample_s1 h1s[1] vss 1p
Efollow_s1 f1s[1] vss vol='v(h1s[1]) + 0.7'
Stransfer_s1 f1s[1] outs[1] sel[7] vss ideal
Chold_s1 outs[1] vss 178f
Cstep_s1 step2 outs[1] 2f
Ssample_r1 vref h1r[1] sel[1] vss ideal
Csample_r1 h1r[1] vss 995f
Estep_r1 step1[1] vss vol='max(v(selb[1]) - v(vdd) + 1, 0)'
Cstep_r1 step1[1] h1r[1] 5f
Efollow_r1 f1r[1] vss vol='v(h1r[1]) + 0.7'
Stransfer_r1 f1r[1] outr[1] sel[7] vss ideal
Chold_r1 outr[1] vss 180f

* Channel 2
Ssample_s2 vin h1s[2] sel[2] vss ideal
Csample_s2 h1s[2] vss 1p
Efollow_s2 f1s[2] vss vol='v(h1s[2]) + 0.7'
Eshort_s2 short[2] vss vol='v(f1s[2]) - 1.5m'
Stransfer_s2 short[2] outs[2] sel[7] vss ideal
Chold_s2 outs[2] vss 178f
Cstep_s2 step2 outs[2] 2f
Ssample_r2 vref h1r[2] sel[2] vss ideal
Csample_r2 h1r[2] vss 995f
Estep_r2 step1[2] vss vol='max(v(selb[2]) - v(vdd) + 1, 0)'
Cstep_r2 step1[2] h1r[2] 5f
Efollow_r2 f1r[2] vss vol='v(h1r[2]) + 0.7'
Stransfer_r2 f1r[2] outr[2] sel[7] vss ideal
Chold_r2 outr[2] vss 180f

* Channel 3
Ssample_s3 vin h1s[3] sel[3] vss ideal
Csample_s3 h1s[3] vss 1p
Efollow_s3 f1s[3] vss vol='v(h1s[3]) + 0.7 + 0.02 * ((v(h1s[3]) - 1.65)**2 - 0.16)'
Stransfer_s3 f1s[3] outs[3] sel[7] vss ideal
Chold_s3 outs[3] vss 178f
Cstep_s3 step2 outs[3] 2f
Ssample_r3 vref h1r[3] sel[3] vss ideal
Csample_r3 h1r[3] vss 995f
Estep_r3 step1[3] vss vol='max(v(selb[3]) - v(vdd) + 1, 0)'
Cstep_r3 step1[3] h1r[3] 5f
Efollow_r3 f1r[3] vss vol='v(h1r[3]) + 0.7'
Stransfer_r3 f1r[3] outr[3] sel[7] vss ideal
Chold_r3 outr[3] vss 180f

* Channel 4
Ssample_s4 vin h1s[4] sel[4] vss ideal
Csample_s4 h1s[4] vss 1p
Efollow_s4 f1s[4] vss vol='v(h1s[4]) + 0.7'
Stransfer_s4 f1s[4] outs[4] sel[7] vss ideal
Chold_s4 outs[4] vss 178f
Cstep_s4 step2 outs[4] 2f
Ssample_r4 vref h1r[4] sel[4] vss ideal
Csample_r4 h1r[4] vss 995f
Estep_r4 step1[4] vss vol='max(v(selb[4]) - v(vdd) + 1, 0)'
Cstep_r4 step1[4] h1r[4] 5f
Efollow_r4 f1r[4] vss vol='v(h1r[4]) + 0.7'
Stransfer_r4 f1r[4] outr[4] sel[7] vss ideal
Chold_r4 outr[4] vss 180f

* Channel 5
Ssample_s5 vin h1s[5] sel[5] vss ideal
Csample_s5 h1s[5] vss 1p
Efollow_s5 f1s[5] vss vol='v(h1s[5]) + 0.697'
Stransfer_s5 f1s[5] outs[5] sel[7] vss ideal
Chold_s5 outs[5] vss 178f
Cstep_s5 step2 outs[5] 2f
Ssample_r5 vref h1r[5] sel[5] vss ideal
Csample_r5 h1r[5] vss 995f
Estep_r5 step1[5] vss vol='max(v(selb[5]) - v(vdd) + 1, 0)'
Cstep_r5 step1[5] h1r[5] 5f
Efollow_r5 f1r[5] vss vol='v(h1r[5]) + 0.7'
Stransfer_r5 f1r[5] outr[5] sel[7] vss ideal
Chold_r5 outr[5] vss 180f

* Channel 6
Ssample_s6 vin h1s[6] sel[6] vss ideal
Csample_s6 h1s[6] vss 1p
Efollow_s6 f1s[6] vss vol='v(h1s[6]) + 0.7'
Stransfer_s6 f1s[6] outs[6] sel[7] vss ideal
Chold_s6 outs[6] vss 178f
Cstep_s6 step2 outs[6] 2f
Ssample_r6 vref h1r[6] sel[6] vss ideal
Csample_r6 h1r[6] vss 995f
Estep_r6 step1[6] vss vol='max(v(selb[6]) - v(vdd) + 1, 0)'
Cstep_r6 step1[6] h1r[6] 5f
Efollow_r6 f1r[6] vss vol='v(h1r[6]) + 0.7'
Stransfer_r6 f1r[6] outr[6] sel[7] vss ideal
Chold_r6 outr[6] vss 180f

* Channel 7
Ssample_s7 vin h1s[7] sel[7] vss ideal
Csample_s7 h1s[7] vss 1p
Efollow_s7 f1s[7] vss vol='v(h1s[7]) + 0.7'
Stransfer_s7 f1s[7] outs[7] sel[7] vss ideal
Chold_s7 outs[7] vss 178f
Cstep_s7 step2 outs[7] 2f
Ssample_r7 vref h1r[7] sel[7] vss ideal
Csample_r7 h1r[7] vss 995f
Estep_r7 step1[7] vss vol='max(v(selb[7]) - v(vdd) + 1, 0)'
Cstep_r7 step1[7] h1r[7] 5f
Efollow_r7 f1r[7] vss vol='v(h1r[7]) + 0.7'
Stransfer_r7 f1r[7] outr[7] sel[7] vss ideal
Chold_r7 outr[7] vss 180f
.ends sampler_array

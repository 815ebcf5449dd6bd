* gorkey margin detector
.subckt gorkey_detector vddd vss vbp aout vmh vml az1 az2 az3 msw strobe lat rstn flagn

* hold the load bias
* The load gates share vbp with every other stage. Decouple it locally to
* vddd, because Cgd kicks from saturating stages otherwise shift the load
* current of a stage that has just been released by several mV.
xdecouple vbp vddd cap_cmim w=36.5u l=36.5u $ 2 pF keeps the kick under 1 mV

* phase complements
xaz1n az1n az1 vddd vss sg13g2_inv_1
xaz2n az2n az2 vddd vss sg13g2_inv_1
xaz3n az3n az3 vddd vss sg13g2_inv_1
xmswn mswn msw vddd vss sg13g2_inv_1

* trip point replica for the T switches of both chains
xnt trip trip vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of the stage 1 input device
xpt trip vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the stage 1 load

* up chain margin input, vmh during autozero and vml during evaluation
xmu1n vmh mswn margin_up vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ settles 50 fF within a few ns
xmu1p vmh msw margin_up vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ twice the nMOS for equal drive
xmu2n vml msw margin_up vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ settles 50 fF within a few ns
xmu2p vml mswn margin_up vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ twice the nMOS for equal drive

* down chain margin input, vml during autozero and vmh during evaluation
xmd1n vml mswn margin_down vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ settles 50 fF within a few ns
xmd1p vml msw margin_down vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ twice the nMOS for equal drive
xmd2n vmh msw margin_down vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ settles 50 fF within a few ns
xmd2p vmh mswn margin_down vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ twice the nMOS for equal drive

* up chain stage 1
* The autozero switch is the extractor's T switch with its dummy, so the
* chain leaks and injects as little as the extractor.
xcu1 gateu1 aout cap_cmim w=5.75u l=5.75u $ 50 fF, the largest C1 allowed
xcu2 gateu1 margin_up cap_cmim w=5.75u l=5.75u $ equals C1, so the threshold is vmh - vml
xnu1 outu1 gateu1 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ gain about 20 against the unit load, small gate
xpu1 outu1 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xsu1a midu1 az1 gateu1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ inner switch, as in the extractor
xsu1d gateu1 az1n gateu1 vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0522p as=0.0522p pd=0.94u ps=0.94u $ dummy, as in the extractor
xsu1bn outu1 az1 midu1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ outer switch
xsu1bp outu1 az1n midu1 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ helps the outer switch where the trip point is high
xsu1c midu1 az1n trip vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ parks the middle node, carries only leakage

* up chain stage 2
* Stage 2 also gets the T switch. The margin drives it far off its trip
* point for the whole evaluation, and a plain transmission gate there leaks
* enough at 125 C to shrink both thresholds by about 9 percent.
xcu3 gateu2 outu1 cap_cmim w=4.1u l=4.1u $ 25 fF, light load on stage 1
xnu2 outu2 gateu2 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as stage 1
xpu2 outu2 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xsu2a midu2 az2 gateu2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ inner switch, as in stage 1
xsu2d gateu2 az2n gateu2 vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0522p as=0.0522p pd=0.94u ps=0.94u $ dummy, as in stage 1
xsu2bn outu2 az2 midu2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ outer switch
xsu2bp outu2 az2n midu2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ helps the outer switch where the trip point is high
xsu2c midu2 az2n trip vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ parks the middle node, carries only leakage

* up chain stage 3
* Stage 3 gets the T switch as well. The margin alone holds it saturated
* for the first half of each evaluation, and a plain transmission gate with
* the supply across it leaks up to 2 nA at ff and 125 C. That shrank both
* thresholds, the down threshold of one die by 1 mV.
xcu4 gateu3 outu2 cap_cmim w=4.1u l=4.1u $ 25 fF, light load on stage 2
xnu3 outu3 gateu3 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as stage 1
xpu3 outu3 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xsu3a midu3 az3 gateu3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ inner switch, as in stage 2
xsu3d gateu3 az3n gateu3 vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0522p as=0.0522p pd=0.94u ps=0.94u $ dummy, as in stage 2
xsu3bn outu3 az3 midu3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ outer switch
xsu3bp outu3 az3n midu3 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ helps the outer switch where the trip point is high
xsu3c midu3 az3n trip vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ parks the middle node, carries only leakage

* down chain stage 1
xcd1 gated1 aout cap_cmim w=5.75u l=5.75u $ 50 fF, the largest C1 allowed
xcd2 gated1 margin_down cap_cmim w=5.75u l=5.75u $ equals C1, so the threshold is vml - vmh
xnd1 outd1 gated1 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ gain about 20 against the unit load, small gate
xpd1 outd1 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xsd1a midd1 az1 gated1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ inner switch, as in the extractor
xsd1d gated1 az1n gated1 vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0522p as=0.0522p pd=0.94u ps=0.94u $ dummy, as in the extractor
xsd1bn outd1 az1 midd1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ outer switch
xsd1bp outd1 az1n midd1 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ helps the outer switch where the trip point is high
xsd1c midd1 az1n trip vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ parks the middle node, carries only leakage

* down chain stage 2
xcd3 gated2 outd1 cap_cmim w=4.1u l=4.1u $ 25 fF, light load on stage 1
xnd2 outd2 gated2 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as stage 1
xpd2 outd2 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xsd2a midd2 az2 gated2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ inner switch, as in stage 1
xsd2d gated2 az2n gated2 vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0522p as=0.0522p pd=0.94u ps=0.94u $ dummy, as in stage 1
xsd2bn outd2 az2 midd2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ outer switch
xsd2bp outd2 az2n midd2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ helps the outer switch where the trip point is high
xsd2c midd2 az2n trip vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ parks the middle node, carries only leakage

* down chain stage 3
xcd4 gated3 outd2 cap_cmim w=4.1u l=4.1u $ 25 fF, light load on stage 2
xnd3 outd3 gated3 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as stage 1
xpd3 outd3 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xsd3a midd3 az3 gated3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ inner switch, as in stage 2
xsd3d gated3 az3n gated3 vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0522p as=0.0522p pd=0.94u ps=0.94u $ dummy, as in stage 2
xsd3bn outd3 az3 midd3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ outer switch
xsd3bp outd3 az3n midd3 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ helps the outer switch where the trip point is high
xsd3c midd3 az3n trip vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ parks the middle node, carries only leakage

* decide each chain in a strobed latch
* Each latch compares stage 3 with a replica of its own, because the shared
* trip replica parks the T switches and would carry the latch kickback onto
* the held gates. q1 rises when stage 3 ends low.
xstrobeb strobeb strobe vddd vss sg13g2_inv_1

* up chain latch
xnur refu refu vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of the stage 3 input device
xpur refu vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the stage 3 load
xlut tailu strobeb vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ tail, as wide as one input
xlui1 xu1 outu3 tailu vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ chain input, as in the extractor
xlui2 xu2 refu tailu vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference input, as xlui1
xlup1 qu1 qu2 xu1 vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cross-coupled pMOS
xlup2 qu2 qu1 xu2 vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xlup1
xlun1 qu1 qu2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ cross-coupled nMOS
xlun2 qu2 qu1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ as xlun1
xlur1 qu1 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ reset q and x low
xlur2 qu2 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xlur1
xlur3 xu1 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xlur1
xlur4 xu2 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xlur1

* down chain latch
xndr refd refd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of the stage 3 input device
xpdr refd vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the stage 3 load
xldt taild strobeb vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ tail, as wide as one input
xldi1 xd1 outd3 taild vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ chain input, as in the extractor
xldi2 xd2 refd taild vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference input, as xldi1
xldp1 qd1 qd2 xd1 vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cross-coupled pMOS
xldp2 qd2 qd1 xd2 vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xldp1
xldn1 qd1 qd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ cross-coupled nMOS
xldn2 qd2 qd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ as xldn1
xldr1 qd1 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ reset q and x low
xldr2 qd2 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xldr1
xldr3 xd1 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xldr1
xldr4 xd2 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xldr1

* take the decisions on two rails, both low while the latches are reset
xuplow uplow qu1 vddd vss sg13g2_buf_1
xuphigh uphigh qu2 vddd vss sg13g2_buf_1
xdownlow downlow qd1 vddd vss sg13g2_buf_1
xdownhigh downhigh qd2 vddd vss sg13g2_buf_1

* call a pair valid only when both chains decided alike
xflag flag uplow downlow uphigh downhigh vddd vss sg13g2_a22oi_1
xvalid valid flag vddd vss sg13g2_inv_1

* sense the bias current
* A load unit on vbp against a weak sink pulls biasok high only while iref
* flows, so a missing reference holds the flag flop in reset.
xbiasp biasok vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xbiasn biasok vddd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ sinks about 1 uA, well below the unit
xclear clearn rstn biasok vddd vss sg13g2_and2_1

* latch the valid bit, cleared to flag 1 until the first pair
xlatch flagn validn lat valid clearn vddd vss sg13g2_dfrbp_1
.ends

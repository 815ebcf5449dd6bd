* gorkey margin detector
.subckt gorkey_detector vddd vss vbp aout vmh vml az1 az2 az3 msw lat rstn flagn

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

* trip point replica for the stage 1 and 2 switches of both chains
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
xcu4 gateu3 outu2 cap_cmim w=4.1u l=4.1u $ 25 fF, light load on stage 2
xnu3 outu3 gateu3 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as stage 1
xpu3 outu3 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xsu3n outu3 az3 gateu3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ minimum, least injected charge
xsu3p outu3 az3n gateu3 vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ same area as the nMOS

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
xsd3n outd3 az3 gated3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ minimum, least injected charge
xsd3p outd3 az3n gated3 vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ same area as the nMOS

* square both decisions on two rails
* Each rail is held low while stage 3 autozeroes, so an input at mid rail
* draws no crossbar current and a chain that never leaves autozero gives
* no decision on either rail.
xuplow uplow outu3 az3 vddd vss sg13g2_nor2_1
xuphigh uphigh outu3 az3n vddd vss sg13g2_and2_1
xdownlow downlow outd3 az3 vddd vss sg13g2_nor2_1
xdownhigh downhigh outd3 az3n vddd vss sg13g2_and2_1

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

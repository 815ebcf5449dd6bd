* gorkey bit extractor
.subckt gorkey_extractor vddd vss vbp aout az1 az2 az3 lat rstn bitn

* hold the load bias
* The load gates share vbp with every other stage. Decouple it locally to
* vddd, because Cgd kicks from saturating stages otherwise shift the load
* current of a stage that has just been released by several mV.
xdecouple vbp vddd cap_cmim w=26u l=26u $ 1 pF keeps the kick under 1 mV

* phase complements
xaz1n az1n az1 vddd vss sg13g2_inv_1
xaz2n az2n az2 vddd vss sg13g2_inv_1
xaz3n az3n az3 vddd vss sg13g2_inv_1

* trip point replica for the stage 1 switch
xnt trip trip vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of the stage 1 input device
xpt trip vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the stage 1 load

* stage 1
* The autozero switch is a T of two nMOS whose middle node is parked on the
* trip point replica while the stage evaluates, so the off switch on gate1
* sees almost no drain-source voltage and leaks no subthreshold current at
* 125 C. A pMOS has no channel at the trip point, so none sits on gate1.
* The dummy is wider than half of xs1a because the small middle node sends
* most of the xs1a charge to gate1. Its width balances the release step at
* tt, ss and ff to within about 2 mV. What is left does not reach the offset,
* because stage 2 is still in autozero when stage 1 releases and stores it.
xc1 gate1 aout cap_cmim w=5.75u l=5.75u $ 50 fF, the largest C1 allowed, for the least attenuation
xn1 out1 gate1 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ gain about 20 against the unit load, small gate
xp1 out1 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xs1a mid1 az1 gate1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ inner switch, most of its channel charge lands on gate1
xs1d gate1 az1n gate1 vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0522p as=0.0522p pd=0.94u ps=0.94u $ dummy, turns on an inverter delay after xs1a turns off
xs1bn out1 az1 mid1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ outer switch, as xs1a
xs1bp out1 az1n mid1 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ helps the outer switch where the trip point is high
xs1c mid1 az1n trip vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ parks mid1, carries only leakage

* stage 2
xc2 gate2 out1 cap_cmim w=4.1u l=4.1u $ 25 fF, light load on stage 1
xn2 out2 gate2 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as stage 1
xp2 out2 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xs2n out2 az2 gate2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ minimum, its charge is divided by the stage 1 gain
xs2p out2 az2n gate2 vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ same area as the nMOS

* stage 3
xc3 gate3 out2 cap_cmim w=4.1u l=4.1u $ 25 fF, light load on stage 2
xn3 out3 gate3 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as stage 1
xp3 out3 vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one 5 uA unit
xs3n out3 az3 gate3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ minimum, least injected charge
xs3p out3 az3n gate3 vddd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ same area as the nMOS

* square the decision
* The NOR holds its output low while stage 3 autozeroes, so its input at mid rail draws no crossbar current.
xbit bit out3 az3 vddd vss sg13g2_nor2_1

* latch the bit, cleared to 0 until the first pair
xlatch bitq bitn lat bit rstn vddd vss sg13g2_dfrbp_1
.ends

* gorkey bit extractor
.subckt gorkey_extractor vddd vss vbp aout az1 az2 az3 strobe lat rstn bitn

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

* trip point replica for the latch reference
* The latch gets its own replica, so its kickback never reaches trip, which
* parks the stage 1 switch.
xnr ref ref vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ copy of the stage 3 input device
xpr ref vbp vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the stage 3 load

* decide stage 3 against its trip point
* The input pair is pMOS, because stage 3 trips at 0.30 to 0.48 V (ff to ss),
* where an nMOS pair sits below threshold and took 7 ns to decide 1 mV at tt.
* strobe low resets the latch with every inner node low, so stage 3 drives
* only a gate whose channel is off while the chain evaluates.
xstrobeb strobeb strobe vddd vss sg13g2_inv_1
xlt tail strobeb vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ tail, as wide as one input
xli1 x1 out3 tail vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ chain input, 1.9 ns for 1 mV at ss
xli2 x2 ref tail vddd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference input, as xli1
xlp1 q1 q2 x1 vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cross-coupled pMOS
xlp2 q2 q1 x2 vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xlp1
xln1 q1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ cross-coupled nMOS
xln2 q2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ as xln1
xlr1 q1 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ reset q and x low
xlr2 q2 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xlr1
xlr3 x1 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xlr1
xlr4 x2 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xlr1

* buffer both sides, low in reset
* q2 gets a buffer of its own that drives nothing, so both q nodes carry the same load.
xdecide1 bit q1 vddd vss sg13g2_buf_1
xdecide2 spare q2 vddd vss sg13g2_buf_1

* latch the bit, cleared to 0 until the first pair
xlatch bitq bitn lat bit rstn vddd vss sg13g2_dfrbp_1
.ends

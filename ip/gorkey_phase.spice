* gorkey phase generator
.subckt gorkey_phase vddd vss vbn az az1 az2 az3 msw strobe lat

* square the sequencer input
xazb azb az vddd vss sg13g2_inv_1
xazi azi azb vddd vss sg13g2_inv_1

* fire the latches from az rising until stage 3 closes
xstrobe strobe azb az3 vddd vss sg13g2_nor2_1

* delay lat past the slowest latch decision
* Each cell adds about 0.43 ns at ss, -40 C and 1.08 V, so the eight give
* 3.4 ns there. Change the count to follow the latch's resolution time.
xlatd1 latd1 azi vddd vss sg13g2_dlygate4sd3_1
xlatd2 latd2 latd1 vddd vss sg13g2_dlygate4sd3_1
xlatd3 latd3 latd2 vddd vss sg13g2_dlygate4sd3_1
xlatd4 latd4 latd3 vddd vss sg13g2_dlygate4sd3_1
xlatd5 latd5 latd4 vddd vss sg13g2_dlygate4sd3_1
xlatd6 latd6 latd5 vddd vss sg13g2_dlygate4sd3_1
xlatd7 latd7 latd6 vddd vss sg13g2_dlygate4sd3_1
xlatd8 latd8 latd7 vddd vss sg13g2_dlygate4sd3_1
xlat lat azi latd8 vddd vss sg13g2_and2_1

* close stage 1 once the flops have held
xhold hold lat vddd vss sg13g2_dlygate4sd3_1
xaz1n az1n azi hold vddd vss sg13g2_nand2_1
xaz1 az1 az1n vddd vss sg13g2_inv_1

* release stage 2 one step after stage 1
* Each step discharges a cap_cmim from vddd at 5 uA into a Schmitt trigger,
* so no plain gate sees the ramp. The trigger's falling trip point stays
* about 0.78 V below vddd at tt, ss and ff, which leaves the step to the
* unit current and the capacitor. The capacitor on the trigger output is
* there for the simulator. Without it the trigger snaps inside one 1 to
* 2 ns step, Newton meets the fold of the hysteresis loop and diverges,
* and 6 of 12 stress runs at ss stopped with 'timestep too small'. 20 fF
* still stopped a threshold run at the msw trigger, so it is 50 fF.
xp1w ramp1 az1n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unstarved, so the close edge passes at once
xn1w ramp1 az1n source1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, drop small against the unit
xn1s source1 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one 5 uA unit discharges the ramp
xc1 vss ramp1 cap_cmim w=8.8u l=8.8u $ 116 fF, about 20 ns to the trip point at 5 uA
xt1p1 upper1 ramp1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack, light load on the ramp
xt1p2 az2n ramp1 upper1 vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt1pf vss az2n upper1 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ feedback, falling trip point 0.78 V below vddd
xt1n1 az2n ramp1 lower1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt1n2 lower1 ramp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt1nf vddd az2n lower1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ feedback, mirrors the pMOS side
xo1 vss az2n cap_cmim w=5.75u l=5.75u $ 50 fF, slows the snap to 3 to 4.5 ns for the simulator
xaz2 az2 az2n vddd vss sg13g2_inv_1

* release stage 3 one step after stage 2
xp2w ramp2 az2n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unstarved, so the close edge passes at once
xn2w ramp2 az2n source2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, drop small against the unit
xn2s source2 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one 5 uA unit discharges the ramp
xc2 vss ramp2 cap_cmim w=8.8u l=8.8u $ 116 fF, about 20 ns to the trip point at 5 uA
xt2p1 upper2 ramp2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack, light load on the ramp
xt2p2 az3n ramp2 upper2 vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt2pf vss az3n upper2 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ feedback, falling trip point 0.78 V below vddd
xt2n1 az3n ramp2 lower2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt2n2 lower2 ramp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt2nf vddd az3n lower2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ feedback, mirrors the pMOS side
xo2 vss az3n cap_cmim w=5.75u l=5.75u $ 50 fF, slows the snap to 3 to 4.5 ns for the simulator
xaz3 az3 az3n vddd vss sg13g2_inv_1

* switch the margin one step after stage 3
xp3w ramp3 az3n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unstarved, so msw falls at once
xn3w ramp3 az3n source3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, drop small against the unit
xn3s source3 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one 5 uA unit discharges the ramp
xc3 vss ramp3 cap_cmim w=8.8u l=8.8u $ 116 fF, about 20 ns to the trip point at 5 uA
xt3p1 upper3 ramp3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack, light load on the ramp
xt3p2 mswd ramp3 upper3 vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt3pf vss mswd upper3 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ feedback, falling trip point 0.78 V below vddd
xt3n1 mswd ramp3 lower3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt3n2 lower3 ramp3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ trigger stack
xt3nf vddd mswd lower3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ feedback, mirrors the pMOS side
xo3 vss mswd cap_cmim w=5.75u l=5.75u $ 50 fF, slows the snap to 3 to 4.5 ns for the simulator
xmswn mswn mswd vddd vss sg13g2_inv_1
xmsw msw mswn vddd vss sg13g2_inv_1
.ends

* gorkey phase generator
.subckt gorkey_phase vddd vss vbn az az1 az2 az3 msw lat

* square the sequencer input
xazb azb az vddd vss sg13g2_inv_1
xazi azi azb vddd vss sg13g2_inv_1

* delay the rising edge of az
* The ramp is charged by an unstarved pMOS and never by a vbp unit. vbp is
* the comparators' load bias, and a unit that slid into triode at the end of
* each ramp pulled it by about 1 mV for a few hundred ns just as the stages
* released, which left 0.7 mV of offset in every chain.
xp0w ramp0 azi vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unstarved, so stage 1 releases as az falls
xn0w ramp0 azi source0n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, drop small against the unit
xn0s source0n vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one 5 uA unit discharges the ramp
xc0 vss ramp0 cap_cmim w=10.5u l=10.5u $ 165 fF sets about 22 ns at 5 uA
xd0 delayed ramp0 vddd vss sg13g2_inv_1
xd0b delayedb delayed vddd vss sg13g2_inv_1

* latch pulse while az leads its delayed copy
xlat lat azb delayed vddd vss sg13g2_nor2_1

* close stage 1 only once lat has fallen
xaz1 az1 lat delayedb vddd vss sg13g2_nor2_1

* release stage 2 one step after stage 1
xi1 az1n az1 vddd vss sg13g2_inv_1
xp1w ramp1 az1n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unstarved, so the close edge passes at once
xn1w ramp1 az1n source1n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, drop small against the unit
xn1s source1n vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one 5 uA unit discharges the ramp
xc1 vss ramp1 cap_cmim w=10.5u l=10.5u $ 165 fF sets about 22 ns at 5 uA
xs1a square1n ramp1 vddd vss sg13g2_inv_1
xs1b az2 square1n vddd vss sg13g2_inv_1

* release stage 3 one step after stage 2
xi2 az2n az2 vddd vss sg13g2_inv_1
xp2w ramp2 az2n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unstarved, so the close edge passes at once
xn2w ramp2 az2n source2n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, drop small against the unit
xn2s source2n vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one 5 uA unit discharges the ramp
xc2 vss ramp2 cap_cmim w=10.5u l=10.5u $ 165 fF sets about 22 ns at 5 uA
xs2a square2n ramp2 vddd vss sg13g2_inv_1
xs2b az3 square2n vddd vss sg13g2_inv_1

* switch the margin one step after stage 3
xi3 az3n az3 vddd vss sg13g2_inv_1
xp3w ramp3 az3n vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unstarved, so msw falls at once
xn3w ramp3 az3n source3n vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, drop small against the unit
xn3s source3n vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one 5 uA unit discharges the ramp
xc3 vss ramp3 cap_cmim w=10.5u l=10.5u $ 165 fF sets about 22 ns at 5 uA
xs3a square3n ramp3 vddd vss sg13g2_inv_1
xs3b square3 square3n vddd vss sg13g2_inv_1
xs3c msw square3 vddd vss sg13g2_inv_1
.ends

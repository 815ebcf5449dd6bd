* gorkey inverter array

* Cell with its column gate
.subckt gorkey_array_cell line vin col colb vdda vss
xcell drain vin vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ minimum device, so its threshold mismatch is the fingerprint
xcoln drain col line vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ drops under 40 mV of 15 uA at ss, where 0.3u dropped 0.3 V and cut the cell gain to 1.4
xcolp drain colb line vdda sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for its lower threshold (halo), so it conducts from 0.45 V at ss, where the saturated nMOS alone cascoded the cell to 750 kohm
.ends

* Row of sixteen cells with a switched load
.subckt gorkey_array_row vdda vss vin vbp rsel rselb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout
xcell0 line vin c0 cb0 vdda vss gorkey_array_cell
xcell1 line vin c1 cb1 vdda vss gorkey_array_cell
xcell2 line vin c2 cb2 vdda vss gorkey_array_cell
xcell3 line vin c3 cb3 vdda vss gorkey_array_cell
xcell4 line vin c4 cb4 vdda vss gorkey_array_cell
xcell5 line vin c5 cb5 vdda vss gorkey_array_cell
xcell6 line vin c6 cb6 vdda vss gorkey_array_cell
xcell7 line vin c7 cb7 vdda vss gorkey_array_cell
xcell8 line vin c8 cb8 vdda vss gorkey_array_cell
xcell9 line vin c9 cb9 vdda vss gorkey_array_cell
xcell10 line vin c10 cb10 vdda vss gorkey_array_cell
xcell11 line vin c11 cb11 vdda vss gorkey_array_cell
xcell12 line vin c12 cb12 vdda vss gorkey_array_cell
xcell13 line vin c13 cb13 vdda vss gorkey_array_cell
xcell14 line vin c14 cb14 vdda vss gorkey_array_cell
xcell15 line vin c15 cb15 vdda vss gorkey_array_cell

* Load and its switch
xselect top rselb vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u $ drops a few mV at ss, so it barely degenerates the load
xload line vbp top vdda sg13_lv_pmos w=16u l=1u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u $ four units for 20 uA, to bring the line resistance down for settling

* Row gate to the output
xrown line rsel aout vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ short, because a longer nMOS leaks the fifteen off rows into aout at ff and 125 C
xrowp line rselb aout vdda sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long for its lower threshold (halo), which closes the gate's dead zone near 0.53 V at ss

* Wire estimate of the row line
cwire line vss 10f
.ends

* Four to sixteen decoder
.subckt gorkey_array_decoder vddd vss a0 a1 a2 a3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15

* Address complements
xinv0 an0 a0 vddd vss sg13g2_inv_1
xinv1 an1 a1 vddd vss sg13g2_inv_1
xinv2 an2 a2 vddd vss sg13g2_inv_1
xinv3 an3 a3 vddd vss sg13g2_inv_1

* One NOR of the literals per line
xnor0 s0 a0 a1 a2 a3 vddd vss sg13g2_nor4_1
xinvs0 sb0 s0 vddd vss sg13g2_inv_1
xnor1 s1 an0 a1 a2 a3 vddd vss sg13g2_nor4_1
xinvs1 sb1 s1 vddd vss sg13g2_inv_1
xnor2 s2 a0 an1 a2 a3 vddd vss sg13g2_nor4_1
xinvs2 sb2 s2 vddd vss sg13g2_inv_1
xnor3 s3 an0 an1 a2 a3 vddd vss sg13g2_nor4_1
xinvs3 sb3 s3 vddd vss sg13g2_inv_1
xnor4 s4 a0 a1 an2 a3 vddd vss sg13g2_nor4_1
xinvs4 sb4 s4 vddd vss sg13g2_inv_1
xnor5 s5 an0 a1 an2 a3 vddd vss sg13g2_nor4_1
xinvs5 sb5 s5 vddd vss sg13g2_inv_1
xnor6 s6 a0 an1 an2 a3 vddd vss sg13g2_nor4_1
xinvs6 sb6 s6 vddd vss sg13g2_inv_1
xnor7 s7 an0 an1 an2 a3 vddd vss sg13g2_nor4_1
xinvs7 sb7 s7 vddd vss sg13g2_inv_1
xnor8 s8 a0 a1 a2 an3 vddd vss sg13g2_nor4_1
xinvs8 sb8 s8 vddd vss sg13g2_inv_1
xnor9 s9 an0 a1 a2 an3 vddd vss sg13g2_nor4_1
xinvs9 sb9 s9 vddd vss sg13g2_inv_1
xnor10 s10 a0 an1 a2 an3 vddd vss sg13g2_nor4_1
xinvs10 sb10 s10 vddd vss sg13g2_inv_1
xnor11 s11 an0 an1 a2 an3 vddd vss sg13g2_nor4_1
xinvs11 sb11 s11 vddd vss sg13g2_inv_1
xnor12 s12 a0 a1 an2 an3 vddd vss sg13g2_nor4_1
xinvs12 sb12 s12 vddd vss sg13g2_inv_1
xnor13 s13 an0 a1 an2 an3 vddd vss sg13g2_nor4_1
xinvs13 sb13 s13 vddd vss sg13g2_inv_1
xnor14 s14 a0 an1 an2 an3 vddd vss sg13g2_nor4_1
xinvs14 sb14 s14 vddd vss sg13g2_inv_1
xnor15 s15 an0 an1 an2 an3 vddd vss sg13g2_nor4_1
xinvs15 sb15 s15 vddd vss sg13g2_inv_1
.ends

* Array
.subckt gorkey_array vdda vddd vss vin vbp a0 a1 a2 a3 a4 a5 a6 a7 aout

* Decoders
xrows vddd vss a4 a5 a6 a7 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15 gorkey_array_decoder
xcols vddd vss a0 a1 a2 a3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 gorkey_array_decoder

* Rows
xrow0 vdda vss vin vbp r0 rb0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow1 vdda vss vin vbp r1 rb1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow2 vdda vss vin vbp r2 rb2 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow3 vdda vss vin vbp r3 rb3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow4 vdda vss vin vbp r4 rb4 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow5 vdda vss vin vbp r5 rb5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow6 vdda vss vin vbp r6 rb6 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow7 vdda vss vin vbp r7 rb7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow8 vdda vss vin vbp r8 rb8 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow9 vdda vss vin vbp r9 rb9 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow10 vdda vss vin vbp r10 rb10 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow11 vdda vss vin vbp r11 rb11 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow12 vdda vss vin vbp r12 rb12 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow13 vdda vss vin vbp r13 rb13 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow14 vdda vss vin vbp r14 rb14 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row
xrow15 vdda vss vin vbp r15 rb15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 aout gorkey_array_row

* Wire estimates
cwout aout vss 20f
cwin vin vss 60f
cwbias vbp vss 30f
cwc0 c0 vss 10f
cwcb0 cb0 vss 10f
cwc1 c1 vss 10f
cwcb1 cb1 vss 10f
cwc2 c2 vss 10f
cwcb2 cb2 vss 10f
cwc3 c3 vss 10f
cwcb3 cb3 vss 10f
cwc4 c4 vss 10f
cwcb4 cb4 vss 10f
cwc5 c5 vss 10f
cwcb5 cb5 vss 10f
cwc6 c6 vss 10f
cwcb6 cb6 vss 10f
cwc7 c7 vss 10f
cwcb7 cb7 vss 10f
cwc8 c8 vss 10f
cwcb8 cb8 vss 10f
cwc9 c9 vss 10f
cwcb9 cb9 vss 10f
cwc10 c10 vss 10f
cwcb10 cb10 vss 10f
cwc11 c11 vss 10f
cwcb11 cb11 vss 10f
cwc12 c12 vss 10f
cwcb12 cb12 vss 10f
cwc13 c13 vss 10f
cwcb13 cb13 vss 10f
cwc14 c14 vss 10f
cwcb14 cb14 vss 10f
cwc15 c15 vss 10f
cwcb15 cb15 vss 10f
cwr0 r0 vss 10f
cwrb0 rb0 vss 10f
cwr1 r1 vss 10f
cwrb1 rb1 vss 10f
cwr2 r2 vss 10f
cwrb2 rb2 vss 10f
cwr3 r3 vss 10f
cwrb3 rb3 vss 10f
cwr4 r4 vss 10f
cwrb4 rb4 vss 10f
cwr5 r5 vss 10f
cwrb5 rb5 vss 10f
cwr6 r6 vss 10f
cwrb6 rb6 vss 10f
cwr7 r7 vss 10f
cwrb7 rb7 vss 10f
cwr8 r8 vss 10f
cwrb8 rb8 vss 10f
cwr9 r9 vss 10f
cwrb9 rb9 vss 10f
cwr10 r10 vss 10f
cwrb10 rb10 vss 10f
cwr11 r11 vss 10f
cwrb11 rb11 vss 10f
cwr12 r12 vss 10f
cwrb12 rb12 vss 10f
cwr13 r13 vss 10f
cwrb13 rb13 vss 10f
cwr14 r14 vss 10f
cwrb14 rb14 vss 10f
cwr15 r15 vss 10f
cwrb15 rb15 vss 10f
.ends

* gorkey power switches and isolation

.subckt gorkey_power vdd vss pd clk vdda vddd bitn flagn bit flag rstn

* Header gate drivers
xdrivea gatea pd vdd vss sg13g2_buf_2
xdrived gated pd vdd vss sg13g2_buf_2

* Headers
xheada vdda gatea vdd vdd sg13_hv_pmos w=480u l=0.45u ng=48 ad=139.2p as=139.2p pd=987.8u ps=987.8u $ 11 mV at 200 uA, ss and 1.08 V
xheadd vddd gated vdd vdd sg13_hv_pmos w=960u l=0.45u ng=96 ad=278.4p as=278.4p pd=1976u ps=1976u $ 11 mV at 400 uA, ss and 1.08 V

* Rail decoupling
xdecapa vss vdda vss vss sg13_lv_nmos w=200u l=5u ng=20 ad=58p as=58p pd=411.6u ps=411.6u $ about 10 pF, thin oxide for density
xdecapd vss vddd vss vss sg13_lv_nmos w=400u l=5u ng=40 ad=116p as=116p pd=823.2u ps=823.2u $ about 20 pF holds vddd through the comparator current steps; the comparator loads follow vddd through vbpd

* Reset release on the second clock edge
xpdinv pdb pd vdd vss sg13g2_inv_1
xtie high vdd vss sg13g2_tiehi
xfirst first firstn clk high pdb vdd vss sg13g2_dfrbp_1
xsecond rstn secondn clk first pdb vdd vss sg13g2_dfrbp_1

* Output isolation: hold bit 0 and flag 1 until rstn rises, when vddd has long settled
xrstinv rstb rstn vdd vss sg13g2_inv_1
xbit bit bitn rstb vdd vss sg13g2_nor2_1
xflag flag flagn rstn vdd vss sg13g2_nand2_1
.ends

* gorkey process regulator

* Replica cell, the array cell path with its gates held on
.subckt gorkey_regulator_cell vdda vss vin vbp out
xcell drain vin vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ same minimum device as the array cell
xcoln drain vdda line vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ array column gate
xcolp drain vss line vdda sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ array column gate
xload line vbp top vdda sg13_lv_pmos w=16u l=1u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u $ four vbp units, 20 uA, as the row load
xselect top vss vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u $ array row switch, held on
xrown line vdda out vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ array row gate
xrowp line vss out vdda sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ array row gate
.ends gorkey_regulator_cell

* Amplifier and replica with the feedback node brought out
* The amplifier output (out) and the node it regulates (sense) are separate
* ports only so that the loop testbench can break the loop between them.
.subckt gorkey_regulator_core vdda vss vbn vbp out sense

* replica, six cells with tied outputs
xrep0 vdda vss sense vbp rep gorkey_regulator_cell
xrep1 vdda vss sense vbp rep gorkey_regulator_cell
xrep2 vdda vss sense vbp rep gorkey_regulator_cell
xrep3 vdda vss sense vbp rep gorkey_regulator_cell
xrep4 vdda vss sense vbp rep gorkey_regulator_cell
xrep5 vdda vss sense vbp rep gorkey_regulator_cell

* input pair
* The pair folds into current sources held 0.3 V below vdda. A mirror load
* would leave it about 80 mV of Vds at ss, -40 C and 1.08 V.
xin1 fold1 sense tail vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 1.0 mV pair sigma, and a low enough Vgs to leave the tail 0.28 V at ff
xin2 fold2 rep tail vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matches xin1
xtail tail vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one vbn unit, 5 uA, sets the slew rate into Cc

* folding sources and cascodes
xsrc1 fold1 vbp vdda vdda sg13_lv_pmos w=16u l=4u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ vbp unit ratio, 5 uA, at four times the unit area to keep its input-referred mismatch near 0.8 mV
xsrc2 fold2 vbp vdda vdda sg13_lv_pmos w=16u l=4u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ matches xsrc1
xcas1 dio vcp fold1 vdda sg13_lv_pmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ half the bias diode at half its current, 8u for a low Vsg that keeps the bias sink saturated
xcas2 x vcp fold2 vdda sg13_lv_pmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ matches xcas1

* mirror
xmir1 dio dio vss vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ about 0.9 mV at the input, and a Vgs that leaves the cascodes 0.23 V above saturation at ss
xmir2 x dio vss vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matches xmir1

* cascode bias
xbiasr vdda biasr vss rppd w=0.5u l=135u $ 70 kohm, 0.35 V at 5 uA across the folding sources
xbiasd biasr vcp vcp vdda sg13_lv_pmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ two cascodes wide at twice their current, so its source sits where the fold nodes should
xbias vcp vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one vbn unit, 5 uA; a stack of two had no Vds to spare at ss

* output stage, 20 uA
xdrive out x vss vss sg13_lv_nmos w=8u l=2u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ current density of the mirror, so x rests at the dio level and adds no systematic offset
xpull1 out vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ vbp unit
xpull2 out vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ vbp unit
xpull3 out vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ vbp unit
xpull4 out vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ vbp unit

* Miller compensation with nulling resistor
xrz x zero vss rppd w=2u l=55u $ 7.2 kohm, above 1/gm of the driver at every corner, so the zero stays in the left half plane
xcc zero out cap_cmim w=75u l=75u $ 8.4 pF, crossover 3.5 to 5.4 MHz under the replica pole near 10 to 14 MHz

.ends gorkey_regulator_core

.subckt gorkey_regulator vdda vss vbn vbp vin
xcore vdda vss vbn vbp vin vin gorkey_regulator_core
.ends gorkey_regulator

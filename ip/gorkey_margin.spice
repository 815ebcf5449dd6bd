* gorkey margin generator

.subckt gorkey_margin vdda vddd vss iref pd msel vmh vml vbn vbp vbpd

* invert pd on each rail
xpa pdna pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ logic only
xna pdna pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds pdna low with the rails collapsed
xpd pdnd pd vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ logic only
xnd pdnd pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds pdnd low with the rails collapsed

* reference diode, 10 uA
* Each leg has thick-oxide switches on both sides of its mirror device, so in
* power-down the channel floats up with iref and the pin draws about 2.5 nA at ff.
* The drain switches run below threshold and act as cascodes, which is why the
* reference has one too. Every mirror unit is 2u/16u, built as two 2u/8u devices
* in series to stay inside the model's length range.
xref1a refd iref ref1m vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ upper half of a unit, strong inversion and large area for matching
xref1b ref1m iref refs vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lower half
xref2a refd iref ref2m vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ second unit for 10 uA
xref2b ref2m iref refs vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lower half
xrefdrn1 iref pdna refd vss sg13_hv_nmos w=8u l=0.45u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ cascode unit, wide for headroom
xrefdrn2 iref pdna refd vss sg13_hv_nmos w=8u l=0.45u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ second cascode unit
xrefsrc1 refs pdna vss vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ about 7 mV drop at 10 uA
xrefsrc2 refs pdna vss vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ second switch unit

* vbp leg, 10 uA into two unit pMOS diodes
xmbp1a bpm iref mbp1m vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference unit
xmbp1b mbp1m iref bps vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lower half
xmbp2a bpm iref mbp2m vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference unit
xmbp2b mbp2m iref bps vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lower half
xbpdrn1 vbp pdna bpm vss sg13_hv_nmos w=8u l=0.45u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ cascode unit
xbpdrn2 vbp pdna bpm vss sg13_hv_nmos w=8u l=0.45u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ cascode unit
xbpsrc1 bps pdna vss vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ switch unit
xbpsrc2 bps pdna vss vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ switch unit
xbpd1 vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ vbp unit; two of them halve the ladder mirror mismatch
xbpd2 vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ vbp unit
xbpup vbp pdna vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ parks vbp at vdda

* vbpd leg, 5 uA into one unit pMOS diode on vddd
xmbpda bpdm iref mbpdm vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ one reference unit
xmbpdb mbpdm iref bpds vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lower half
xbpddrn vbpd pdna bpdm vss sg13_hv_nmos w=8u l=0.45u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ one cascode unit
xbpdsrc bpds pdna vss vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one switch unit
xbpdd vbpd vbpd vddd vddd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ the vbpd unit itself
xbpdup vbpd pdnd vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ parks vbpd at vddd

* vbn leg, 5 uA from vbp into one unit nMOS diode
xmbn vbn vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ one vbp unit, 5 uA
xbnd vbn vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ the vbn unit itself
xbndn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ parks vbn at vss

* ladder source, 10 uA
xlad1 top vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ vbp unit
xlad2 top vbp vdda vdda sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ second unit for 10 uA

* ladder, 2.5 kohm units, wide for matching
xr50 top tap25 vss rppd w=2u l=18.7u $ 25 mV step at 10 uA
xr25 tap25 vml vss rppd w=2u l=18.7u $ 25 mV step at 10 uA
xrb1 vml foot1 vss rppd w=2u l=18.7u $ base units lift vml to about 0.2 V for the detector switches
xrb2 foot1 foot2 vss rppd w=2u l=18.7u $ base unit
xrb3 foot2 foot3 vss rppd w=2u l=18.7u $ base unit
xrb4 foot3 foot4 vss rppd w=2u l=18.7u $ base unit
xrb5 foot4 foot5 vss rppd w=2u l=18.7u $ base unit
xrb6 foot5 foot6 vss rppd w=2u l=18.7u $ base unit
xrb7 foot6 foot7 vss rppd w=2u l=18.7u $ base unit
xrb8 foot7 vss vss rppd w=2u l=18.7u $ base unit

* select the vmh tap
xmseln mseln msel vdda vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ logic only
xmselnn mseln msel vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ logic only
xs50 vmh msel top vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ carries no DC, only the detector charge
xs25 vmh mseln tap25 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ carries no DC, only the detector charge

* decouple the margin taps
xcmh vmh vss cap_cmim w=26u l=26u $ 1 pF keeps the detector kick near 1 mV
xcml vml vss cap_cmim w=26u l=26u $ 1 pF keeps the detector kick near 1 mV

.ends gorkey_margin

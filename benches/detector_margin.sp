* gorkey detector threshold against an exact margin
.include ../ip/gorkey_power.spice
.include ../ip/gorkey_margin.spice
.include ../ip/gorkey_phase.spice
.include ../ip/gorkey_detector.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the blocks and the bench logic apart
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}
vref refsup 0 {vdd}

* reference current, 10 uA from a pMOS mirror with compliance to vdd
iset refdiode 0 10u
xref1 refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xref2 iref refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
cref refdiode refsup 1p

* controls through kit buffers, read timing
* pd falls at 0.2 us and rstn rises with the clk edge at 1.5 us. Pair 1
* (25 mV) releases at 2.5 us and pair 2 (50 mV) at 4.5 us. Each second
* address comes 0.5 us after release and is latched 1 us after it.
vpd pdsource 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
xdrivepd pd pdsource bench 0 sg13g2_buf_2
vclk clksource 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xdriveclk clk clksource bench 0 sg13g2_buf_2
vaz azsource 0 pwl(0 {vdd} 2.5u {vdd} 2.5001u 0 3.5u 0 3.5001u {vdd} 4.5u {vdd} 4.5001u 0 5.5u 0 5.5001u {vdd})
xdriveaz az azsource bench 0 sg13g2_buf_2
xdrivemsel msel 0 bench 0 sg13g2_buf_2

* margin taps, driven apart by exactly 25 mV, then 50 mV
* The resistors are the ladder's Thevenin resistance at each tap, and the
* capacitors are the macro's own tap decoupling.
vlow lowsource 0 0.2
vhigh highsource 0 pwl(0 0.225 3.6u 0.225 3.7u 0.25)
rlow lowsource vml 20k
rhigh highsource vmh 22.5k
xcaplow vml 0 cap_cmim w=26u l=26u
xcaphigh vmh 0 cap_cmim w=26u l=26u

* blocks, the detector with its own bias, phase block and vddd header
xpower vdd 0 pd clk vdda vddd bitn flagn bit flag rstn gorkey_power
xmargin vdda vddd 0 iref pd msel laddertop ladderbottom vbn vbp vbpd gorkey_margin
xphase vddd 0 vbn az az1 az2 az3 msw strobe lat gorkey_phase
xdetector vddd 0 vbpd aout vmh vml az1 az2 az3 msw strobe lat rstn flagn gorkey_detector
xbittie bitn 0 bench 0 sg13g2_buf_1
xflagload flagload flag bench 0 sg13g2_inv_1

* aout, held through autozero, then swept through both thresholds
* Each evaluation jumps above both thresholds, ramps down through them and
* back up. The falling and rising crossings bracket the chain delay, so
* their mean is the threshold. The chains recover from saturation more
* slowly on the rising crossing, so the mean reads about 0.5 mV above the
* static threshold found by bisection at tt.
vlevel level 0 0.6
vshape shape 0 pwl(0 0
+ 3u 0 3.001u 45m 3.02u 45m 3.23u -45m 3.44u 45m 3.5u 45m 3.501u 0
+ 5u 0 5.001u 70m 5.02u 70m 5.23u -70m 5.44u 70m 5.5u 70m)
baout aoutsource 0 v = v(level) + v(shape)
raout aoutsource aout 100k
cwire aout 0 100f

* Tighten the truncation error control, because ngspice's Newton solve can
* still run away where a release trigger of the phase line snaps
.option trtol=1

.control
save v(vdd) v(aout) v(aoutsource) v(vmh) v(vml) v(xdetector.outu3) v(xdetector.outd3) v(flag) v(flagn)
tran 2n 5.5u 0 2n uic
let halfrail = v(vdd)[0] / 2

* applied margins and held levels
meas tran first25 find v(aout) at=2.99u
meas tran first50 find v(aout) at=4.99u
meas tran high25 find v(vmh) at=3.4u
meas tran low25 find v(vml) at=3.4u
meas tran high50 find v(vmh) at=5.4u
meas tran low50 find v(vml) at=5.4u

* crossings of each chain
* The latch decides only once a pair, so read stage 3 ahead of it, at half
* the supply. At the latch reference level, 0.3 V lower, the ramp read both
* thresholds about 0.9 mV higher at ff, because stage 3 passes that level
* early on the way up and late on the way down.
meas tran up25a find v(aout) when v(xdetector.outu3)=$&halfrail rise=1 from=3.02u to=3.23u
meas tran up25b find v(aout) when v(xdetector.outu3)=$&halfrail fall=1 from=3.23u to=3.44u
meas tran down25a find v(aout) when v(xdetector.outd3)=$&halfrail rise=1 from=3.02u to=3.23u
meas tran down25b find v(aout) when v(xdetector.outd3)=$&halfrail fall=1 from=3.23u to=3.44u
meas tran up50a find v(aout) when v(xdetector.outu3)=$&halfrail rise=1 from=5.02u to=5.23u
meas tran up50b find v(aout) when v(xdetector.outu3)=$&halfrail fall=1 from=5.23u to=5.44u
meas tran down50a find v(aout) when v(xdetector.outd3)=$&halfrail rise=1 from=5.02u to=5.23u
meas tran down50b find v(aout) when v(xdetector.outd3)=$&halfrail fall=1 from=5.23u to=5.44u

* thresholds against the applied margins
let margin25_mv = 1e3 * (high25 - low25)
let margin50_mv = 1e3 * (high50 - low50)
let thr_up25_mv = 1e3 * ((up25a + up25b) / 2 - first25)
let thr_dn25_mv = 1e3 * ((down25a + down25b) / 2 - first25)
let thr_up50_mv = 1e3 * ((up50a + up50b) / 2 - first50)
let thr_dn50_mv = 1e3 * ((down50a + down50b) / 2 - first50)
let errors = vector(4)
let errors[0] = abs(thr_up25_mv - margin25_mv)
let errors[1] = abs(thr_dn25_mv + margin25_mv)
let errors[2] = abs(thr_up50_mv - margin50_mv)
let errors[3] = abs(thr_dn50_mv + margin50_mv)
let margin_error_mv = vecmax(errors)
echo "thr_up25_mv = $&thr_up25_mv"
echo "thr_dn25_mv = $&thr_dn25_mv"
echo "thr_up50_mv = $&thr_up50_mv"
echo "thr_dn50_mv = $&thr_dn50_mv"
echo "margin25_mv = $&margin25_mv"
echo "margin50_mv = $&margin50_mv"
echo "margin_error_mv = $&margin_error_mv"
.endc
.end

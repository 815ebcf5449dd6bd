* gorkey flag threshold testbench
.include ../ip/gorkey_power.spice
.include ../ip/gorkey_phase.spice
.include ../ip/gorkey_extractor.spice
.include ../ip/gorkey_detector.spice
.include ../ip/gorkey_margin.spice
.include ../ip/gorkey_regulator.spice
.include ../ip/gorkey_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the macro rails come from the power block's headers
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}
vref refsup 0 {vdd}

* reference current, 10 uA from a pMOS mirror with compliance to vdd
iset refdiode 0 10u
xref1 refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xref2 iref refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
cref refdiode refsup 1p

* controls through kit buffers, read timing
* pd falls at 0.1 us and rstn rises with the clk edge at 1.5 us. Pair 1
* (25 mV) starts at 0.5 us and pair 2 (50 mV) at 2.5 us. In each pair az
* falls 1 us in, the second address comes at 1.5 us and the latch at 2 us.
vpd pdsource 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
xdrivepd pd pdsource bench 0 sg13g2_buf_2
vclk clksource 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xdriveclk clk clksource bench 0 sg13g2_buf_2
vaz azsource 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0 2.5u 0 2.5001u {vdd} 3.5u {vdd} 3.5001u 0 4.5u 0 4.5001u {vdd})
xdriveaz az azsource bench 0 sg13g2_buf_2
vmsel mselsource 0 pwl(0 0 2.5u 0 2.5001u {vdd})
xdrivemsel msel mselsource bench 0 sg13g2_buf_2

* addresses for the decoder load, a new cell on every falling clk edge
va0 a0source 0 pulse(0 {vdd} 1u 0.1n 0.1n 1u 2u)
va1 a1source 0 pulse(0 {vdd} 2u 0.1n 0.1n 2u 4u)
xdrivea0 a0 a0source bench 0 sg13g2_buf_2
xdrivea1 a1 a1source bench 0 sg13g2_buf_2
xdrivea4 a4 a0source bench 0 sg13g2_buf_2
xdrivea5 a5 a1source bench 0 sg13g2_buf_2

* blocks under test, fed and loaded as in the macro
xpower vdd 0 pd clk vdda vddd bitn flagn bit flag rstn gorkey_power
xmargin vdda vddd 0 iref pd msel vmh vml vbn vbp vbpd gorkey_margin
xphase vddd 0 vbn az az1 az2 az3 msw strobe lat gorkey_phase
xextractor vddd 0 vbpd aout az1 az2 az3 strobe lat rstn bitn gorkey_extractor
xdetector vddd 0 vbpd aout vmh vml az1 az2 az3 msw strobe lat rstn flagn gorkey_detector
xcolumns vddd 0 a0 a1 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 gorkey_array_decoder
xrows vddd 0 a4 a5 0 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15 gorkey_array_decoder
xbitload bitload bit bench 0 sg13g2_inv_1
xflagload flagload flag bench 0 sg13g2_inv_1

* aout from one array cell path, the array's source impedance
xcell vdda 0 gate vbp aout gorkey_regulator_cell
cwire aout 0 100f

* hold the cell at its own trip point
* Until 1.4 us a bench servo moves the gate until aout equals it, then
* holds it. This replaces an operating point search, which fails to
* converge on some dies at ss. Its 3 uA/V settles a die whose trip point
* sits 0.3 V from the start value, where 1 uA/V left one ss die 70 mV off.
vservoon servoon 0 pwl(0 1 1.4u 1 1.401u 0)
bservo 0 servo i = v(servoon) * 3u * (v(aout) - v(servo))
cservo servo 0 1p ic=0.6

* aout excursions, in volts at aout over the nominal cell gain of -9
* Each evaluation jumps above both thresholds, ramps down through them and
* back up. The falling and rising crossings bracket the chain delay, so
* their mean is the threshold. The excursions pass both thresholds down to a
* cell path gain of about 1.8, which a column gate with a short pMOS gave at
* ss and -40 C near 0.65 to 0.75 V.
vshape shape 0 pwl(0 0
+ 2u 0 2.001u 150m 2.02u 150m 2.23u -150m 2.44u 150m 2.5u 150m 2.501u 0
+ 4u 0 4.001u 280m 4.02u 280m 4.23u -280m 4.44u 280m 4.5u 280m)
bgate gatesource 0 v = v(servo) - v(shape) / 9
rgate gatesource gate 10k
cgate gate 0 20f

* Tighten the truncation error control, because ngspice's Newton solve can
* still run away where a release trigger of the phase line snaps
.option trtol=1

.control
save v(vdd) v(aout) v(gate) v(servo) v(vmh) v(vml) v(xdetector.outu3) v(xdetector.outd3)
tran 2n 4.5u 0 2n uic
let halfrail = v(vdd)[0] / 2

* held levels and margins
meas tran first1 find v(aout) at=1.99u
meas tran first2 find v(aout) at=3.99u
meas tran trip_v find v(servo) at=1.99u
meas tran high25 find v(vmh) at=2.4u
meas tran low25 find v(vml) at=2.4u
meas tran high50 find v(vmh) at=4.4u
meas tran low50 find v(vml) at=4.4u

* crossings of each chain
* The latch decides only once a pair, so read stage 3 ahead of it, at half
* the supply. At the latch reference level, 0.3 V lower, the ramp read both
* thresholds about 0.9 mV higher at ff, because stage 3 passes that level
* early on the way up and late on the way down.
meas tran up25a find v(aout) when v(xdetector.outu3)=$&halfrail rise=1 from=2.02u to=2.23u
meas tran up25b find v(aout) when v(xdetector.outu3)=$&halfrail fall=1 from=2.23u to=2.44u
meas tran down25a find v(aout) when v(xdetector.outd3)=$&halfrail rise=1 from=2.02u to=2.23u
meas tran down25b find v(aout) when v(xdetector.outd3)=$&halfrail fall=1 from=2.23u to=2.44u
meas tran up50a find v(aout) when v(xdetector.outu3)=$&halfrail rise=1 from=4.02u to=4.23u
meas tran up50b find v(aout) when v(xdetector.outu3)=$&halfrail fall=1 from=4.23u to=4.44u
meas tran down50a find v(aout) when v(xdetector.outd3)=$&halfrail rise=1 from=4.02u to=4.23u
meas tran down50b find v(aout) when v(xdetector.outd3)=$&halfrail fall=1 from=4.23u to=4.44u

* thresholds against the nominal margins
let thr_up25_mv = 1e3 * ((up25a + up25b) / 2 - first1)
let thr_dn25_mv = 1e3 * ((down25a + down25b) / 2 - first1)
let thr_up50_mv = 1e3 * ((up50a + up50b) / 2 - first2)
let thr_dn50_mv = 1e3 * ((down50a + down50b) / 2 - first2)
let margin25_mv = 1e3 * (high25 - low25)
let margin50_mv = 1e3 * (high50 - low50)
let errors = vector(4)
let errors[0] = abs(thr_up25_mv - 25) / 25 * 100
let errors[1] = abs(thr_dn25_mv + 25) / 25 * 100
let errors[2] = abs(thr_up50_mv - 50) / 50 * 100
let errors[3] = abs(thr_dn50_mv + 50) / 50 * 100
let error_pct = vecmax(errors)
echo "trip_v = $&trip_v"
echo "thr_up25_mv = $&thr_up25_mv"
echo "thr_dn25_mv = $&thr_dn25_mv"
echo "thr_up50_mv = $&thr_up50_mv"
echo "thr_dn50_mv = $&thr_dn50_mv"
echo "margin25_mv = $&margin25_mv"
echo "margin50_mv = $&margin50_mv"
echo "error_pct = $&error_pct"
.endc
.end

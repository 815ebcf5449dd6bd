* gorkey flag with the reference pin open
.include ../ip/gorkey.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the macro and the bench logic apart
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* controls through kit buffers, read timing
* pd falls at 0.2 us and rstn rises with the clk edge at 1.5 us. Three pairs
* follow, with their latches at 3.5, 5.5 and 7.5 us.
vpd pdsource 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
xdrivepd pd pdsource bench 0 sg13g2_buf_2
vclk clksource 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xdriveclk clk clksource bench 0 sg13g2_buf_2
vaz azsource 0 pwl(0 {vdd} 2.5u {vdd} 2.5001u 0 3.5u 0 3.5001u {vdd} 4.5u {vdd} 4.5001u 0 5.5u 0 5.5001u {vdd}
+ 6.5u {vdd} 6.5001u 0 7.5u 0 7.5001u {vdd})
xdriveaz az azsource bench 0 sg13g2_buf_2
xdrivemsel msel bench bench 0 sg13g2_buf_2

* addresses, a new cell on every falling clk edge
va0 a0source 0 pulse(0 {vdd} 2u 0.1n 0.1n 1u 2u)
xdrivea0 a0 a0source bench 0 sg13g2_buf_2
va1 a1source 0 pulse(0 {vdd} 3u 0.1n 0.1n 2u 4u)
xdrivea1 a1 a1source bench 0 sg13g2_buf_2
xdrivea2 a2 0 bench 0 sg13g2_buf_2
xdrivea3 a3 bench bench 0 sg13g2_buf_2
xdrivea4 a4 0 bench 0 sg13g2_buf_2
xdrivea5 a5 bench bench 0 sg13g2_buf_2
xdrivea6 a6 0 bench 0 sg13g2_buf_2
xdrivea7 a7 bench bench 0 sg13g2_buf_2

* macro with iref open, kit inputs as the loads on bit and flag
xdut vdd 0 pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn gorkey
xloadbit bitload bit bench 0 sg13g2_inv_1
xloadflag flagload flag bench 0 sg13g2_inv_1

* Tighten the truncation error control, because ngspice's Newton solve can
* still run away where a release trigger of the phase line snaps
.option trtol=1

.control
save v(vdd) v(flag) v(bit) v(rstn) v(xdut.vbpd) v(xdut.vddd) v(xdut.lat)
tran 5n 7.6u 0 20n uic
let halfrail = v(vdd)[0] / 2

* read the flag pin once in reset and after each latch
meas tran flag0 find v(flag) at=2.4u
meas tran flag1 find v(flag) at=3.6u
meas tran flag2 find v(flag) at=5.6u
meas tran flag3 find v(flag) at=7.6u
let flag_valid_count = (flag0 lt halfrail) + (flag1 lt halfrail) + (flag2 lt halfrail) + (flag3 lt halfrail)
meas tran vbpd_v find v(xdut.vbpd) at=7.6u
meas tran vddd_v find v(xdut.vddd) at=7.6u
meas tran lat_max max v(xdut.lat) from=2.4u to=7.6u
let vbpd_mv = 1e3 * vbpd_v
let vddd_mv = 1e3 * vddd_v
let lat_peak_mv = 1e3 * lat_max
echo "flag_valid_count = $&flag_valid_count"
echo "vbpd_mv = $&vbpd_mv"
echo "vddd_mv = $&vddd_mv"
echo "lat_peak_mv = $&lat_peak_mv"
.endc
.end

* gorkey sequencer through d_cosim, one pair
.include cosim_header.spice

* supplies
vsupply vdd 0 {vdd}

* clock, reset and gateway from bench sources
* rstn rises 2 ns after the rising edge at 1.5 us. The gateway presents the pair
* 0x5a, 0xa5 in reset and withdraws it after the edge at 2.5 us, which sees it taken.
vclk clk 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u)
vrstn rstn 0 pwl(0 0 1.502u 0 1.5021u {vdd})
vvalid valid 0 pwl(0 0 1.0u 0 1.0001u {vdd} 2.6u {vdd} 2.6001u 0)
vmargin margin 0 {vdd}
vresponse response 0 {vdd}
vflag flag 0 0
vhigh high 0 {vdd}
vlow low 0 0

* bridge the inputs
.model into adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
abridge [clk rstn high low valid margin response flag]
+ [dclk drstn dhigh dlow dvalid dmargin dresponse dflag] into

* run the sequencer in Icarus
* Inputs and outputs follow the module's port order, each vector from its top
* bit down. pair_first is tied to 0x5a and pair_second to 0xa5.
.model sequencer d_cosim simulation="ivlng" sim_args=["gorkey_sequencer.vvp"]
asequencer [dclk drstn
+ dlow dhigh dlow dhigh dhigh dlow dhigh dlow
+ dhigh dlow dhigh dlow dlow dhigh dlow dhigh
+ dvalid dmargin dresponse dflag]
+ [dtaken dstrobe dbit dflagout da7 da6 da5 da4 da3 da2 da1 da0 daz dmsel] sequencer

* bridge the outputs with 0.1 ns edges
.model out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.1n t_fall=0.1n)
adac [da7 da6 da5 da4 da3 da2 da1 da0 daz dmsel dtaken dstrobe dbit dflagout]
+ [sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0 saz smsel taken strobe bit flagout] out

* drive the macro pins through kit buffers into the pin load
xbuf7 a7 sa7 vdd 0 sg13g2_buf_4
xbuf6 a6 sa6 vdd 0 sg13g2_buf_4
xbuf5 a5 sa5 vdd 0 sg13g2_buf_4
xbuf4 a4 sa4 vdd 0 sg13g2_buf_4
xbuf3 a3 sa3 vdd 0 sg13g2_buf_4
xbuf2 a2 sa2 vdd 0 sg13g2_buf_4
xbuf1 a1 sa1 vdd 0 sg13g2_buf_4
xbuf0 a0 sa0 vdd 0 sg13g2_buf_4
xbufaz az saz vdd 0 sg13g2_buf_4
xbufmsel msel smsel vdd 0 sg13g2_buf_4
cload7 a7 0 20f
cload6 a6 0 20f
cload5 a5 0 20f
cload4 a4 0 20f
cload3 a3 0 20f
cload2 a2 0 20f
cload1 a1 0 20f
cload0 a0 0 20f
cloadaz az 0 20f
cloadmsel msel 0 20f

.control
tran 0.5n 6u

* time the pair at the pins from the rstn edge at 1.5 us
meas tran taken_us when v(taken)=0.6 rise=1
meas tran first_address_us when v(a6)=0.6 rise=1
meas tran az_fall_us when v(az)=0.6 fall=1
meas tran second_address_us when v(a7)=0.6 rise=1
meas tran az_rise_us when v(az)=0.6 rise=1 td=3u
meas tran strobe_us when v(strobe)=0.6 rise=1
meas tran a6_rise_ns trig v(a6) val=0.12 rise=1 targ v(a6) val=1.08 rise=1
meas tran az_reset_v find v(az) at=1u
meas tran msel_v find v(msel) at=3u
meas tran taken_after_v find v(taken) at=5u
meas tran pair_bit_v find v(bit) at=5.2u
let taken_us = taken_us * 1e6
let first_address_us = first_address_us * 1e6
let az_fall_us = az_fall_us * 1e6
let second_address_us = second_address_us * 1e6
let az_rise_us = az_rise_us * 1e6
let strobe_us = strobe_us * 1e6
let a6_rise_ns = a6_rise_ns * 1e9
print taken_us first_address_us az_fall_us second_address_us az_rise_us strobe_us a6_rise_ns az_reset_v msel_v taken_after_v pair_bit_v
.endc
.end

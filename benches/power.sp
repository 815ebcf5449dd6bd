* gorkey power block

.include ../ip/gorkey_power.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply, with the block current sensed apart from the bench drivers
vsupply vdd 0 {vdd}
vsense vdd vblock 0

* Power-down falls 2 ns after a clock edge, rises, then falls 2 ns before one
vpdraw pdraw 0 pwl(0 {vdd} 1.502u {vdd} 1.5021u 0 4.6u 0 4.6001u {vdd} 7.498u {vdd} 7.4981u 0)
xpdbuffer pd pdraw vdd 0 sg13g2_buf_1
vclkraw clkraw 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xclkbuffer clk clkraw vdd 0 sg13g2_buf_1

* Comparator outputs on the switched rail, bit 1 and flag 0 while powered
vbitsource bitsource 0 {vdd}
xbitdriver bitn bitsource vddd 0 sg13g2_inv_1
vflagsource flagsource 0 0
xflagdriver flagn flagsource vddd 0 sg13g2_inv_1

* Block under test
xdut vblock 0 pd clk vdda vddd bitn flagn bit flag rstn gorkey_power

* Full-load rails and the sequencer inputs
ranalog vdda 0 {vdd/200u}
rdigital vddd 0 {vdd/400u}
xbitload bitload bit vdd 0 sg13g2_inv_1
xflagload flagload flag vdd 0 sg13g2_inv_1
xrstload rstload rstn vdd 0 sg13g2_inv_1

.control
tran 1n 9u

* Find the power-down edges and the reset releases
let pdfall1 = -1
let pdfall2 = -1
let release1 = -1
let release2 = -1
meas tran pdfall1 when v(pd)=0.6 fall=1
meas tran pdfall2 when v(pd)=0.6 fall=2
meas tran release1 when v(rstn)=0.6 rise=1
meas tran release2 when v(rstn)=0.6 rise=2
let rstn_after_us = (release1 - pdfall1) * 1e6
let rstn_before_us = (release2 - pdfall2) * 1e6
echo "rstn_after_us = $&rstn_after_us"
echo "rstn_before_us = $&rstn_before_us"

* Check the rails 0.3 us after power-up
let wake = pdfall1 + 0.3u
meas tran vdda_wake find v(vdda) at=$&wake
meas tran vddd_wake find v(vddd) at=$&wake
meas tran vdda_final avg v(vdda) from=4.3u to=4.5u
meas tran vddd_final avg v(vddd) from=4.3u to=4.5u
meas tran vblock_final avg v(vblock) from=4.3u to=4.5u
let vdda_wake_pct = (vdda_final - vdda_wake) / vdda_final * 100
let vddd_wake_pct = (vddd_final - vddd_wake) / vddd_final * 100
echo "vdda_wake = $&vdda_wake"
echo "vddd_wake = $&vddd_wake"
echo "vdda_wake_pct = $&vdda_wake_pct"
echo "vddd_wake_pct = $&vddd_wake_pct"

* Header drops at full load
let drop_a_mv = (vblock_final - vdda_final) * 1000
let drop_d_mv = (vblock_final - vddd_final) * 1000
echo "drop_a_mv = $&drop_a_mv"
echo "drop_d_mv = $&drop_d_mv"

* Own current while powered, loads excluded
meas tran idd_on avg i(vsense) from=4.3u to=4.5u
let idd_on_ua = (idd_on - (vdda_final * 200u + vddd_final * 400u) / vblock_final) * 1e6
echo "idd_on_ua = $&idd_on_ua"

* Outputs powered and powered down
meas tran bit_on find v(bit) at=4.4u
meas tran flag_on find v(flag) at=4.4u
meas tran bit_pd find v(bit) at=7.4u
meas tran flag_pd find v(flag) at=7.4u
echo "bit_on = $&bit_on"
echo "flag_on = $&flag_on"
echo "bit_pd = $&bit_pd"
echo "flag_pd = $&flag_pd"

* Count each wake in which bit leaves 0 or flag leaves 1 between pd falling and rstn rising
let early1 = pdfall1 + 1n
let late1 = release1 - 1n
let early2 = pdfall2 + 1n
let late2 = release2 - 1n
meas tran bit_wake1 max v(bit) from=$&early1 to=$&late1
meas tran flag_wake1 min v(flag) from=$&early1 to=$&late1
meas tran bit_wake2 max v(bit) from=$&early2 to=$&late2
meas tran flag_wake2 min v(flag) from=$&early2 to=$&late2
let half = vblock_final / 2
let outputs_before_rstn = (bit_wake1 gt half) + (bit_wake2 gt half) + (flag_wake1 lt half) + (flag_wake2 lt half)
echo "outputs_before_rstn = $&outputs_before_rstn"

* Power-down current once the rails have decayed
meas tran idd_pd avg i(vsense) from=6.8u to=7.4u
meas tran vdda_pd avg v(vdda) from=6.8u to=7.4u
meas tran vddd_pd avg v(vddd) from=6.8u to=7.4u
let idd_pd_ua = idd_pd * 1e6
let idd_headers_ua = (vdda_pd * 200u + vddd_pd * 400u) / vblock_final * 1e6
let idd_cells_ua = idd_pd_ua - idd_headers_ua
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_headers_ua = $&idd_headers_ua"
echo "idd_cells_ua = $&idd_cells_ua"
.endc

.end

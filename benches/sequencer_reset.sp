gorkey sequencer reset at wake, in kit cells on vddd
.include ../ip/gorkey_power.spice
.include ../tb/sequencer_transistor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply
vsupply vdd 0 {vdd}

* Power-down falls 2 ns after a rising clk edge, so rstn rises on the edge 2 us later
vpdraw pdraw 0 pwl(0 {vdd} 1.502u {vdd} 1.5021u 0)
xpdbuffer pd pdraw vdd 0 sg13g2_buf_1
vclkraw clkraw 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xclkbuffer clk clkraw vdd 0 sg13g2_buf_1

* Precharge vddd for the first 0.1 us, to 0 V or to what a short power-down leaves
vprecharge precharge 0 0
vhold hold 0 pwl(0 1 0.1u 1 0.1001u 0)
sprecharge vddd precharge hold 0 closed
.model closed sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* Comparator outputs on the switched rail, bit 1 and flag 0 while powered
xbitdriver bitn zero vddd 0 sg13g2_inv_1
xflagdriver flagn one vddd 0 sg13g2_inv_1

* Power block with the always-on reset synchroniser
xpower vdd 0 pd clk vdda vddd bitn flagn bit flag rstn gorkey_power

* Gateway ties on vddd, each the opposite of what reset holds: a pair of 0xff waits, margin 0, bit 1 and flag 0
xone one vddd 0 sg13g2_tiehi
xzero zero vddd 0 sg13g2_tielo
xsequencer a0 a1 a2 a3 a4 a5 a6 a7 clk rstn
+ one one one one one one one one one one one one one one one one
+ one pair_taken zero pair_strobe pair_bit pair_flag az msel one zero vddd 0 gorkey_sequencer

* Kit inputs as the loads on the sequencer outputs
xload0 load0 a0 vddd 0 sg13g2_inv_1
xload1 load1 a1 vddd 0 sg13g2_inv_1
xload2 load2 a2 vddd 0 sg13g2_inv_1
xload3 load3 a3 vddd 0 sg13g2_inv_1
xload4 load4 a4 vddd 0 sg13g2_inv_1
xload5 load5 a5 vddd 0 sg13g2_inv_1
xload6 load6 a6 vddd 0 sg13g2_inv_1
xload7 load7 a7 vddd 0 sg13g2_inv_1
xloadaz loadaz az vddd 0 sg13g2_inv_1
xloadmsel loadmsel msel vddd 0 sg13g2_inv_1
xloadtaken loadtaken pair_taken vddd 0 sg13g2_inv_1
xloadstrobe loadstrobe pair_strobe vddd 0 sg13g2_inv_1
xloadbit loadbit pair_bit vddd 0 sg13g2_inv_1
xloadflag loadflag pair_flag vddd 0 sg13g2_inv_1

.control
foreach start 0 0.4
  alter vprecharge dc=$start
  tran 1n 5u 0 10n

  * Time pd, the rail and rstn
  let rail = mean(v(vdd))
  let half = rail / 2
  let up = 0.9 * rail
  meas tran pd_fall when v(pd)=$&half fall=1
  meas tran vddd_up when v(vddd)=$&up rise=1
  meas tran release when v(rstn)=$&half rise=1
  meas tran taken when v(pair_taken)=$&half rise=1

  * Find each output's worst level between the rail coming up and rstn rising
  meas tran a0_worst max v(a0) from=$&vddd_up to=$&release
  meas tran a1_worst max v(a1) from=$&vddd_up to=$&release
  meas tran a2_worst max v(a2) from=$&vddd_up to=$&release
  meas tran a3_worst max v(a3) from=$&vddd_up to=$&release
  meas tran a4_worst max v(a4) from=$&vddd_up to=$&release
  meas tran a5_worst max v(a5) from=$&vddd_up to=$&release
  meas tran a6_worst max v(a6) from=$&vddd_up to=$&release
  meas tran a7_worst max v(a7) from=$&vddd_up to=$&release
  meas tran taken_worst max v(pair_taken) from=$&vddd_up to=$&release
  meas tran strobe_worst max v(pair_strobe) from=$&vddd_up to=$&release
  meas tran bit_worst max v(pair_bit) from=$&vddd_up to=$&release
  meas tran az_worst min v(az) from=$&vddd_up to=$&release
  meas tran msel_worst min v(msel) from=$&vddd_up to=$&release
  meas tran flag_worst min v(pair_flag) from=$&vddd_up to=$&release

  * Count the outputs that leave the outer quarter of the swing on their reset side
  let low = 0.25 * rail
  let high = 0.75 * rail
  let outputs_away = (a0_worst gt low) + (a1_worst gt low) + (a2_worst gt low) + (a3_worst gt low) + (a4_worst gt low) + (a5_worst gt low) + (a6_worst gt low) + (a7_worst gt low) + (taken_worst gt low) + (strobe_worst gt low) + (bit_worst gt low) + (az_worst lt high) + (msel_worst lt high) + (flag_worst lt high)
  let rstn_after_us = (release - pd_fall) * 1e6
  let vddd_up_us = (vddd_up - pd_fall) * 1e6
  let taken_after_rstn_us = (taken - release) * 1e6
  echo "sequencer reset with vddd starting at $start V"
  print outputs_away rstn_after_us vddd_up_us taken_after_rstn_us
end
.endc
.end

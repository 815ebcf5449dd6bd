gorkey regulator start-up
.include ../ip/gorkey.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies: the macro, the bench logic and the reference mirror apart
vsup vdd 0 {vdd}
vbench bench 0 {vdd}
vref refsup 0 {vdd}

* Reference current, a pMOS mirror with compliance to vdd; its gate is decoupled to keep the ideal sink from stalling the time step
iset refdiode 0 10u
xref1 refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xref2 refout refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
vpin refout iref 0
cref refdiode refsup 1p

* Inputs through kit buffers: pd falls at 1 us, clk running, one address held
vpd pd_in 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xdrive_pd pd pd_in bench 0 sg13g2_buf_2
vclk clk_in 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xdrive_clk clk clk_in bench 0 sg13g2_buf_2
xdrive_msel msel bench bench 0 sg13g2_buf_2
xdrive_a0 a0 bench bench 0 sg13g2_buf_2
xdrive_a1 a1 0 bench 0 sg13g2_buf_2
xdrive_a2 a2 bench bench 0 sg13g2_buf_2
xdrive_a3 a3 0 bench 0 sg13g2_buf_2
xdrive_a4 a4 0 bench 0 sg13g2_buf_2
xdrive_a5 a5 bench bench 0 sg13g2_buf_2
xdrive_a6 a6 0 bench 0 sg13g2_buf_2
xdrive_a7 a7 bench bench 0 sg13g2_buf_2

* Whole macro, held in autozero as the sequencer holds it in reset
xdrive_az az bench bench 0 sg13g2_buf_2
xdut vdd 0 pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn gorkey
xload_bit bit_load bit bench 0 sg13g2_inv_1
xload_flag flag_load flag bench 0 sg13g2_inv_1

.control
save v(xdut.vin) v(xdut.vdda) v(xdut.vddd)
tran 1n 5u 0 5n uic

* keep the start-up waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.vin) v(xdut.vdda) v(xdut.vddd)

meas tran vin_final_v find v(xdut.vin) at=5u
meas tran vdda_final_v find v(xdut.vdda) at=5u

* Find the last time that vin lies outside 2 mV of its final value
let after = time gt 1u
let outside = (abs(v(xdut.vin) - vin_final_v) gt 2m) * after
let settle_us = (vecmax(time * outside) - 1u) * 1e6
meas tran vdda_03_v find v(xdut.vdda) at=1.3u
echo "settle_us = $&settle_us"
.endc
.end

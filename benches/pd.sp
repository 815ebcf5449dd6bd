gorkey power-down current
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

* Inputs through kit buffers: pd high, clk running, az high, a mid-array address
xdrive_pd pd bench bench 0 sg13g2_buf_2
vclk clk_in 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xdrive_clk clk clk_in bench 0 sg13g2_buf_2
xdrive_az az bench bench 0 sg13g2_buf_2
xdrive_msel msel bench bench 0 sg13g2_buf_2
xdrive_a0 a0 bench bench 0 sg13g2_buf_2
xdrive_a1 a1 0 bench 0 sg13g2_buf_2
xdrive_a2 a2 bench bench 0 sg13g2_buf_2
xdrive_a3 a3 0 bench 0 sg13g2_buf_2
xdrive_a4 a4 0 bench 0 sg13g2_buf_2
xdrive_a5 a5 bench bench 0 sg13g2_buf_2
xdrive_a6 a6 0 bench 0 sg13g2_buf_2
xdrive_a7 a7 bench bench 0 sg13g2_buf_2

* Macro, with kit inputs as the loads on bit and flag
xdut vdd 0 pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn gorkey
xload_bit bit_load bit bench 0 sg13g2_inv_1
xload_flag flag_load flag bench 0 sg13g2_inv_1

.control
save vsup#branch vpin#branch v(iref) v(bit) v(flag) v(rstn) v(xdut.vdda) v(xdut.vddd)
tran 5n 20u 0 50n

* Average over the last half, after the rails have decayed
meas tran vdd_avg avg vsup#branch from=10u to=20u
meas tran iref_avg avg vpin#branch from=10u to=20u
meas tran iref_pin_v avg v(iref) from=10u to=20u
meas tran bit_v find v(bit) at=20u
meas tran flag_v find v(flag) at=20u
meas tran rstn_v find v(rstn) at=20u
meas tran vdda_v find v(xdut.vdda) at=20u
meas tran vddd_v find v(xdut.vddd) at=20u
let vdd_ua = -vdd_avg*1e6
let iref_ua = iref_avg*1e6
let idd_ua = vdd_ua + iref_ua
echo "vdd_ua = $&vdd_ua"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

gorkey aout settling
.include ../ip/gorkey.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the macro, the bench logic and the reference mirror apart
vsup vdd 0 {vdd}
vbench bench 0 {vdd}
vref refsup 0 {vdd}

* reference current, a pMOS mirror with compliance to vdd
* Its gate is decoupled to keep the ideal sink from stalling the time step.
iset refdiode 0 10u
xref1 refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xref2 refout refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
vpin refout iref 0
cref refdiode refsup 1p

* awake from the start, read clock running
xdrive_pd pd 0 bench 0 sg13g2_buf_2
vclk clk_in 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
xdrive_clk clk clk_in bench 0 sg13g2_buf_2
xdrive_msel msel bench bench 0 sg13g2_buf_2

* two runs, chosen by vmode
* The scan run (vmode 0) holds the chains in autozero and visits 16 cells,
* one in every row and every column, for 0.25 us each from 1.5 us. The step
* run (vmode 1) reads the highest of them in autozero, releases the chains
* at 1.5 us and moves to the lowest at 2 us, autozeroes on the lowest from
* 3.5 us, releases at 4.5 us and moves back to the highest at 5 us, so both
* steps land while the chains evaluate, as the second address of a pair.
vmode mode 0 0
vselect select 0 pwl(0 1 2u 1 2.001u 0 5u 0 5.001u 1)
vazstep azstep 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 3.5u 0 3.501u {vdd} 4.5u {vdd} 4.501u 0)
baz az_in 0 v = v(mode) * v(azstep) + (1 - v(mode)) * {vdd}
xdrive_az az az_in bench 0 sg13g2_buf_2

* scanned addresses, bit by bit
vscan0 scan0 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 2.00u 0 2.001u {vdd} 2.25u {vdd} 2.251u 0 2.50u 0 2.501u {vdd} 2.75u {vdd} 2.751u 0 3.00u 0 3.001u {vdd} 3.25u {vdd} 3.251u 0 3.50u 0 3.501u {vdd} 3.75u {vdd} 3.751u 0 4.00u 0 4.001u {vdd} 4.25u {vdd} 4.251u 0 4.50u 0 4.501u {vdd} 4.75u {vdd} 4.751u 0 5.00u 0 5.001u {vdd} 5.25u {vdd} 5.251u 0)
vscan1 scan1 0 pwl(0 {vdd} 2.00u {vdd} 2.001u 0 2.50u 0 2.501u {vdd} 3.00u {vdd} 3.001u 0 3.50u 0 3.501u {vdd} 4.00u {vdd} 4.001u 0 4.50u 0 4.501u {vdd} 5.00u {vdd} 5.001u 0)
vscan2 scan2 0 pwl(0 0 1.75u 0 1.751u {vdd} 2.00u {vdd} 2.001u 0 2.25u 0 2.251u {vdd} 2.75u {vdd} 2.751u 0 3.00u 0 3.001u {vdd} 3.25u {vdd} 3.251u 0 3.75u 0 3.751u {vdd} 4.00u {vdd} 4.001u 0 4.25u 0 4.251u {vdd} 4.75u {vdd} 4.751u 0 5.00u 0 5.001u {vdd} 5.25u {vdd} 5.251u 0)
vscan3 scan3 0 pwl(0 0 2.00u 0 2.001u {vdd} 2.75u {vdd} 2.751u 0 3.25u 0 3.251u {vdd} 4.00u {vdd} 4.001u 0 4.75u 0 4.751u {vdd} 5.25u {vdd} 5.251u 0)
vscan4 scan4 0 pwl(0 0 1.75u 0 1.751u {vdd} 2.00u {vdd} 2.001u 0 2.25u 0 2.251u {vdd} 2.50u {vdd} 2.501u 0 2.75u 0 2.751u {vdd} 3.00u {vdd} 3.001u 0 3.25u 0 3.251u {vdd} 3.50u {vdd} 3.501u 0 3.75u 0 3.751u {vdd} 4.00u {vdd} 4.001u 0 4.25u 0 4.251u {vdd} 4.50u {vdd} 4.501u 0 4.75u 0 4.751u {vdd} 5.00u {vdd} 5.001u 0 5.25u 0 5.251u {vdd})
vscan5 scan5 0 pwl(0 0 1.75u 0 1.751u {vdd} 2.25u {vdd} 2.251u 0 2.75u 0 2.751u {vdd} 3.25u {vdd} 3.251u 0 3.75u 0 3.751u {vdd} 4.25u {vdd} 4.251u 0 4.75u 0 4.751u {vdd} 5.25u {vdd} 5.251u 0)
vscan6 scan6 0 pwl(0 0 1.75u 0 1.751u {vdd} 2.75u {vdd} 2.751u 0 3.75u 0 3.751u {vdd} 4.75u {vdd} 4.751u 0)
vscan7 scan7 0 pwl(0 0 2.00u 0 2.001u {vdd} 2.25u {vdd} 2.251u 0 2.50u 0 2.501u {vdd} 2.75u {vdd} 2.751u 0 3.00u 0 3.001u {vdd} 3.25u {vdd} 3.251u 0 3.50u 0 3.501u {vdd} 4.00u {vdd} 4.001u 0 4.25u 0 4.251u {vdd} 4.50u {vdd} 4.501u 0 4.75u 0 4.751u {vdd} 5.00u {vdd} 5.001u 0 5.25u 0 5.251u {vdd})

* step addresses, set from the scan
vhigh0 high0 0 0
vlow0 low0 0 0
ba0 a0_in 0 v = v(mode) * (v(select) * v(high0) + (1 - v(select)) * v(low0)) + (1 - v(mode)) * v(scan0)
xdrive_a0 a0 a0_in bench 0 sg13g2_buf_2
vhigh1 high1 0 0
vlow1 low1 0 0
ba1 a1_in 0 v = v(mode) * (v(select) * v(high1) + (1 - v(select)) * v(low1)) + (1 - v(mode)) * v(scan1)
xdrive_a1 a1 a1_in bench 0 sg13g2_buf_2
vhigh2 high2 0 0
vlow2 low2 0 0
ba2 a2_in 0 v = v(mode) * (v(select) * v(high2) + (1 - v(select)) * v(low2)) + (1 - v(mode)) * v(scan2)
xdrive_a2 a2 a2_in bench 0 sg13g2_buf_2
vhigh3 high3 0 0
vlow3 low3 0 0
ba3 a3_in 0 v = v(mode) * (v(select) * v(high3) + (1 - v(select)) * v(low3)) + (1 - v(mode)) * v(scan3)
xdrive_a3 a3 a3_in bench 0 sg13g2_buf_2
vhigh4 high4 0 0
vlow4 low4 0 0
ba4 a4_in 0 v = v(mode) * (v(select) * v(high4) + (1 - v(select)) * v(low4)) + (1 - v(mode)) * v(scan4)
xdrive_a4 a4 a4_in bench 0 sg13g2_buf_2
vhigh5 high5 0 0
vlow5 low5 0 0
ba5 a5_in 0 v = v(mode) * (v(select) * v(high5) + (1 - v(select)) * v(low5)) + (1 - v(mode)) * v(scan5)
xdrive_a5 a5 a5_in bench 0 sg13g2_buf_2
vhigh6 high6 0 0
vlow6 low6 0 0
ba6 a6_in 0 v = v(mode) * (v(select) * v(high6) + (1 - v(select)) * v(low6)) + (1 - v(mode)) * v(scan6)
xdrive_a6 a6 a6_in bench 0 sg13g2_buf_2
vhigh7 high7 0 0
vlow7 low7 0 0
ba7 a7_in 0 v = v(mode) * (v(select) * v(high7) + (1 - v(select)) * v(low7)) + (1 - v(mode)) * v(scan7)
xdrive_a7 a7 a7_in bench 0 sg13g2_buf_2

* macro, its chains load aout
xdut vdd 0 pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn gorkey
xload_bit bit_load bit bench 0 sg13g2_inv_1
xload_flag flag_load flag bench 0 sg13g2_inv_1

.control
save v(vdd) v(xdut.aout)

* find the highest and lowest of the scanned cells
tran 2n 5.5u 0 10n
let outputs = vector(16)
let index = 0
while index < 16
  let when = 1.74e-6 + 0.25e-6 * index
  meas tran output find v(xdut.aout) at=$&when
  let outputs[$&index] = output
  let index = index + 1
end
let highest = 0
let lowest = 0
let index = 1
while index < 16
  if outputs[$&index] > outputs[$&highest]
    let highest = index
  end
  if outputs[$&index] < outputs[$&lowest]
    let lowest = index
  end
  let index = index + 1
end
let scan_high = outputs[$&highest]
let scan_low = outputs[$&lowest]
let supply = v(vdd)[0]
let scan_step = scan_high - scan_low
set scan_step = "$&scan_step"

* step between them with the chains evaluating
compose bits0 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose bits1 values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0
compose bits2 values 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0
compose bits3 values 0 0 1 1 1 0 0 1 1 1 0 0 0 1 1 0
compose bits4 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose bits5 values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
compose bits6 values 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0
compose bits7 values 0 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1
let level = supply * bits0[$&highest]
alter vhigh0 dc = $&level
let level = supply * bits0[$&lowest]
alter vlow0 dc = $&level
let level = supply * bits1[$&highest]
alter vhigh1 dc = $&level
let level = supply * bits1[$&lowest]
alter vlow1 dc = $&level
let level = supply * bits2[$&highest]
alter vhigh2 dc = $&level
let level = supply * bits2[$&lowest]
alter vlow2 dc = $&level
let level = supply * bits3[$&highest]
alter vhigh3 dc = $&level
let level = supply * bits3[$&lowest]
alter vlow3 dc = $&level
let level = supply * bits4[$&highest]
alter vhigh4 dc = $&level
let level = supply * bits4[$&lowest]
alter vlow4 dc = $&level
let level = supply * bits5[$&highest]
alter vhigh5 dc = $&level
let level = supply * bits5[$&lowest]
alter vlow5 dc = $&level
let level = supply * bits6[$&highest]
alter vhigh6 dc = $&level
let level = supply * bits6[$&lowest]
alter vlow6 dc = $&level
let level = supply * bits7[$&highest]
alter vhigh7 dc = $&level
let level = supply * bits7[$&lowest]
alter vlow7 dc = $&level
alter vmode dc = 1

* Tighten the truncation error control for the run in which the chains decide,
* as in the read bench, because ngspice's solution can turn to NaN at a
* comparator decision and never recover
option trtol=1
tran 2n 6.5u 0 10n

* compare 0.4 us after each step with the value 1.45 us after it, over 10 time constants at ss
meas tran early_down find v(xdut.aout) at=2.4u
meas tran late_down find v(xdut.aout) at=3.45u
meas tran early_up find v(xdut.aout) at=5.4u
meas tran late_up find v(xdut.aout) at=6.45u
let step_mv = 1e3 * (late_up - late_down)
let scan_step_mv = 1e3 * $scan_step
let errors = vector(2)
let errors[0] = abs(early_down - late_down)
let errors[1] = abs(early_up - late_up)
let settle_err_mv = 1e3 * vecmax(errors)
echo "step_mv = $&step_mv"
echo "scan_step_mv = $&scan_step_mv"
echo "settle_err_mv = $&settle_err_mv"
.endc
.end

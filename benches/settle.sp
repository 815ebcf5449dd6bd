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

* wake at 0.1 us, read clock running
vpd pd_in 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
xdrive_pd pd pd_in bench 0 sg13g2_buf_2
vclk clk_in 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xdrive_msel msel bench bench 0 sg13g2_buf_2

* two runs, chosen by vmode
* The scan run (vmode 0) holds the chains in autozero and visits the 16
* cells on the diagonal for 1.5 us each from 1.5 us, more than five time
* constants at the slowest level, so each visit gives that cell's own
* settling. The step run (vmode 1) moves from the scanned cell farthest
* from the slowest one into the slowest, once at 3 us in autozero, as a
* first address, and once at 7 us after release at 6.5 us, as a second.
vmode mode 0 0
vselect select 0 pwl(0 0 3u 0 3.0001u 1 6u 1 6.0001u 0 7u 0 7.0001u 1)
vazstep azstep 0 pwl(0 {vdd} 6.5u {vdd} 6.5001u 0)
baz az_in 0 v = v(mode) * v(azstep) + (1 - v(mode)) * {vdd}
xdrive_az az az_in bench 0 sg13g2_buf_2

* scanned addresses, row and column alike
vscan0 scan0 0 pulse(0 {vdd} 3u 0.1n 0.1n 1.499u 3u)
vscan1 scan1 0 pulse(0 {vdd} 4.5u 0.1n 0.1n 2.999u 6u)
vscan2 scan2 0 pulse(0 {vdd} 7.5u 0.1n 0.1n 5.999u 12u)
vscan3 scan3 0 pulse(0 {vdd} 13.5u 0.1n 0.1n 11.999u 24u)

* step addresses, set from the scan
vfrom0 from0 0 0
vto0 to0 0 0
ba0 a0_in 0 v = v(mode) * (v(select) * v(to0) + (1 - v(select)) * v(from0)) + (1 - v(mode)) * v(scan0)
xdrive_a0 a0 a0_in bench 0 sg13g2_buf_2
vfrom1 from1 0 0
vto1 to1 0 0
ba1 a1_in 0 v = v(mode) * (v(select) * v(to1) + (1 - v(select)) * v(from1)) + (1 - v(mode)) * v(scan1)
xdrive_a1 a1 a1_in bench 0 sg13g2_buf_2
vfrom2 from2 0 0
vto2 to2 0 0
ba2 a2_in 0 v = v(mode) * (v(select) * v(to2) + (1 - v(select)) * v(from2)) + (1 - v(mode)) * v(scan2)
xdrive_a2 a2 a2_in bench 0 sg13g2_buf_2
vfrom3 from3 0 0
vto3 to3 0 0
ba3 a3_in 0 v = v(mode) * (v(select) * v(to3) + (1 - v(select)) * v(from3)) + (1 - v(mode)) * v(scan3)
xdrive_a3 a3 a3_in bench 0 sg13g2_buf_2
vfrom4 from4 0 0
vto4 to4 0 0
ba4 a4_in 0 v = v(mode) * (v(select) * v(to4) + (1 - v(select)) * v(from4)) + (1 - v(mode)) * v(scan0)
xdrive_a4 a4 a4_in bench 0 sg13g2_buf_2
vfrom5 from5 0 0
vto5 to5 0 0
ba5 a5_in 0 v = v(mode) * (v(select) * v(to5) + (1 - v(select)) * v(from5)) + (1 - v(mode)) * v(scan1)
xdrive_a5 a5 a5_in bench 0 sg13g2_buf_2
vfrom6 from6 0 0
vto6 to6 0 0
ba6 a6_in 0 v = v(mode) * (v(select) * v(to6) + (1 - v(select)) * v(from6)) + (1 - v(mode)) * v(scan2)
xdrive_a6 a6 a6_in bench 0 sg13g2_buf_2
vfrom7 from7 0 0
vto7 to7 0 0
ba7 a7_in 0 v = v(mode) * (v(select) * v(to7) + (1 - v(select)) * v(from7)) + (1 - v(mode)) * v(scan3)
xdrive_a7 a7 a7_in bench 0 sg13g2_buf_2

* macro, its chains load aout
xdut vdd 0 pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn gorkey
xload_bit bit_load bit bench 0 sg13g2_inv_1
xload_flag flag_load flag bench 0 sg13g2_inv_1

* Tighten the truncation error control, because ngspice's Newton solve can
* still run away where a release trigger of the phase line snaps
.option trtol=1

.control
save v(vdd) v(xdut.aout)

* time each scanned cell
* A cell's residue is its distance from its final value 0.4 us after it is
* selected, over the step it took. Steps under 10 mV say too little and
* are passed over.
tran 2n 25.5u 0 20n uic
let residues = vector(16)
let finals = vector(16)
let index = 0
while index < 16
  let enter = 1.5e-6 + 1.5e-6 * index
  let early = enter + 0.4e-6
  let late = enter + 1.49e-6
  let before = enter - 0.01e-6
  meas tran start find v(xdut.aout) at=$&before
  meas tran sample find v(xdut.aout) at=$&early
  meas tran final find v(xdut.aout) at=$&late
  let finals[$&index] = final
  let residues[$&index] = 0
  if abs(final - start) > 10e-3
    let residues[$&index] = abs(sample - final) / abs(final - start)
  end
  let residue = residues[$&index]
  echo "settle: cell $&index at $&final V, residue $&residue"
  let index = index + 1
end

* pick the slowest cell and the cell farthest from it
let slowest = 0
let index = 1
while index < 16
  if residues[$&index] > residues[$&slowest]
    let slowest = index
  end
  let index = index + 1
end
let farthest = 0
let index = 1
while index < 16
  if abs(finals[$&index] - finals[$&slowest]) > abs(finals[$&farthest] - finals[$&slowest])
    let farthest = index
  end
  let index = index + 1
end
let slowest_residue = residues[$&slowest]
let slowest_tau_us = 0.4 / ln(1 / slowest_residue)
let slowest_level_v = finals[$&slowest]
let supply = v(vdd)[0]
echo "slowest_cell = $&slowest"
echo "slowest_level_v = $&slowest_level_v"
echo "slowest_tau_us = $&slowest_tau_us"

* set the step from the farthest cell into the slowest
let bit = 0
while bit < 4
  let weight = 2 ^ bit
  let from_level = supply * (floor(farthest / weight) % 2)
  let to_level = supply * (floor(slowest / weight) % 2)
  let high_bit = bit + 4
  alter vfrom$&bit dc = $&from_level
  alter vto$&bit dc = $&to_level
  alter vfrom$&high_bit dc = $&from_level
  alter vto$&high_bit dc = $&to_level
  let bit = bit + 1
end
alter vmode dc = 1
tran 2n 7.5u 0 20n uic

* compare 0.4 us after each step with the value held 2.9 us in autozero
meas tran early_autozero find v(xdut.aout) at=3.4u
meas tran held find v(xdut.aout) at=5.9u
meas tran origin find v(xdut.aout) at=2.99u
meas tran early_evaluate find v(xdut.aout) at=7.4u
let step_mv = 1e3 * (held - origin)
let errors = vector(2)
let errors[0] = abs(early_autozero - held)
let errors[1] = abs(early_evaluate - held)
let autozero_err_mv = 1e3 * errors[0]
let evaluate_err_mv = 1e3 * errors[1]
let settle_err_mv = 1e3 * vecmax(errors)
echo "step_mv = $&step_mv"
echo "autozero_err_mv = $&autozero_err_mv"
echo "evaluate_err_mv = $&evaluate_err_mv"
echo "settle_err_mv = $&settle_err_mv"
rusage all
.endc
.end

* gorkey extractor residual offset
.include ../ip/gorkey_power.spice
.include ../ip/gorkey_margin.spice
.include ../ip/gorkey_phase.spice
.include ../ip/gorkey_extractor.spice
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
* pd falls at 0.2 us, so rstn rises with the clk edge at 1.5 us. az falls
* with the clk edge at 2.5 us, aout takes its second level at 3 us and the
* bit is latched when az rises at 3.5 us.
vpd pdsource 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
xdrivepd pd pdsource bench 0 sg13g2_buf_2
vclk clksource 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.5u 1u)
xdriveclk clk clksource bench 0 sg13g2_buf_2
vaz azsource 0 pwl(0 {vdd} 2.5u {vdd} 2.5001u 0 3.5u 0 3.5001u {vdd})
xdriveaz az azsource bench 0 sg13g2_buf_2
xdrivemsel msel 0 bench 0 sg13g2_buf_2

* blocks, the extractor with its own bias, phase block and vddd header
xpower vdd 0 pd clk vdda vddd bitn flagn bit flag rstn gorkey_power
xmargin vdda vddd 0 iref pd msel vmh vml vbn vbp vbpd gorkey_margin
xphase vddd 0 vbn az az1 az2 az3 msw strobe lat gorkey_phase
xextractor vddd 0 vbpd aout az1 az2 az3 strobe lat rstn bitn gorkey_extractor
xflagtie flagn 0 bench 0 sg13g2_buf_1
xbitload bitload bit bench 0 sg13g2_inv_1

* aout, held, then stepped by vstep at 3 us
* The source resistance is the array's.
vlevel level 0 0.6
vstep stepsize 0 0
vunit unit 0 pwl(0 0 3u 0 3.001u 1)
baout aoutsource 0 v = v(level) + v(stepsize) * v(unit)
raout aoutsource aout 100k
cwire aout 0 100f

* Tighten the truncation error control, because ngspice's Newton solve can
* still run away where a release trigger of the phase line snaps
.option trtol=1

.control
save v(vdd) v(aout) v(bit) v(bitn)

* bisect on the step, one autozero and evaluate cycle each
* bitn is read after the latch and its flop. The step is latched as the second
* address of a pair would be, so the figure is the static offset at read
* timing. A ramp through the threshold reads the chain's recovery from
* saturation as well, which differs between the two directions, so no ramp is
* used. Values are kept in shell variables because every run opens a new plot.
set lower = -4m
set upper = 4m
repeat 9
  let next = ($lower + $upper) / 2
  set middle = "$&next"
  alter vstep dc = $middle
  tran 2n 3.6u 0 2n uic
  meas tran bitn_v find v(bitn) at=3.6u
  if bitn_v < v(vdd)[0] / 2
    set upper = $middle
  else
    set lower = $middle
  end
end
let signed_mv = 1e3 * ($lower + $upper) / 2
let offset_mv = abs(signed_mv)
let offset_sign = 2 * (signed_mv ge 0) - 1
echo "offset_mv = $&offset_mv"
echo "offset_sign = $&offset_sign"
.endc
.end

* gorkey regulator loop stability

.include ../ip/gorkey_margin.spice
.include ../ip/gorkey_regulator.spice
.include ../ip/gorkey_array.spice


* supplies
vdd vdd 0 {vdd}
vdda vdda 0 dc {vdd} ac 0
vddd vddd 0 {vdd}

* reference mirror from vdd
iset gset 0 10u
xmset gset gset vdd vdd sg13_lv_pmos w=10u l=4u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmout iref gset vdd vdd sg13_lv_pmos w=10u l=4u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* bias
xmargin vdda vddd 0 iref 0 0 vmh vml vbn vbp vbpd gorkey_margin

* regulator with voltage and current probes between out and sense
xdut vdda 0 vbn vbp out sense gorkey_regulator_core
vprobe sense out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* array load on the driven side, one cell selected
xarray vdda vddd 0 out vbp vddd 0 vddd 0 0 vddd 0 vddd aout gorkey_array
* wire estimate on vin
cwire out 0 50f

* row loads on vbp, 16 unit gates
crow vbp 0 300f

.control
op
let vin_v = v(out)
echo "vin_v = $&vin_v"

* find the input pair's saturation margin, the smaller of the two devices
let margin_sense = @n.xdut.xin1.nsg13_lv_nmos[vds] - @n.xdut.xin1.nsg13_lv_nmos[vdss]
let margin_rep = @n.xdut.xin2.nsg13_lv_nmos[vds] - @n.xdut.xin2.nsg13_lv_nmos[vdss]
let pair_vds_margin_mv = 1000*min(margin_sense, margin_rep)
let offset_mv = 1000*(v(xdut.rep) - v(out))
echo "pair_vds_margin_mv = $&pair_vds_margin_mv"
echo "offset_mv = $&offset_mv"

* inject a voltage, then a current
ac dec 40 1k 10g
let vx1 = v(out)
let iv1 = i(vprobe)
let rep_ac = mag(v(xdut.rep)/v(sense))
let replica_gain = rep_ac[0]
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let vx2 = v(out)
let iv2 = i(vprobe)

* solve the probe point for the driver gain, both impedances and the loop gain
* The sense side is a pure load, so the driver is taken as a controlled
* source behind its output impedance.
let va1 = ac1.vx1 + 1
let zin = -va1/ac1.iv1
let drive = (ac1.vx1*(iv2 + 1) - ac1.iv1*vx2)/(va1*(iv2 + 1) - ac1.iv1*vx2)
let zout = -vx2*(drive - 1)/(iv2 + 1)
let loop = -drive*zin/(zin + zout)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_dc_db = loop_db[0]

* keep the loop response for the datasheet
wrdata loop.txt loop_db loop_deg

* find the replica output pole
let rep_db = db(ac1.rep_ac/ac1.replica_gain)
meas ac replica_pole_hz when rep_db=-3 fall=1

* find crossover and phase margin
meas ac cross when loop_db=0 fall=1
meas ac cross_deg find loop_deg when loop_db=0 fall=1
let crossover_hz = cross
let pm_deg = 180 + cross_deg

* find the gain margin
* Where the phase never reaches -180, the margin is taken at the phase minimum
* above crossover, which understates it.
let above = real(frequency) gt cross
let deg_above = loop_deg*above + 1000*(1 - above)
let deg_low = vecmin(deg_above)
let at_low = deg_above le deg_low
let gm_db = -vecmax(loop_db*at_low - 1000*(1 - at_low))
if deg_low < -180
  meas ac f180 when loop_deg=-180 cross=1
  meas ac db180 find loop_db when loop_deg=-180 cross=1
  let gm_db = -db180
end

echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "crossover_hz = $&crossover_hz"
echo "replica_gain = $&ac1.replica_gain"

* refer the amplifier offset to the replica's own trip point
let trip_error_mv = -op1.offset_mv/(1 + ac1.replica_gain)
echo "trip_error_mv = $&trip_error_mv"
echo "loop_dc_db = $&loop_dc_db"

* measure the vin response to vdda with the loop closed
alter iprobe acmag=0
alter vdda acmag=1
ac dec 10 100k 10meg
meas ac vin_vdda_db find vdb(out) at=1meg
.endc
.end

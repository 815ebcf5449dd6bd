* gorkey top
.subckt gorkey vdd vss pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn
xpower vdd vss pd clk vdda vddd bitn flagn bit flag rstn gorkey_power
xmargin vdda vddd vss iref pd msel vmh vml vbn vbp vbpd gorkey_margin
xregulator vdda vss vbn vbp vin gorkey_regulator
xarray vdda vddd vss vin vbp a0 a1 a2 a3 a4 a5 a6 a7 aout gorkey_array
xphase vddd vss vbn az az1 az2 az3 msw strobe lat gorkey_phase
xextractor vddd vss vbpd aout az1 az2 az3 strobe lat rstn bitn gorkey_extractor
xdetector vddd vss vbpd aout vmh vml az1 az2 az3 msw strobe lat rstn flagn gorkey_detector
.ends gorkey

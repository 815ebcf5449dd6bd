# gorkey plot test rows, made up in the layout of a signoff limits file
kind = "models"

[[spec]]
name = "flag_threshold"
figure = "threshold.error_pct"
max = 25
unit = "%"

[[spec]]
name = "reread_flips"
figure = "read.flips"
max = 1
unit = "bits"

[[spec]]
name = "loop_phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_hamming"
figure = "dies.mean_hd"
min = 0.45
max = 0.55
stretch = true

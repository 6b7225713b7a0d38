kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "fast_hot_low"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "unused"
process = "ss"
vdd     = 1.08
temp    = -40

[[spec]]
name   = "opamp_pm"
figure = "opamp_loop.pm_deg"
min    = 50

[[spec]]
name   = "bias_accuracy"
figure = "bias_blk.ib_err_pct"
max    = 5

# Test limits for the wire load report
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { res_factor = 1.00, cap_factor = 1.00, wire_ff = 0.15, vt_sigma_mv = 25 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { res_factor = 1.15, cap_factor = 1.10, wire_ff = 0.15, vt_sigma_mv = 25 }

[[spec]]
name = "speed"
figure = "blk.f_ghz"
min = 3.0
unit = "GHz"
about = "a min row"

[[spec]]
name = "delay"
figure = "blk.delay_ps"
max = 20
unit = "ps"
corners = ["tt"]
reason = "tt alone"
about = "a max row"

[[spec]]
name = "checks"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "a row of a bench with no corner"

[[spec]]
name = "lock"
figure = "tworun.lock_drift_ps"
max = 8
unit = "ps"
corners = ["tt"]
about = "a row that the whole loop prints"

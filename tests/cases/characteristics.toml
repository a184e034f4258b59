[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_105C_1v71"
process = "ss"
vdd = 1.71
temp = 105

[[corner]]
name = "ff_n40C_1v89"
process = "ff"
vdd = 1.89
temp = -40

[[cell]]
name = "vco_reg"
layout = "build/layout/vco_reg.mag"

[[bench]]
name = "blocks"
command = "python3 benches/blocks.py blocks"
cell = ["bias", "vco_reg", "vco_core"]

[[bench]]
name = "loop"
command = "python3 benches/blocks.py loop"
cell = ["bias", "vco_reg", "vco_core", "divider"]

[[bench]]
name = "divider_recovery"
deck = "benches/divider_recovery.sp"
cell = ["divider"]

[[spec]]
name = "ring_low"
figure = "blocks.ring_low_mhz"
max = 570
unit = "MHz"
about = "lowest ring frequency of the slowest band inside the control window (transistors)"

[[spec]]
name = "ring_high"
figure = "blocks.ring_high_mhz"
min = 1030
unit = "MHz"
about = "highest ring frequency of the fastest band inside the control window (transistors)"

[[spec]]
name = "loop_bandwidth"
figure = "blocks.loop_bandwidth_mhz"
min = 2
max = 6
unit = "MHz"
about = "closed-loop -3 dB bandwidth of the jitter transfer at the calibrated lock point, each N (model)"

[[spec]]
name = "relock_mismatch"
figure = "blocks.relock_us"
max = 2
unit = "us"
samples = 3
about = "relock time with the mismatch of comparators, DAC and pump (model, fed by mismatch samples)"

[[spec]]
name = "reference_spur"
figure = "loop.spur_dbc"
max = -32
unit = "dBc"
corners = ["ss_105C_1v71"]
reason = "one corner"
about = "reference spur at 1.0 GHz in the locked loop run (transistors)"

[[spec]]
name = "flow_routed"
figure = "flow.violations"
max = 0
about = "routing and antenna violations after the stock OpenROAD flow"

[[spec]]
name = "divider_recovery"
figure = "divider_recovery.divider_unrecovered"
max = 0
about = "forced illegal divider states still illegal after six cycles at 1 GHz (transistors)"

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "code_overlap_lb"
figure = "model.lb_code_overlap_mhz"
min = 1
unit = "MHz"
about = "smallest overlap of adjacent low-band codes"

[[spec]]
name = "loop_gain_lb"
figure = "loopgain.lb_gain"
min = 1.6
about = "loop gain of core_lb"

[[spec]]
name = "divider_mismatch"
figure = "divider.ratio"
min = 1.999
max = 2.001
about = "divider in mismatch"

[[spec]]
name = "model_agreement"
figure = "model.freq_error_pct"
max = 2
unit = "%"
about = "model agreement"

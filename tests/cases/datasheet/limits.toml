# Test input of tests/test_datasheet.py, typed in for the test (not the project's limits): the
# locked limits file's form with three corners and six rows, a min and a max row, a stretch
# row, a row at one corner and two rows on the pending list.
kind = "models"
kit = "asap7"

[models]
no_liberty = "test input"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 105
params = {rscale = 1.2, cscale = 1.1}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = 0
params = {rscale = 0.8, cscale = 0.9}

[[spec]]
name = "range_high"
figure = "ring.fmax_ghz"
min = 3.25
unit = "GHz"
about = "highest band at the top of the Vctrl window reaches 3.25 GHz"

[[spec]]
name = "reference_spur"
figure = "loop.spur_dbc"
max = -32
unit = "dBc"
about = "largest sideband at 250 MHz offsets of the 3.0 GHz output"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5
unit = "ps"
corners = ["ss_hot"]
reason = "the specification holds integrated jitter at the slow corner"
about = "rms jitter integrated 10 kHz to 100 MHz at 3.0 GHz, estimated"

[[spec]]
name = "cold_start_lock"
figure = "model.lock_us"
max = 1.5
unit = "us"
stretch = true
about = "stretch: lock within 1.5 us of a cold start"

[[spec]]
name = "quadrature"
figure = "quad.err_deg"
max = 2.5
unit = "deg"
about = "worst deviation from 90 degrees between adjacent phases"

[[spec]]
name = "duty_cycle"
figure = "dcc.duty_err_pct"
max = 1
unit = "%"
about = "worst |duty - 50 %| after trim"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the controller's own bench has no transistor corner"
about = "failed cases of the controller's bench"

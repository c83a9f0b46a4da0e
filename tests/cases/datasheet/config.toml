# Test input of tests/test_datasheet.py: the sign-off configuration's form, one project row.
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "gate_stress"
figure = "cbtg.stress_max_vdd"
max = 1.1
about = "worst voltage between two terminals of the gate's devices, as a share of VDD"

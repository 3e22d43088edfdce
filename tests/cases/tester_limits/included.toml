include = "tests/cases/tester_limits/rows.toml"

[[spec]]
name = "conversion_gain_mismatch"
figure = "conversion.cg_db"
min = 10
samples = 30
corners = ["ss_cold"]

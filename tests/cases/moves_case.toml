# Scenario moves on the analytic fields of moves_study.toml
study = "moves_study.toml"
spreads = "moves_spreads.csv"

[[move]]
cc_n = 5

[[move]]
R_CG = 450

# An include without quotes
include = signoff/olka.limits.toml

[library]
cells = ["olka_c2_wk_1"]

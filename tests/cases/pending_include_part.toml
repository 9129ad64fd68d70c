# Included by pending_include.toml; it includes the limits in turn
include = ["signoff/olka.limits.toml"]

[library]
cells = ["olka_c2_wk_1", "olka_c2_maj_1"]
layout = "build/gds/{cell}.gds"

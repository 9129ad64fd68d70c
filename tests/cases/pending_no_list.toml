# No cells list under [library]
[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "olka_c2_wk_1"

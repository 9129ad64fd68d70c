# Library with a multi-line cells list and one cell of its own table
include = "signoff/olka.limits.toml"

[library]
cells = [
    "olka_c2_wk_1",  # weak feedback
    'olka_c2_maj_1',
]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "olka_c2sk_1"
fixture = "bench/leaf_on_foot.spice"

[[rebuilt]]
committed = "lef/*.lef"
built = "build/lef/*.lef"

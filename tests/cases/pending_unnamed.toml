# A cell table without a name
[library]
cells = ["olka_c2_wk_1", "olka_c2_maj_1"]

[[cell]]
fixture = "bench/leaf_on_foot.spice"

# A cells list that is never closed
[library]
cells = ["olka_c2_wk_1",
    "olka_c2_maj_1",

# A cells list with a bare name
[library]
cells = [
    "olka_c2_wk_1",
    olka_c2_maj_1,
]

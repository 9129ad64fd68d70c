# Stand-in library: the leaf has no fixture
[library]
cells = ["olka_c2sk_1"]

[[cell]]
name = "olka_c2sk_1"
bias = {P = "open", Q = "open"}

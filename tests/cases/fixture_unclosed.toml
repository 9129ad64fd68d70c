# Stand-in library: the leaf's fixture string is never closed
[library]
cells = ["olka_c2sk_1"]

[[cell]]
name = "olka_c2sk_1"
fixture = """
xfoot P Q VDD VSS olka_skfoot_4
bias = {P = "open", Q = "open"}

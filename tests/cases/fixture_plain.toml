# Stand-in library: the leaf's fixture as a one-line string
[library]
cells = ["olka_c2sk_1"]

[[cell]]
name = "olka_c2sk_1"
fixture = "xfoot P Q VDD VSS olka_skfoot_4"  # the foot alone

# Stand-in library: the leaf's fixture has one neighbour fewer than the rating of four
[library]
cells = ["olka_c2sk_1", "olka_skfoot_4"]

[[cell]]
name = "olka_skfoot_4"
fixture = "xother P Q VDD VSS olka_skfoot_4"

[[cell]]
bias = {P = "open", Q = "open"}
fixture = """
xfoot P Q VDD VSS olka_skfoot_4
Eneighbour_vdd neighbour_vdd VSS VDD VSS 1
Eneighbour_in neighbour_in VSS Z VSS 1
xneighbour1 neighbour_in neighbour_in P Q neighbour_z1 neighbour_vdd VSS olka_c2sk_1
xneighbour2 neighbour_in neighbour_in P Q neighbour_z2 neighbour_vdd VSS olka_c2sk_1
"""
name = "olka_c2sk_1"

# Stand-in models configuration without the fast corner
include = "signoff/olka_library.toml"
name = "olka_models"
kind = "models"
kit = "ihp-sg13g2"

[library]
netlist = "build/extracted/{cell}.spice"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/olka_typ_1p20V_25C.lib"]

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
lib = ["lib/olka_slow_1p08V_125C.lib"]

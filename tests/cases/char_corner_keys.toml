# Stand-in limits file whose corners each lack one key the characteriser needs
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2

[[corner]]
name = "slow"
process = "ss"
temp = 125

[[corner]]
name = "fast"
vdd = 1.32
temp = -40

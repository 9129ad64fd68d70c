# Stand-in limits file naming a kit that is not on this machine
kind = "cells"
kit = "nokit"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

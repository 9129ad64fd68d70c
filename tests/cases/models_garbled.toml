# Stand-in models configuration with a line that is not TOML
kind = "models"
kit = "ihp-sg13g2"
[[corner]]
name = "typ"
vdd 1.2

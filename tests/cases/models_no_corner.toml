# Stand-in models configuration with no corner
kind = "models"
kit = "ihp-sg13g2"

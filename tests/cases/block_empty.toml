# Stand-in configuration with an empty library
include = "signoff/olka.limits.toml"

[library]
cells = []

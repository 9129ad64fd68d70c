# An include named from this file's own folder, which signoff does not look in
include = "pending_include_part.toml"

[library]
cells = ["olka_c2sk_1"]

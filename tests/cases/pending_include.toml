# The cells list comes from an included file, one cell table is our own
include = "tests/cases/pending_include_part.toml"

[[cell]]
name = "olka_c2sk_1"
fixture = "xfoot P Q VDD VSS olka_skfoot_4"

# A file that includes itself
include = "tests/cases/pending_include_loop.toml"

[library]
cells = ["olka_c2_wk_1"]

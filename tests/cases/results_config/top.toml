include = ["tests/cases/results_config/rows.toml"]

[[cell]]
name = "csa_core"
layout = "build/gds/csa_core.gds"

[[bench]]
name = "channel"
deck = "tests/cases/results_config/channel.sp"

[[bench]]
name = "loop"
deck = "tests/cases/results_config/loop.sp"

[[bench]]
name = "fit"
command = "python3 fit.py"
cell = ["csa_core", "bias"]

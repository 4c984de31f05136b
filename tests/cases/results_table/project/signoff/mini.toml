include = "signoff/mini.limits.toml"

[[bench]]
name = "lane"
cell = ["mux4", "drv"]
command = ".venv/bin/python -m model.run lane"

[[bench]]
name = "logic"
cell = ["mux4"]
command = ".venv/bin/python -m model.logic"

[[bench]]
name = "stack"
deck = "benches/stack.sp"

[[bench]]
name = "cmdet"
deck = "benches/cmdet.sp"

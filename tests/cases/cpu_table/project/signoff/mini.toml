include = "signoff/mini.limits.toml"

[[bench]]
name = "lane"
command = ".venv/bin/python -m model.run lane"

[[bench]]
name = "stack"
deck = "benches/stack.sp"

[[bench]]
name = "cmdet"
deck = "benches/cmdet.sp"

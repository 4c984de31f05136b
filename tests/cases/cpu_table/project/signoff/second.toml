[[bench]]
name = "drvcm"
deck = "benches/drvcm.sp"

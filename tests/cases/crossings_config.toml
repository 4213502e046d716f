# ==============================================================================
# crossings_config.toml    Test configuration with an included limits file
# ==============================================================================

include = "tests/cases/crossings_limits.toml"

[[bench]]
name = "wake_block"
deck = "benches/blocks/wake.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 -m gomin.envelope $SIGNOFF_DIR/wake.txt --carrier 2.44e9 --incident 3.162e-3"

[[spec]]
name   = "gate_settle"
figure = "wake_block.gate_residue_mv"
min    = -2
max    = 2
unit   = "mV"

[[corner]]
name    = "ss_cold_bcs"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "bcs"
cap     = "bcs"

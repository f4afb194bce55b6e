# Decks that must fail: each is run by tests/decks.test, which expects the failure and its message.
include = "signoff/butwing.toml"

[[bench]]
name = "leakage_no_state"
deck = "tests/cases/leakage_no_state.sp"
post = "tclsh bench/leakage.tcl"

[[bench]]
name = "write_flip_stuck"
deck = "tests/cases/write_flip_stuck.sp"

# Decks on the drawn array that must fail: each is run by tests/decks.test, which expects the failure and its message.
include = "signoff/array16x16.toml"

[[bench]]
name = "array_leakage_no_state"
deck = "tests/cases/array_leakage_no_state.sp"
post = "tclsh bench/array_leakage.tcl"

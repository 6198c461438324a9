# amp.toml  hand-written case for the stand-in check
include = "signoff/amp.limits.toml"

[[fault]]
name  = "fault_gain"
patch = "tests/faults/none.patch"
fails = "spec:gain"

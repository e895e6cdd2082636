# Case primitives
include = "signoff/primitives.limits.toml"

# Case buffer
include = "signoff/vbuf.limits.toml"

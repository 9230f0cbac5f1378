include = "signoff/azamp.limits.toml"

[[cell]]
name = "azamp_null"
layout = "build/layout/{cell}.mag"

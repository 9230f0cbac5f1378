include = "signoff/azamp.limits.toml"

[library]
cells = ["azamp_input", "azamp_null", "azamp_main", "azamp_switch", "azamp_core"]
layout = ""
# schematic = ["cells/{cell}.spice"]

[[cell]]
name = "azamp_null"
layout = "build/layout/{cell}.mag"

include = "limits.toml"

[library]
layout = "build/gds/{cell}.gds"

include = "limits.toml"

[library]
cells = ["ns_mux2i_gdi_1", "ns_tap_1"]
layout = "build/gds/{cell}.gds"

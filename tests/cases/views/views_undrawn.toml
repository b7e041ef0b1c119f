# The made-up VGA with nothing drawn, which has no schematic view of its own
include = "tests/cases/views/views.limits.toml"

[library]
cells = ["vga", "vga_gm12"]
schematic = "netlist/{cell}.spice"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

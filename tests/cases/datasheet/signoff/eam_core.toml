kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["eam_core"]
schematic = "ip/{cell}.spice"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[bench]]
name = "core_eye40"
deck = "bench/core_eye40.sp"

[[spec]]
name = "core_eye_height"
figure = "core_eye40.height_v"
min = 0.6
unit = "V"
cell = "eam_core"
about = "Eye height with eam_core alone"

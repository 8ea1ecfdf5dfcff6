include = "signoff/soutx.limits.toml"

[library]
cells = ["inbuf", "eam_core"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "eam_core"
layout = "build/gds/eam_core.gds"
parasitics = "c"
extracted = "build/extracted/eam_core_merged.spice"

[[bench]]
name = "eye40"
deck = "bench/eye40.sp"
post = "python3 -m measure.eye $SIGNOFF_DIR/eye40.raw --rate 40e9 --pattern prbs7"

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[bench]]
name = "stress"
deck = "bench/stress.sp"

[[bench]]
name = "trim"
command = "python3 -m measure.trim"
cell = ["inbuf", "eam_core"]

[[bench]]
name = "dac_capacitance"
deck = "bench/dac_capacitance.sp"

[[bench]]
name = "powerup_sequence"
deck = "bench/powerup_sequence.sp"

[[bench]]
name = "model"
command = "python3 -m measure.model"

[[spec]]
name = "vcb_forward"
figure = "stress.vcb_fwd_max_v"
max = 0.3
unit = "V"
at = {vbias2 = [1.615, 1.785]}
about = "Largest forward VCB of any npn13G2 in the stress sequence"

[[spec]]
name = "trim_residual"
figure = "trim.residual_mv"
max = 10
unit = "mV"
about = "Mean junction bias left after the trim search"

[[spec]]
name = "dac2_capacitance"
figure = "dac_capacitance.dac2_max_ff"
max = 10
unit = "fF"
about = "Capacitance that the DAC2 path adds to OUT2"

[[spec]]
name = "powerup_vce"
figure = "powerup_sequence.vce_max_v"
max = 1.5
unit = "V"
at = {sequence = [1, 2, 3]}
about = "Largest VCE of any npn13G2 in the supported power-up"

[[spec]]
name = "powerup_lv_voltage"
figure = "powerup_sequence.lv_max_v"
max = 1.32
unit = "V"
at = {sequence = [1, 2, 3]}
about = "Largest voltage across an lv MOS in the supported power-up"

[[spec]]
name = "powerup_eam_forward"
figure = "powerup_sequence.eam_forward_ma"
max = 1
unit = "mA"
at = {sequence = [1, 2, 3]}
about = "Largest forward current of the EAM junction in the supported power-up"

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog macro"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vbias2 = 1.7, vdd12 = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.375
temp = 95
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vbias2 = 1.615, vdd12 = 1.14}

[[spec]]
name = "eye_height"
figure = "eye40.height_v"
min = 0.45
unit = "V"
about = "Eye height across the junction"

[[spec]]
name = "power"
figure = "eye40.power_mw"
max = 110
unit = "mW"
corners = ["tt"]
reason = "total power at the typical corner"
about = "Total power"

[[spec]]
name = "function"
figure = "eye40.errors"
max = 0
about = "Bit errors at the junction"

[[spec]]
name = "model_agreement"
figure = "model.eye_err_pct"
max = 10
unit = "%"
corners = ["tt"]
reason = "agreement at the typical corner"
about = "Model eye height against the transistors' eye height"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 30
unit = "GHz"
stretch = true
about = "Bandwidth from input to junction"

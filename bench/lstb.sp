lstb: loop gain of the B-level loop, broken at the bias block's pair-base sense inputs
.include ip/coil.spice
.include ip/inbuf.spice
.include ip/predrv.spice
.include ip/eam_core.spice
.include ip/bias.spice
.include bench/lib/eam_load.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

* BLOCKS
* wired as in soutx, except that the bias block senses B through the injection sources below
ven en 0 {vdd12}
vip inpe vbias2 dc -0.1
vin inne vbias2 dc 0.1
rip inpe inp 50
rin inne inn 50
xin inp inn bufp bufn lp ln hdr hdrg nit nk vci vbias1 vbias2 0 inbuf
xlp lp hdr coil l=150p
xln ln hdr coil l=150p
xpre bufp bufn b2 b1 nb nk vcd1 vpark vbias1 0 predrv
xcore out1 out2 b1 b2 vcas vcd1 vcd2 nb nk t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0
+ vbias1 vbias2 vdd12 0 eam_core
xbias iref en b1s b2s nb nk nit hdrg vcas vci vcd1 vcd2 vpark vbias1 vbias2 vdd12 0 bias
xload out1 out2 ctl eam_load
vctl ctl 0 2

* WIRE LOADS
xwo1 out1 0 cparasitic c=10f
xwo2 out2 0 cparasitic c=10f
xwb1 b1 0 cparasitic c=5f
xwb2 b2 0 cparasitic c=5f
xwbp bufp 0 cparasitic c=5f
xwbn bufn 0 cparasitic c=5f
xwip inp 0 cparasitic c=8f
xwin inn 0 cparasitic c=8f
xwnb nb 0 cparasitic c=50f

* LOOP BREAK
* Middlebrook's injection in common mode: equal voltages in series with both sense inputs,
* then equal currents into both follower outputs
vx1 b1s b1 dc 0 ac {vac}
vx2 b2s b2 dc 0 ac {vac}
ix1 0 b1 dc 0 ac {iac}
ix2 0 b2 dc 0 ac {iac}
.param vac = 1 iac = 0

.control
op

* voltage injection
ac dec 20 1k 100g
let tv = -(v(b1) + v(b2)) / (v(b1s) + v(b2s))

* current injection
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1k 100g
let forward = -(i(vx1) + i(vx2))
let back = 2 - forward
let ti = back / forward

* MARGINS
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(t)
let phase = 180 / pi * cph(t)
let freq = real(frequency)
let count = length(mag)
let dc_gain_db = mag[0]
let dc_phase_deg = phase[0]
let cross = -1
let k = 1
while k < count
  if cross < 0
    if mag[k] < 0
      let cross = k
    end
  end
  let k = k + 1
end
if cross < 1
  echo "lstb: the loop gain never falls below 0 dB"
  quit 1
end
let ratio = mag[cross - 1] / (mag[cross - 1] - mag[cross])
let pm_deg = 180 + phase[cross - 1] + ratio * (phase[cross] - phase[cross - 1])
let fc_mhz = (freq[cross - 1] + ratio * (freq[cross] - freq[cross - 1])) / 1e6
* gain margin at the first phase crossing of -180 degrees; without one below 100 GHz the
* figure is the loop's attenuation at 100 GHz, a lower bound
let gm_db = -mag[count - 1]
let k = 1
let found = 0
while k < count
  if found < 1
    if phase[k] < -180
      let found = 1
      let gm_db = -mag[k]
    end
  end
  let k = k + 1
end
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_phase_deg"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "phase_crossing_found = $&found"
.endc
.end

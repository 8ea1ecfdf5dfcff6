ac: small-signal bandwidth and in-band ripple from the source to the junction, balanced input, 2 mA photocurrent
.include ip/soutx.spice
.include bench/lib/eam_load.spice
.include bench/lib/rails.spice
.include bench/lib/mid_code.spice

ven en 0 {vdd12}
vip inpe vbias2 dc 0 ac 0.5
vin inne vbias2 dc 0 ac 0.5 180
rip inpe inp 50
rin inne inn 50
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx
xload out1 out2 ctl eam_load
vctl ctl 0 2

.save v(xload.kc) v(xload.ka)
.control
ac dec 40 100meg 200g
let gain = db(v(xload.kc) - v(xload.ka))
let flat = gain[0]
meas ac bw_hz when gain=flat-3 fall=1
let bw_ghz = bw_hz / 1e9

* RIPPLE BELOW THE -3 DB FREQUENCY
* peaking_db is the largest rise above the 100 MHz gain. ripple_db is the largest rise of the
* gain with frequency after a dip (the pad and bondwire resonance), 0 for a monotonic roll-off.
let peaking_db = 0
let ripple_db = 0
let lowest = flat
let k = 0
while k < length(gain)
  if real(frequency[k]) < bw_hz
    let peaking_db = max(peaking_db, gain[k] - flat)
    let lowest = min(lowest, gain[k])
    let ripple_db = max(ripple_db, gain[k] - lowest)
  end
  let k = k + 1
end

echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "ripple_db = $&ripple_db"

* RESPONSE FOR THE DATASHEET
* The frequency scale is made real first, because the raw reader takes no complex data.
let frequency_hz = real(frequency)
setscale frequency_hz
write ac.raw gain
.endc
.end

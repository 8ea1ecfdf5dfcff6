dac_capacitance: capacitance that each DAC path adds to its output at 20 GHz, every code
.include ip/dac4.spice
.include bench/lib/rails.spice

* NK AND NB
* as the bias block makes them: the master diode on IREF, and 0.3 mA into three tail units
xm0 iref iref 0 0 sg13_lv_nmos w=1.5u l=0.2u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xrnk iref nk 0 rppd w=1u l=2u
xcnk nk 0 cap_cmim w=5u l=5u
inb vdd12 nb 0.3m
xm2 nb nb 0 0 sg13_lv_nmos w=3u l=0.2u m=3 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* CASCODE BASES
* VCD1 from the bias block's divider on VBIAS1
xrd1 vbias1 vcd1 0 rppd w=0.5u l=16u
xrd2 vcd1 0 0 rppd w=0.5u l=32u
xccd1 vcd1 0 cap_cmim w=10u l=10u
vvcd2 svcd2 0 {vbias2 - 0.3}
xrcd2 svcd2 vcd2 0 rppd w=0.5u l=9.8u
xccd2 vcd2 0 cap_cmim w=10u l=10u

* CODE
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xsink1 out1 vcd1 t3 t2 t1 t0 nb nk vdd12 0 dacsink1
xsink2 out2 vcd2 t3 t2 t1 t0 nb nk vdd12 0 dacsink2

* OUTPUTS HELD AT THEIR MEAN LEVELS
vo1 out1 0 dc {vdd - 0.35} ac 1
vo2 out2 0 dc {vbias2 - 0.3} ac 1

.control
op
let high = v(vdd12)

* Nothing but the DAC path hangs on each output, so the imaginary part of its admittance is
* the whole figure. 20 GHz is the Nyquist frequency at 40 Gb/s.
let dac1 = vector(16)
let dac2 = vector(16)
let code = 0
while code < 16
  let level3 = high * floor(code / 8)
  let level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = high * (code - 2 * floor(code / 2))
  alter vt3 = $&level3
  alter vt2 = $&level2
  alter vt1 = $&level1
  alter vt0 = $&level0

  * the loop's vectors live in the op plot
  ac lin 1 20g 20g
  let c1 = -imag(i(vo1)) / (2 * pi * 20e9)
  let c2 = -imag(i(vo2)) / (2 * pi * 20e9)
  set c1 = "$&c1"
  set c2 = "$&c2"
  setplot op1

  let dac1[code] = 1e15 * $c1
  let dac2[code] = 1e15 * $c2
  let ff1 = dac1[code]
  let ff2 = dac2[code]
  echo "code $&code: DAC1 $&ff1 fF, DAC2 $&ff2 fF"
  let code = code + 1
end

let dac1_mid_ff = dac1[8]
let dac2_mid_ff = dac2[8]
let dac1_max_ff = vecmax(dac1)
let dac2_max_ff = vecmax(dac2)
let dac1_max_code = 0
let dac2_max_code = 0
let code = 0
while code < 16
  if dac1[code] = dac1_max_ff
    let dac1_max_code = code
  end
  if dac2[code] = dac2_max_ff
    let dac2_max_code = code
  end
  let code = code + 1
end
echo "dac1_mid_ff = $&dac1_mid_ff"
echo "dac1_max_ff = $&dac1_max_ff"
echo "dac1_max_code = $&dac1_max_code"
echo "dac2_mid_ff = $&dac2_mid_ff"
echo "dac2_max_ff = $&dac2_max_ff"
echo "dac2_max_code = $&dac2_max_code"
.endc
.end

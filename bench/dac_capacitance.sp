dac_capacitance: capacitance that DAC1 and DAC2 with their cascodes add to OUT1 and OUT2, every code, at 20 GHz
.include ip/soutx.spice
.include bench/lib/rails.spice

ven en 0 {vdd12}
vip inp vbias2 dc 0
vin inn vbias2 dc 0
vt13 t1_3 0 0
vt12 t1_2 0 0
vt11 t1_1 0 0
vt10 t1_0 0 0
vt23 t2_3 0 0
vt22 t2_2 0 0
vt21 t2_1 0 0
vt20 t2_0 0 0
xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx

* OUTPUTS HELD AT THEIR MEAN LEVELS
* Ideal sources fix every bias at the outputs, so that only the DAC path differs between the two
* runs below and no load or bondwire enters the admittance.
vo1 out1 0 dc {vdd - 0.35} ac 1
vo2 out2 0 dc {vbias2 - 0.3} ac 1

.control
op
let high = v(vdd12)

* For each code the admittance of each output is taken at 20 GHz, then again with the DAC's own
* cascode (xmc1 in eam_core, xqc2) scaled to a millionth, which cuts the whole DAC path off the
* output. The difference is what the product's DAC path adds. Both outputs are driven at once
* because no DAC path reaches the other output.
* 20 GHz is the Nyquist frequency at 40 Gb/s. The figure grows towards lower frequencies, where
* the DAC's own drain capacitance is still seen through the cascode.
let dac1 = vector(16)
let dac2 = vector(16)
let code = 0
while code < 16
  let level3 = high * floor(code / 8)
  let level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = high * (code - 2 * floor(code / 2))
  alter vt13 = $&level3
  alter vt12 = $&level2
  alter vt11 = $&level1
  alter vt10 = $&level0
  alter vt23 = $&level3
  alter vt22 = $&level2
  alter vt21 = $&level1
  alter vt20 = $&level0

  * the ac plots are left for the op plot, which holds the loop's vectors
  ac lin 1 20g 20g
  let with1 = -imag(i(vo1)) / (2 * pi * 20e9)
  let with2 = -imag(i(vo2)) / (2 * pi * 20e9)
  set with1 = "$&with1"
  set with2 = "$&with2"
  alter @n.xdut.xcore.xmc1.nsg13_hv_nmos[mult] = 1e-6
  alter @q.xdut.xcore.xqc2.qnpn13g2[m] = 1e-6
  ac lin 1 20g 20g
  let without1 = -imag(i(vo1)) / (2 * pi * 20e9)
  let without2 = -imag(i(vo2)) / (2 * pi * 20e9)
  set without1 = "$&without1"
  set without2 = "$&without2"
  alter @n.xdut.xcore.xmc1.nsg13_hv_nmos[mult] = 1
  alter @q.xdut.xcore.xqc2.qnpn13g2[m] = 1
  setplot op1

  let dac1[code] = 1e15 * ($with1 - $without1)
  let dac2[code] = 1e15 * ($with2 - $without2)
  let c1 = dac1[code]
  let c2 = dac2[code]
  echo "code $&code: DAC1 $&c1 fF, DAC2 $&c2 fF"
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

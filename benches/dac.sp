Integral DAC static transfer and output impedance
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/integral_dac.sp
.include ../circuits/ring_vco.sp
.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15f
* The kit's models meet nan in the stacked gates at ff and -40 C, where the decoder's inner nodes carry
* almost no current. A 3 GOhm shunt on every node (0.1 nA at 0.3 V) lets every code converge.
.options klu rshunt=3e9

Vdd vdd 0 {vdd}
* BIAS
* ibias comes from a PMOS mirror, as in the bias block. An ideal current source into the NMOS diode sends
* the first Newton steps far off and the kit's models return nan.
Iref mirror 0 10u
Nmirror mirror mirror vdd vdd pmos_lvt l=100n nfin=8
Nsource ibias mirror vdd vdd pmos_lvt l=100n nfin=8
* LOAD
* The DAC drives the ring's integral port, whose diode sets the voltage each code sees. vreg is held at its tt
* value and vprop at the port's centre; the port's voltage does not depend on either.
Vout iint port 0
Vreg vreg 0 0.43
Vprop vprop 0 0.29
Xring vreg 0 vprop 0 0 0 0 0 port out_p out_n ring_vco

.param bit10=0 bit9=0 bit8=0 bit7=0 bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Vc10 code10 0 {vdd*bit10}
Vc9 code9 0 {vdd*bit9}
Vc8 code8 0 {vdd*bit8}
Vc7 code7 0 {vdd*bit7}
Vc6 code6 0 {vdd*bit6}
Vc5 code5 0 {vdd*bit5}
Vc4 code4 0 {vdd*bit4}
Vc3 code3 0 {vdd*bit3}
Vc2 code2 0 {vdd*bit2}
Vc1 code1 0 {vdd*bit1}
Vc0 code0 0 {vdd*bit0}

Xdac vdd 0 ibias code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iint integral_dac

.control

* CODES
* Binary codes 0 to 63, both sides of every segment boundary, then 2046 and 2047.
let codes = vector(128)
let index = 0
while index < 64
  let codes[index] = index
  let index = index + 1
end
while index < 126
  let codes[index] = 64*floor((index - 62)/2) - 1 + (index - 64) - 2*floor((index - 64)/2)
  let index = index + 1
end
let codes[126] = 2046
let codes[127] = 2047
let current = vector(128)

* SWEEP
* Every code starts its operating point afresh (alterparam and reset). Carried over from the last code,
* the Newton iteration of the kit's models can fail when many gates flip at once.
let index = 0
while index < 128
  let code = codes[index]
  let bit = 0
  while bit < 11
    let level = floor(code/2^bit) - 2*floor(code/2^(bit+1))
    alterparam bit$&bit = $&level
    let bit = bit + 1
  end
  reset
  op
  let sample = i(vout)
  set sample = "$&sample"
  setplot const
  let current[index] = $sample
  destroy all
  let index = index + 1
end

* FIGURES
let lsb = (current[127] - current[0])/2047
let shown = current[0]*1e6
echo "iint_code0_ua = $&shown"
let shown = current[1]*1e6
echo "iint_code1_ua = $&shown"
let shown = current[94]*1e6
echo "iint_code1023_ua = $&shown"
let shown = current[95]*1e6
echo "iint_code1024_ua = $&shown"
let shown = current[126]*1e6
echo "iint_code2046_ua = $&shown"
let shown = current[127]*1e6
echo "iint_code2047_ua = $&shown"
let lsb_na = lsb*1e9
echo "lsb_na = $&lsb_na"

* STEPS
let binary = (current[1,63] - current[0,62])/lsb
let boundary = vector(31)
let index = 0
while index < 31
  let boundary[index] = (current[65 + 2*index] - current[64 + 2*index])/lsb
  let above = codes[65 + 2*index]
  let jump = boundary[index]
  echo "step_lsb_at_$&above = $&jump"
  let index = index + 1
end
let top = (current[127] - current[126])/lsb
let steps_min = vecmin(binary)
let boundary_min = vecmin(boundary)
let boundary_max = vecmax(boundary)
if boundary_min < steps_min
  let steps_min = boundary_min
end
if top < steps_min
  let steps_min = top
end
let steps_max = vecmax(binary)
if boundary_max > steps_max
  let steps_max = boundary_max
end
let dnl_min = steps_min - 1
let dnl_max = steps_max - 1
echo "step_boundary_min_lsb = $&boundary_min"
echo "step_min_lsb = $&steps_min"
echo "step_max_lsb = $&steps_max"
echo "dnl_min_lsb = $&dnl_min"
echo "dnl_max_lsb = $&dnl_max"

* PORT VOLTAGE
* The port's voltage at zero and full scale, the range over which the sources must stay saturated.
alterparam bit10 = 0
alterparam bit9 = 0
alterparam bit8 = 0
alterparam bit7 = 0
alterparam bit6 = 0
alterparam bit5 = 0
alterparam bit4 = 0
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
op
let zero = v(port)
echo "port_zero_v = $&zero"
alterparam bit10 = 1
alterparam bit9 = 1
alterparam bit8 = 1
alterparam bit7 = 1
alterparam bit6 = 1
alterparam bit5 = 1
alterparam bit4 = 1
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
op
let full = v(port)
echo "port_full_v = $&full"
.endc
.end

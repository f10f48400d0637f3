Integral DAC steps into the ring's integral port
* vdd, rscale, cscale and cwire come from the corner's header only. A .param line here would follow the
* header and override it, so every corner would run with tt's supply and scales.
.include ../circuits/integral_dac.sp
* The kit's models meet nan in the stacked gates, where the decoder's inner nodes carry almost no current,
* so every node needs a shunt for the operating point to converge at every code. 3 GOhm still failed at code
* 1728 (tt), and 100 GOhm took 10 s a code. At 1 GOhm the shunts draw about 1 nA, a tenth of an LSB, from
* each unit that is on, so a boundary where a dozen units switch moves by over an LSB. Every code therefore
* runs at 1 and 2 GOhm and its current is extrapolated to no shunt, since the shunts' currents are linear in
* their conductance. This agreed with a 100 GOhm run within 0.003 LSB (codes 1180 to 1211, tt).
* Each code's operating point goes straight to gmin stepping (noopiter). The plain Newton start from zero
* failed at most codes, and its 100 wasted iterations made each code three times slower. An LSB is 5e-4 of
* full scale, so the default reltol of 1e-3 left single steps 0.6 LSB off; 1e-5 holds them within 0.001.
* Gmin steps by a factor of 2 rather than 10, and Newton steps over 10 V are damped. With the defaults a few
* codes a corner (one at tt, 13 at ff) went to nan at every gmin and in source stepping, and with these every
* code converged at ff. Factors of 3 and 1.5 left other single codes failing.
.options rshunt=1e9 noopiter reltol=1e-5 gminfactor=2 nodedamping=1

* SUPPLY AND BIAS
* ibias stands for the bias block's copy, vref over Rb: 10 uA at tt, and within 6% of vref/Rb at ss and ff
* from a resistor to vdd. An ideal source into the NMOS diode sent gmin stepping to nan at some codes, and so
* did a PMOS mirror fed by an ideal source and a resistor from 3.7 V.
Vdd vdd 0 {vdd}
Rfeed vdd ibias {(vdd-0.37)*rscale/10u}  $ 10 uA into the 0.37 V of the DAC input at tt
* Each operating point starts with ibias and bias_p held near their working values, since from 0 V on bias_p
* all 2047 source fins start fully on. With bias_p on an ideal source every code from 200 to 399 converged at
* ff, against one failure (code 222) with the bias loop in place.
.nodeset v(ibias)=0.36 v(xdac.bias_p)={vdd-0.23}

* LOAD
* The ring's integral port, its diode and shunt, so each code's current sets the port's own voltage.
Vsense iint iint_diode 0
Nport_diode iint_diode iint_diode 0 0 nmos_slvt l=42n nfin=8  $ the ring's integral port diode
Cport iint 0 {5p*cscale}  $ the ring's shunt across that diode

* CODES
Vc10 code10 0 0
Vc9 code9 0 0
Vc8 code8 0 0
Vc7 code7 0 0
Vc6 code6 0 0
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

Xdac vdd 0 ibias code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iint integral_dac

.control
let codes = 2048
let current = vector(codes)
let port = vector(codes)
let shunted = vector(codes)

* SUPPLY
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
destroy all
let high = $supply

* SWEEP
* Every code from 0 to 2047, each operating point afresh, once a shunt. Values are copied by plot name, since
* a copy through a string keeps only about five digits, a quarter of an LSB near full scale.
let pass = 0
while pass < 2
  let code = 0
  while code < codes
    let bit = 0
    while bit < 11
      let level = high*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    op
    set last = "$curplot"
    setplot const
    if pass = 0
      let shunted[code] = {$last}.vsense#branch
      let port[code] = {$last}.iint
    else
      let current[code] = 2*{$last}.vsense#branch - shunted[code]
    end
    destroy all
    let code = code + 1
  end
  option rshunt=2e9
  let pass = pass + 1
end

* FIGURES
let lsb = (current[2047] - current[0])/2047
let lsb_na = lsb*1e9
let full_ua = current[2047]*1e6
let port_code0_v = port[0]
let port_mid_v = port[1024]
let port_full_v = port[2047]
echo "lsb_na = $&lsb_na"
echo "iint_full_ua = $&full_ua"
echo "port_code0_v = $&port_code0_v"
echo "port_mid_v = $&port_mid_v"
echo "port_full_v = $&port_full_v"

* STEPS
* A step is named by the code above it.
let steps = (current[1,2047] - current[0,2046])/lsb
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let index = 0
let step_min_code = -1
while index < 2047
  if steps[index] = step_min_lsb
    let step_min_code = index + 1
    let index = 2047
  end
  let index = index + 1
end
let step_min_port_v = port[step_min_code]
echo "step_min_lsb = $&step_min_lsb"
echo "step_min_code = $&step_min_code"
echo "step_min_port_v = $&step_min_port_v"
echo "step_max_lsb = $&step_max_lsb"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end

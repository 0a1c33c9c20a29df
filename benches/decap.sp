apusc output decoupling capacitance

.include bench_parts.sp

* slow ramp through metal
* At 0.25 V/us the array draws a quarter of a milliampere a nanofarad, far above its leakage.
.param slope=0.25e6
Vramp ramp 0 pwl(0 0.4 2.2u 0.95)
Rfeed ramp VOUT sky130_fd_pr__res_generic_m4 w=10 l=1
XDECAP VOUT 0 decap_array

.csparam slope={slope}
.tran 2n 2.2u

.control
set num_threads=1
save v(vout) i(vramp)
run

* sample the output range
let lowest = 1e6
let highest = 0
foreach level 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  meas tran drawn find i(vramp) when v(vout)=$level
  let nanofarads = -drawn/slope*1e9
  echo "level $level V: $&nanofarads nF"
  if nanofarads < lowest
    let lowest = nanofarads
  end
  if nanofarads > highest
    let highest = nanofarads
  end
end

let min_nf = lowest
let max_nf = highest
echo "min_nf = $&min_nf"
echo "max_nf = $&max_nf"
.endc
.end

apusc comparator and reference noise estimate
.include ../circuits/comparator.sp
.include ../circuits/nonoverlap.sp
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.5 overdrive=5m
.param range={vref >= 0.6 ? 1 : 0}
.param period=50n first=10n cycles=4

* supplies through metal
* The comparator has a rail of its own, and the input-pair copy another, so that neither loads the other.
Vsupply supply 0 {vdd}
Rvddc supply VDDC sky130_fd_pr__res_generic_m4 w=2 l=100
Vfixture fixture 0 {vdd}
Rfixture fixture VFIX sky130_fd_pr__res_generic_m4 w=2 l=100
Vdrive drive 0 {vdd}
Rdrive drive VDRIVE sky130_fd_pr__res_generic_m4 w=2 l=20
Vpower power 0 {vdd}
Rvin power VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vlogic VLOG 0 {vdd}

* clock, pulse former output and range through kit buffers
* CK starts low, so the operating point of every .noise run is the comparator's reset.
Vclock clock_raw 0 pulse(0 {vdd} {first} 0.3n 0.3n {period/2-0.3n} {period})
XCK clock_raw 0 0 VLOG VLOG CK sky130_fd_sc_hd__buf_4
Vpulse pulse_raw 0 {vdd}
XPW pulse_raw 0 0 VLOG VLOG PW_N sky130_fd_sc_hd__buf_1
Vrange range_raw 0 {range*vdd}
XRANGE range_raw 0 0 VLOG VLOG RANGE sky130_fd_sc_hd__buf_1

* reference through 10 kohm
Vreference reference 0 {vref} ac 1
XRREF reference VREF 0 sky130_fd_pr__res_high_po_0p35 l=10.3

* output below the reference in even cycles and above it in odd ones
Voutput output 0 pulse({vref-overdrive} {vref+overdrive} {first+period/2+10n} 1n 1n {period-1n} {2*period})
Routput output VOUT sky130_fd_pr__res_generic_m4 w=10 l=50
XDECAP VOUT 0 decap_array

* device under test
XDUT VDDC 0 CK VREF VOUT FIRE_NOW FIRE comparator

* next stages, the phase generator with its switches and the logic's input buffer
XPHASE VDRIVE 0 CK FIRE_NOW 0 PW_N RANGE 0 P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix
XFIREBUF FIRE 0 0 VLOG VLOG fire_logic sky130_fd_sc_hd__buf_1
Cwire_fire_now FIRE_NOW 0 5f
Cwire_fire FIRE 0 20f

* copy of the comparator's tail and input pair in the integration phase
* The devices repeat XMT, XM1 and XM2 of the comparator with their sizes. The tail gate sits at CK_B's
* low level and both drains are held at the mid-integration voltage that the transient finds, so the
* pair has a DC state that .noise can linearize. The current probes are noiseless.
XFT FIX_TAIL 0 VFIX VFIX sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF1 FIX_FIRE FIX_IN FIX_TAIL VFIX sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XF2 FIX_SKIP FIX_REF FIX_TAIL VFIX sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vfix_in FIX_IN 0 {vref} ac 1
Vfix_ref FIX_REF 0 {vref}
Vfix_drain FIX_DRAIN 0 0.2
Vprobe_fire FIX_DRAIN FIX_FIRE 0
Vprobe_skip FIX_DRAIN FIX_SKIP 0
Hprobe_fire PROBE_FIRE 0 Vprobe_fire 1k
Hprobe_skip PROBE_SKIP 0 Vprobe_skip 1k

.ic v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref} v(XSWITCH.B1)=0
.csparam period_value={period} first_value={first} stop_value={first+(cycles+0.2)*period}
.csparam half={vdd/2} overdrive_value={overdrive}

.control
set num_threads=1

* reference noise at the comparator's input, over the whole band of the RC
noise v(VREF) Vreference dec 20 1 1e12
let vref_noise_uv = onoise_total*1e6
set vref_noise_uv = "$&vref_noise_uv"

* sampled reset noise on the integration nodes, differential
noise v(XDUT.X_FIRE, XDUT.X_SKIP) Vreference dec 20 1 1e12
let reset_noise_uv = onoise_total*1e6
set reset_noise_uv = "$&reset_noise_uv"

* find the integration window in the third and fourth cycles
* The window runs from the release of X_FIRE and X_SKIP until the outputs' common mode leaves ground,
* where the latch starts to conduct and regeneration takes over.
save v(CK) v(XDUT.CK_BD) v(XDUT.X_FIRE) v(XDUT.X_SKIP) v(XDUT.OUT_FIRE) v(XDUT.OUT_SKIP)
tran 0.01n $&stop_value 0 0.02n
let x_common = (v(XDUT.X_FIRE) + v(XDUT.X_SKIP))/2
let x_difference = v(XDUT.X_FIRE) - v(XDUT.X_SKIP)
let out_common = (v(XDUT.OUT_FIRE) + v(XDUT.OUT_SKIP))/2
let t_start = -1
let t_end = -1
let t_start_next = -1
let t_end_next = -1
meas tran t_start when v(XDUT.CK_BD)=$&half fall=3
meas tran t_end when out_common=0.1 rise=1 td=$&t_start
meas tran t_start_next when v(XDUT.CK_BD)=$&half fall=4
meas tran t_end_next when out_common=0.1 rise=1 td=$&t_start_next
let integration = t_end - t_start
let t_middle = t_start + integration/2
meas tran x_middle find x_common at=$&t_middle
meas tran difference_low find x_difference at=$&t_end
meas tran difference_high find x_difference at=$&t_end_next
let integration_gain = (difference_low - difference_high)/(2*overdrive_value)
let integration_ns = integration*1e9
set integration = "$&integration"
set integration_ns = "$&integration_ns"
set x_middle = "$&x_middle"
set integration_gain = "$&integration_gain"

* linearize the input pair at mid-integration
* The integrated charge carries the signal at the pair's low-frequency transconductance, so the
* drain-current noise is referred through the gain at 1 MHz. The gain that gate-drain feedthrough adds
* at high frequency would otherwise hide noise. The boxcar of length T weights the current noise by
* sinc squared, a noise bandwidth of 1/(2T). Drift below 1 kHz is left to the offset, and the
* models' noise above 100 GHz is not used.
alter @Vfix_drain[dc] = $x_middle
save all
noise v(PROBE_FIRE, PROBE_SKIP) Vfix_in dec 50 1e3 1e11
setplot previous
let gain = onoise_spectrum[150]/inoise_spectrum[150]
let phase = pi*frequency*$integration
let weight = (sin(phase)/phase)^2
let weighted = (onoise_spectrum/gain)^2*weight
let accumulated = integ(weighted)
let pair_noise_uv = sqrt(accumulated[length(accumulated)-1])*1e6
let density_nv = onoise_spectrum[250]/gain*1e9
let low_density_nv = onoise_spectrum[150]/gain*1e9

* refer the reset noise to the input and sum
let reset_input_uv = $reset_noise_uv/$integration_gain
let comparator_noise_uv = sqrt(pair_noise_uv^2 + reset_input_uv^2)
let total_noise_uv = sqrt(comparator_noise_uv^2 + $vref_noise_uv^2)

* print the figures, or nothing where the analysis broke
* A poly resistor that the simulator left noiseless would show as no reference noise.
if $integration gt 0 and $integration_gain gt 0 and $vref_noise_uv gt 0 and total_noise_uv gt 0
  echo "integration_ns = $integration_ns"
  echo "x_middle_v = $x_middle"
  echo "integration_gain = $integration_gain"
  echo "pair_density_nv = $&density_nv"
  echo "pair_density_1mhz_nv = $&low_density_nv"
  echo "vref_noise_uv = $vref_noise_uv"
  echo "pair_noise_uv = $&pair_noise_uv"
  echo "reset_noise_uv = $&reset_input_uv"
  echo "comparator_noise_uv = $&comparator_noise_uv"
  echo "total_noise_uv = $&total_noise_uv"
else
  echo "noise: the estimate did not complete (integration $integration, gain $integration_gain)"
end
.endc
.end

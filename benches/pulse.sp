apusc pulse width bench
.include ../circuits/bias.sp
.include ../circuits/delay_generator.sp

.param slot=200n in_delay=20n in_high=160n first=100n edge=0.3n
.param slots=32

* supply the controller through metal
Vsupply supply 0 {vdd}
RVDDC supply VDDC sky130_fd_pr__res_generic_m4 w=1 l=20
Vdrive DRIVE 0 {vdd}

* count the codes, a slot each, with RANGE high for the second 16
Vin in_raw 0 pulse(0 {vdd} {first+in_delay} {edge} {edge} {in_high} {slot})
Vcode0 code0_raw 0 pulse(0 {vdd} {first+slot} {edge} {edge} {slot-edge} {2*slot})
Vcode1 code1_raw 0 pulse(0 {vdd} {first+2*slot} {edge} {edge} {2*slot-edge} {4*slot})
Vcode2 code2_raw 0 pulse(0 {vdd} {first+4*slot} {edge} {edge} {4*slot-edge} {8*slot})
Vcode3 code3_raw 0 pulse(0 {vdd} {first+8*slot} {edge} {edge} {8*slot-edge} {16*slot})
Vrange range_raw 0 pulse(0 {vdd} {first+16*slot} {edge} {edge} {16*slot} {64*slot})
XBIN in_raw 0 0 DRIVE DRIVE IN sky130_fd_sc_hd__buf_4
XB0 code0_raw 0 0 DRIVE DRIVE CODE0 sky130_fd_sc_hd__buf_1
XB1 code1_raw 0 0 DRIVE DRIVE CODE1 sky130_fd_sc_hd__buf_1
XB2 code2_raw 0 0 DRIVE DRIVE CODE2 sky130_fd_sc_hd__buf_1
XB3 code3_raw 0 0 DRIVE DRIVE CODE3 sky130_fd_sc_hd__buf_1
XBR range_raw 0 0 DRIVE DRIVE RANGE sky130_fd_sc_hd__buf_1

* blocks, with the bias current brought out through an ammeter
XBIAS VDDC 0 IBIAS_OUT bias
Vibias IBIAS_OUT IBIAS 0
XDLY VDDC 0 IN IBIAS CODE3 CODE2 CODE1 CODE0 RANGE OUT_N delay_generator

* next stage, the nonoverlap's pulse input inverter
XLOAD OUT_N 0 0 VDDC VDDC PWL sky130_fd_sc_hd__inv_1
Cwire_out OUT_N 0 5f

.csparam half={vdd/2} slot_value={slot} in_start={first+in_delay} in_high_value={in_high} slot_count={slots}

.control
save v(OUT_N) i(Vibias)
tran 0.1n 6.5u

* write the low time of OUT_N in every slot
* A measure that fails keeps its old value, so both ends are reset first and a failure shows as a
* negative start or width, which the figure script rejects.
echo "range code start_ns width_ns" > pulse_widths.txt
let k = 0
while k < slot_count
  let t_in = in_start + k*slot_value
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall when v(OUT_N)=$&half fall=1 td=$&t_in
  meas tran t_rise when v(OUT_N)=$&half rise=1 td=$&t_in
  let start_ns = (t_fall - t_in)*1e9
  let width_ns = (t_rise - t_fall)*1e9
  let range_bit = floor(k/16)
  let code = k - 16*range_bit
  echo "$&range_bit $&code $&start_ns $&width_ns" >> pulse_widths.txt
  let k = k + 1
end
let in_high_ns = in_high_value*1e9
echo "in_high_ns = $&in_high_ns" > pulse.meta

* report the bias current
meas tran ibias avg i(Vibias) from=50n to=100n
let ibias_ua = ibias*1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end

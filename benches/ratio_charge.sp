apusc switch matrix charge per cycle in 2:3 and 2:1 with ideal phases
.include ../circuits/switch_matrix.sp
.include bench_parts.sp

.param vref=0.9 ratio=1 width=20n iload=300u
.param period=50n first=10n cycles=8 settle=4
.param late={min(12n, width+1n)}

* one gate drive, a PWL with a level for the dead times, the charge phase and the dump phase
* The charge phase holds from 1 to 24 ns of each cycle and the dump phase from 25 to 49 ns, so the
* phases are 1 ns apart at both ends. Every drive goes through the same kit buffer, so the buffer
* delays cancel.
.subckt phase_drive OUT GND VDRV params: dead=0 charge=0 dump=0 first=10n period=50n
Vraw raw GND pwl(0 {dead} 1n {dead} 1.2n {charge} 24n {charge} 24.2n {dead} 25n {dead}
+ 25.2n {dump} 49n {dump} 49.2n {dead} {period} {dead}) r=0 td={first}
Xbuffer raw GND GND VDRV VDRV OUT sky130_fd_sc_hd__buf_8
.ends phase_drive

* the S1 pulse, low for width from 2 ns, inside the charge phase by 1 ns or more at each end
.subckt pulse_drive OUT GND VDRV params: width=20n first=10n period=50n high=1.8
Vraw raw GND pwl(0 {high} 2n {high} 2.2n 0 {2n+width} 0 {2.2n+width} {high} {period} {high}) r=0 td={first}
Xbuffer raw GND GND VDRV VDRV OUT sky130_fd_sc_hd__buf_8
.ends pulse_drive

* supplies through metal, the gate drives apart from VIN so that their charge can be read
Vsupply supply 0 {vdd}
Rvin supply VIN sky130_fd_pr__res_generic_m4 w=2 l=20
Vdrive drive 0 {vdd}
Rdrive drive VDRV sky130_fd_pr__res_generic_m4 w=1 l=20
Vlogic VLOG 0 {vdd}

* phases of the selected ratio
* ratio 1 is 2:3 (S2D and S7 in the dump phase, PAR in the charge phase) and ratio 0 is 2:1 (S2 in
* the charge phase, S5 and S6 in the dump phase, S7 and S7B on throughout). P1 drives no device in the
* matrix.
XP1 P1 0 VLOG phase_drive charge={vdd}
XP2 P2 0 VDRV phase_drive dump={vdd}
XS2 S2_G 0 VDRV phase_drive charge={(1-ratio)*vdd}
XS2D S2D_G 0 VDRV phase_drive dump={ratio*vdd}
XS56 S56_G 0 VDRV phase_drive dump={(1-ratio)*vdd}
XS7 S7_G 0 VDRV phase_drive dead={(1-ratio)*vdd} charge={(1-ratio)*vdd} dump={vdd}
XS7B S7B_G 0 VDRV phase_drive dead={(1-ratio)*vdd} charge={(1-ratio)*vdd} dump={(1-ratio)*vdd}
XPAR PAR 0 VDRV phase_drive charge={ratio*vdd}
XPARN PAR_N 0 VDRV phase_drive dead={vdd} charge={(1-ratio)*vdd} dump={vdd}
XS1A S1A_N 0 VDRV pulse_drive width={width} high={vdd}
XS1B S1B_N 0 VDRV pulse_drive width={width} high={vdd}

* device under test
XSWITCH VIN 0 VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix

* output held at vref
XDECAP VOUT 0 decap_array
Vhold hold 0 {vref}
RHOLD hold VOUT sky130_fd_pr__res_generic_m1 w=1 l=8

* start from the end of a dump, stacked in 2:3 and in parallel in 2:1
.ic v(VOUT)={vref} v(XSWITCH.T1)={vref} v(XSWITCH.T2)={vref*(1-ratio/2)} v(XSWITCH.B1)={ratio*vref/2} v(XSWITCH.B2)=0
.csparam period_value={period} first_value={first} cycle_count={cycles} settle_count={settle}
.csparam supply_value={vdd} vout_value={vref} ratio_value={ratio} load_value={iload} late_value={late}

.control
save i(Vsupply) i(Vdrive) i(Vhold)
let stop = first_value + cycle_count*period_value
tran 0.05n $&stop

* average each charge over the cycles after the settling ones
let from = first_value + settle_count*period_value
let counted = cycle_count - settle_count
meas tran q_vin integ i(Vsupply) from=$&from to=$&stop
meas tran q_drive integ i(Vdrive) from=$&from to=$&stop
meas tran q_out integ i(Vhold) from=$&from to=$&stop
let vin_pc = -q_vin*1e12/counted
let out_pc = q_out*1e12/counted
let drive_pc = -q_drive*1e12/counted
echo "vin_pc = $&vin_pc"
echo "out_pc = $&out_pc"
echo "drive_pc = $&drive_pc"

* take the charging time constant from the decay of the VIN current in the last pulse
* The window runs from 4 ns after the raw S1 edge, past the buffer and the gate edge, to 12 ns or
* 1 ns before the pulse ends, so tau_ns means nothing for a pulse shorter than 4 ns.
let last = stop - period_value
let early = last + 4n
let late = last + late_value
meas tran i_early find i(Vsupply) at=$&early
meas tran i_late find i(Vsupply) at=$&late
let tau_ns = (late - early)*1e9/ln(i_early/i_late)
echo "tau_ns = $&tau_ns"

* split the loss of one firing into the gates and the charge beyond the ideal ratio
* The ideal stage draws out/2 from VIN in 2:1 and 2 out/3 in 2:3. The rest of the VIN charge goes
* into the bottom plates and the junctions and never reaches VOUT.
let ideal = 1/(2 + ratio_value) * (1 + ratio_value)
let gate_pj = drive_pc*supply_value
let plate_pj = (vin_pc - ideal*out_pc)*supply_value
echo "gate_pj = $&gate_pj"
echo "plate_pj = $&plate_pj"

* scale to the load, firing as often as it takes
let firing_mhz = load_value/(out_pc*1e-12)/1e6
let gate_uw = gate_pj*firing_mhz
let plate_uw = plate_pj*firing_mhz
echo "firing_mhz = $&firing_mhz"
echo "gate_uw = $&gate_uw"
echo "plate_uw = $&plate_uw"
.endc
.end

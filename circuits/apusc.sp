* apusc converter top level

.include switch_matrix.sp
.include comparator.sp
.include nonoverlap.sp
.include delay_generator.sp
.include bias.sp

.subckt apusc VIN VDDC GND VOUT VREF CK RANGE EVERY_CYCLE CODE3 CODE2 CODE1 CODE0 FIRE
xcomparator VDDC GND CK VREF VOUT FIRE_NOW FIRE comparator
* RATIO is tied low, 2:1, until the switch matrix takes the 2:3 gates
xnonoverlap VDDC GND CK FIRE_NOW EVERY_CYCLE PW_N RANGE GND P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N nonoverlap
xdelay VDDC GND P1 IBIAS CODE3 CODE2 CODE1 CODE0 RANGE PW_N delay_generator
xbias VDDC GND IBIAS bias
* 2:3 ports tied for 2:1 until the phase generator drives them
xswitch VIN GND VOUT P1 P2 S1A_N S1B_N P1 P2 VDDC GND VDDC switch_matrix
.ends apusc

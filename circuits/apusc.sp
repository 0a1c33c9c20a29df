* apusc converter top level

.include switch_matrix.sp
.include comparator.sp
.include comparator_high.sp
.include comparator_select.sp
.include nonoverlap.sp
.include delay_generator.sp
.include bias.sp

* RATIO low selects 2:1 and the low-range comparator, high 2:3 and the high-range comparator.
.subckt apusc VIN VDDC GND VOUT VREF CK RANGE RATIO EVERY_CYCLE CODE3 CODE2 CODE1 CODE0 FIRE
xcomparator VDDC GND CK_LOW VREF VOUT FIRE_NOW_LOW FIRE_LOW comparator
xcomparator_high VDDC GND CK_HIGH VREF VOUT FIRE_NOW_HIGH FIRE_HIGH comparator_high
xselect VDDC GND CK RATIO FIRE_NOW_LOW FIRE_NOW_HIGH FIRE_LOW FIRE_HIGH CK_LOW CK_HIGH FIRE_NOW FIRE comparator_select
xnonoverlap VDDC GND CK FIRE_NOW EVERY_CYCLE PW_N RANGE RATIO P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G nonoverlap
xdelay VDDC GND P1 IBIAS CODE3 CODE2 CODE1 CODE0 RANGE PW_N delay_generator
xbias VDDC GND IBIAS bias
xswitch VIN GND VOUT P1 P2 S1A_N S1B_N S2_G S56_G S7_G PAR PAR_N S2D_G S7B_G switch_matrix
.ends apusc

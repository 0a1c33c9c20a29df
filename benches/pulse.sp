pulse width of the delay generator over every code and range

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/delay_generator.sp

* supplies
Vdrv DRV 0 {vdd}
Vsup SUP 0 {vdd}
XRSUP SUP VDDC 0 sky130_fd_pr__res_generic_m4 w=2 l=20
Cdec VDDC 0 10p

* stimulus, a code each 100 ns slot and RANGE high in the second half
Vin INSRC 0 pulse(0 {vdd} 10n 0.3n 0.3n 80n 100n)
Vc0 C0SRC 0 pulse(0 {vdd} 100n 0.3n 0.3n 99.7n 200n)
Vc1 C1SRC 0 pulse(0 {vdd} 200n 0.3n 0.3n 199.7n 400n)
Vc2 C2SRC 0 pulse(0 {vdd} 400n 0.3n 0.3n 399.7n 800n)
Vc3 C3SRC 0 pulse(0 {vdd} 800n 0.3n 0.3n 799.7n 1600n)
Vrg RGSRC 0 pulse(0 {vdd} 1600n 0.3n 0.3n 1599.7n 3200n)
XBIN INSRC 0 0 DRV DRV IN sky130_fd_sc_hd__buf_8
XB0 C0SRC 0 0 DRV DRV CODE0 sky130_fd_sc_hd__buf_1
XB1 C1SRC 0 0 DRV DRV CODE1 sky130_fd_sc_hd__buf_1
XB2 C2SRC 0 0 DRV DRV CODE2 sky130_fd_sc_hd__buf_1
XB3 C3SRC 0 0 DRV DRV CODE3 sky130_fd_sc_hd__buf_1
XBR RGSRC 0 0 DRV DRV RANGE sky130_fd_sc_hd__buf_1

* blocks
XBIAS VDDC 0 IBIAS bias
XDLY VDDC 0 IN IBIAS CODE3 CODE2 CODE1 CODE0 RANGE OUT_N delay_generator

* next stage
XLOAD OUT_N 0 0 DRV DRV LOADOUT sky130_fd_sc_hd__inv_2
Cload OUT_N 0 5f

.control
save v(OUT_N) i(Vsup) v(IBIAS)
tran 0.02n 3200n
let half = {vdd}/2
let k = 1
while k <= 32
  meas tran width trig v(OUT_N) val=half fall=$&k targ v(OUT_N) val=half rise=$&k
  let widthns = width*1e9
  echo "$&k $&widthns" >> widths.txt
  let k = k + 1
end
meas tran isup avg i(Vsup) from=100n to=1600n
let vddc_ua = -isup*1e6
print vddc_ua
.endc
.end

Comparator testbench

.param vdd=1.8 vref=0.5
.param period=50n first=5n cycles=8
.include ../circuits/comparator.sp

* Supplies
Vlogic VLOGIC 0 {vdd}
Vsupply VSUPPLY 0 {vdd}
Rsupply VSUPPLY VDDC sky130_fd_pr__res_generic_m4 w=2 l=100

* Clock through a kit buffer
Vclock CK_IN 0 pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
XCKBUF CK_IN 0 0 VLOGIC VLOGIC CK sky130_fd_sc_hd__buf_4

* Reference through 10 kohm
Vref REF_SRC 0 {vref}
XRREF REF_SRC VREF 0 sky130_fd_pr__res_high_po_0p35 l=9.8

* Input below the reference on even cycles and above it on odd ones, switched in mid-reset
Vout OUT_SRC 0 pulse({vref-2m} {vref+2m} {first+35n} 1n 1n {period-1n} {2*period})
XROUT OUT_SRC VOUT 0 sky130_fd_pr__res_high_po_5p73 l=1

XDUT VDDC 0 CK VREF VOUT FIRE_NOW FIRE comparator

* Phase generator gate and calibration logic input buffer
XGATE FIRE_NOW VLOGIC 0 0 VLOGIC VLOGIC GATE_Y sky130_fd_sc_hd__nand2_1
XCGATE FIRE_NOW 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
XLOGIC FIRE 0 0 VLOGIC VLOGIC LOGIC_Y sky130_fd_sc_hd__buf_1

.csparam vdd={vdd} period={period} first={first} cycles={cycles}
.tran 20p {first+(cycles+1)*period}

.control
set num_threads=1
save v(ck) v(vref) v(fire_now) v(fire) i(vsupply)
run

* Walk the cycles
let half = vdd/2
let delay_worst = 0
let kick_worst = 0
let glitch_worst = 0
let wrong = 0
let k = 0
let firing = 0
while k < cycles
  let rise = first + k*period
  let before = rise - 1n
  let settle = rise + 22n
  let held = rise + period - 1n
  meas tran vbefore find v(vref) at=$&before
  meas tran vhigh max v(vref) from=$&rise to=$&settle
  meas tran vlow min v(vref) from=$&rise to=$&settle
  let kick = max(abs(vhigh - vbefore), abs(vbefore - vlow))
  if kick > kick_worst
    let kick_worst = kick
  end
  meas tran nowend find v(fire_now) at=$&settle
  meas tran heldend find v(fire) at=$&held
  let firing = 1 - firing
  if firing
    let start = rise - 2n
    let delay = 1
    meas tran delay trig v(ck) val=$&half rise=1 td=$&start targ v(fire_now) val=$&half rise=1 td=$&start
    if delay > delay_worst
      let delay_worst = delay
    end
    if nowend < 0.9*vdd
      let wrong = wrong + 1
    end
    if heldend < 0.9*vdd
      let wrong = wrong + 1
    end
  else
    meas tran nowpeak max v(fire_now) from=$&rise to=$&held
    if nowpeak > glitch_worst
      let glitch_worst = nowpeak
    end
    if nowpeak > 0.1
      let wrong = wrong + 1
    end
    if heldend > 0.1*vdd
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* Take the mean supply current over whole cycles
let from = first + period
let to = first + cycles*period
meas tran supply avg i(vsupply) from=$&from to=$&to

let delay_ns = delay_worst*1e9
let kick_mv = kick_worst*1e3
let current_ua = -supply*1e6
let skip_peak_mv = glitch_worst*1e3
let wrong_decisions = wrong
echo "delay_ns = $&delay_ns"
echo "kick_mv = $&kick_mv"
echo "current_ua = $&current_ua"
echo "skip_peak_mv = $&skip_peak_mv"
echo "wrong_decisions = $&wrong_decisions"
.endc

.end

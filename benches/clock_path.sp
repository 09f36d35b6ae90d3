clock path: receiver with the full fan-out and its own delay line

.include lib/clock_fanout.sp

.param period=166.667p
.param swing=0.35

vrx vrx 0 {vdd}
vdl vdl 0 {vdd}
vload vload 0 {vdd}

* forwarded clock, swing at the pad at dc, through a one-pole stand-in for the 4 dB channel
vsrc src 0 pulse(0 {2*swing} 20p 25p 25p {period/2-25p} {period})
rsrc src pad 50
cline pad 0 1.15p
vpad vpad 0 {vdd}
xpad pad vpad 0 pad
xterm pad vpad 0 rx_termination

xrx pad ck ckb vrx 0 clock_receiver
xfan ck ckb vload 0 clock_fanout
xdl ck ckb 0 0 0 0 0 0 code6 ckd ckdb vdl 0 delay_line
vcode code6 0 {vdd}

* samplers, divider and receiver copy
xload 0 vload ckd ckdl INVx6_ASAP7_75t_R
xloadb 0 vload ckdb ckdbl INVx6_ASAP7_75t_R
cwckd ckdl 0 {0.15f*wire}
cwckdb ckdbl 0 {0.15f*wire}

.option method=gear klu rshunt=1e9
.tran 1p 6n

.control
run
let half = 0.5*v(vrx)[0]

* duty cycles over one period after the ac coupling has settled
meas tran ckr1 when v(ck)=half rise=1 td=5n
meas tran ckf when v(ck)=half fall=1 td=$&ckr1
meas tran ckr2 when v(ck)=half rise=1 td=$&ckf
meas tran dr1 when v(ckd)=half rise=1 td=5n
meas tran df when v(ckd)=half fall=1 td=$&dr1
meas tran dr2 when v(ckd)=half rise=1 td=$&df
let ck_duty_pct = 100*(ckf - ckr1)/(ckr2 - ckr1)
let ckd_duty_pct = 100*(df - dr1)/(dr2 - dr1)

* complementary edges
let before = ckr1 - 40p
meas tran ckbf when v(ckb)=half fall=1 td=$&before
let before = ckf - 40p
meas tran ckbr when v(ckb)=half rise=1 td=$&before
let skew_rise_ps = (ckbf - ckr1)*1e12
let skew_fall_ps = (ckbr - ckf)*1e12

* receiver delay from the pad's mid level
meas tran padmax max v(pad) from=4n to=6n
meas tran padmin min v(pad) from=4n to=6n
let padmid = 0.5*(padmax + padmin)
let before = ckr1 - 166p
meas tran padr when v(pad)=$&padmid rise=1 td=$&before
let receiver_delay_ps = (ckr1 - padr)*1e12
let pad_swing_mv = (padmax - padmin)*1e3

* energy per bit at 12 Gb/s over 2 ns
meas tran qrx integ i(vrx) from=4n to=6n
meas tran qdl integ i(vdl) from=4n to=6n
let receiver_energy_pj = -qrx*v(vrx)[0]/24*1e12
let receiver_lane_energy_pj = receiver_energy_pj/16
let delay_line_energy_pj = -qdl*v(vdl)[0]/24*1e12

print ck_duty_pct ckd_duty_pct skew_rise_ps skew_fall_ps receiver_delay_ps pad_swing_mv
print receiver_energy_pj receiver_lane_energy_pj delay_line_energy_pj
.endc
.end

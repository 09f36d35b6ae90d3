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
xdl ck ckb u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16
+ u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32
+ u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48
+ u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 u64
+ u65 u66 u67 u68 u69 u70 u71 u72 u73 u74 u75 u76 u77 u78 u79 u80
+ u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94
+ ckd ckdb vdl 0 delay_line
* the middle code, 47, from the code register's flops
ru1 u1 vdl 1k
ru2 u2 vdl 1k
ru3 u3 vdl 1k
ru4 u4 vdl 1k
ru5 u5 vdl 1k
ru6 u6 vdl 1k
ru7 u7 vdl 1k
ru8 u8 vdl 1k
ru9 u9 vdl 1k
ru10 u10 vdl 1k
ru11 u11 vdl 1k
ru12 u12 vdl 1k
ru13 u13 vdl 1k
ru14 u14 vdl 1k
ru15 u15 vdl 1k
ru16 u16 vdl 1k
ru17 u17 vdl 1k
ru18 u18 vdl 1k
ru19 u19 vdl 1k
ru20 u20 vdl 1k
ru21 u21 vdl 1k
ru22 u22 vdl 1k
ru23 u23 vdl 1k
ru24 u24 vdl 1k
ru25 u25 vdl 1k
ru26 u26 vdl 1k
ru27 u27 vdl 1k
ru28 u28 vdl 1k
ru29 u29 vdl 1k
ru30 u30 vdl 1k
ru31 u31 vdl 1k
ru32 u32 vdl 1k
ru33 u33 vdl 1k
ru34 u34 vdl 1k
ru35 u35 vdl 1k
ru36 u36 vdl 1k
ru37 u37 vdl 1k
ru38 u38 vdl 1k
ru39 u39 vdl 1k
ru40 u40 vdl 1k
ru41 u41 vdl 1k
ru42 u42 vdl 1k
ru43 u43 vdl 1k
ru44 u44 vdl 1k
ru45 u45 vdl 1k
ru46 u46 vdl 1k
ru47 u47 vdl 1k
ru48 u48 0 1k
ru49 u49 0 1k
ru50 u50 0 1k
ru51 u51 0 1k
ru52 u52 0 1k
ru53 u53 0 1k
ru54 u54 0 1k
ru55 u55 0 1k
ru56 u56 0 1k
ru57 u57 0 1k
ru58 u58 0 1k
ru59 u59 0 1k
ru60 u60 0 1k
ru61 u61 0 1k
ru62 u62 0 1k
ru63 u63 0 1k
ru64 u64 0 1k
ru65 u65 0 1k
ru66 u66 0 1k
ru67 u67 0 1k
ru68 u68 0 1k
ru69 u69 0 1k
ru70 u70 0 1k
ru71 u71 0 1k
ru72 u72 0 1k
ru73 u73 0 1k
ru74 u74 0 1k
ru75 u75 0 1k
ru76 u76 0 1k
ru77 u77 0 1k
ru78 u78 0 1k
ru79 u79 0 1k
ru80 u80 0 1k
ru81 u81 0 1k
ru82 u82 0 1k
ru83 u83 0 1k
ru84 u84 0 1k
ru85 u85 0 1k
ru86 u86 0 1k
ru87 u87 0 1k
ru88 u88 0 1k
ru89 u89 0 1k
ru90 u90 0 1k
ru91 u91 0 1k
ru92 u92 0 1k
ru93 u93 0 1k
ru94 u94 0 1k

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

* charge pump and sign comparator alone, reset once a word, for the level that the pump's
* switched-capacitor bias settles to

vpd vdd 0 {vdd}
vrst rst_src 0 pulse({vdd} 0 0 20p 20p {2*ui-20p} {16*ui})
rrst rst_src rst_in 100
xrst 0 vdd rst_in rst_cp INVx2_ASAP7_75t_R
rup up 0 100
rdn dn 0 100
xcp up dn rst_cp vup vdn vdd 0 charge_pump
xsc vup vdn 0 sign vdd 0 sign_comparator

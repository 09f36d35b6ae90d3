* mirrors the delay line's input stage (a0, b0) and the stage after it; change both together
.subckt clock_fanout_lane ck ckb vload vss
Nan in ck vss vss nmos_rvt nfin=2
Nap in ck vload vload pmos_rvt nfin=2
Nbn out in vss vss nmos_rvt nfin=2
Nbp out in vload vload pmos_rvt nfin=2
Ncn inb ckb vss vss nmos_rvt nfin=2
Ncp inb ckb vload vload pmos_rvt nfin=2
Ndn outb inb vss vss nmos_rvt nfin=2
Ndp outb inb vload vload pmos_rvt nfin=2
cw_in in vss {0.15f*wire}
cw_inb inb vss {0.15f*wire}
cw_out out vss {0.15f*wire}
cw_outb outb vss {0.15f*wire}
* the first fine pair's gates and bank overlap at code 0
cout out vss {1f*cscale}
coutb outb vss {1f*cscale}
.ends clock_fanout_lane

.subckt clock_fanout ck ckb vload vss
x1 ck ckb vload vss clock_fanout_lane
x2 ck ckb vload vss clock_fanout_lane
x3 ck ckb vload vss clock_fanout_lane
x4 ck ckb vload vss clock_fanout_lane
x5 ck ckb vload vss clock_fanout_lane
x6 ck ckb vload vss clock_fanout_lane
x7 ck ckb vload vss clock_fanout_lane
x8 ck ckb vload vss clock_fanout_lane
x9 ck ckb vload vss clock_fanout_lane
x10 ck ckb vload vss clock_fanout_lane
x11 ck ckb vload vss clock_fanout_lane
x12 ck ckb vload vss clock_fanout_lane
x13 ck ckb vload vss clock_fanout_lane
x14 ck ckb vload vss clock_fanout_lane
x15 ck ckb vload vss clock_fanout_lane
x16 ck ckb vload vss clock_fanout_lane
x17 ck ckb vload vss clock_fanout_lane
.ends clock_fanout

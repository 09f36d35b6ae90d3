* the 17 other lanes' delay-line inputs on the clock receiver, as one set of device lines
* with m=17, because an m on a subcircuit call is ignored for the kit's devices. mirrors the
* delay line's input stage (a0, b0) and the stage after it; change both together

.subckt clock_fanout ck ckb vload vss
Nan in ck vss vss nmos_rvt nfin=2 m=17
Nap in ck vload vload pmos_rvt nfin=2 m=17
Nbn out in vss vss nmos_slvt nfin=3 m=17
Nbp out in vload vload pmos_slvt nfin=3 m=17
Ncn inb ckb vss vss nmos_rvt nfin=2 m=17
Ncp inb ckb vload vload pmos_rvt nfin=2 m=17
Ndn outb inb vss vss nmos_slvt nfin=3 m=17
Ndp outb inb vload vload pmos_slvt nfin=3 m=17
cw_in in vss {17*0.15f*wire}
cw_inb inb vss {17*0.15f*wire}
cw_out out vss {17*0.15f*wire}
cw_outb outb vss {17*0.15f*wire}

* stage 1's off switches at code 0
cout out vss {17*0.5f*cscale}
coutb outb vss {17*0.5f*cscale}
.ends clock_fanout

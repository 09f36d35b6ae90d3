.subckt clock_receiver pad ck ckb vdd vss

* ac coupling and self-biased inverter
* the inverter runs at a gain near -1 (rf over rin), so xb mirrors x and both halves
* below see equal swings. its switching point biases x and xb through rin and rf.
cac pad x {100f*cscale}
rin x mid {2k*rscale}
rf xb mid {8k*rscale}
N1n xb mid vss vss nmos_slvt nfin=4 $ slvt keeps the bias point well above threshold at ss
N1p xb mid vdd vdd pmos_slvt nfin=4

* first gain stage, one per half
N2an a2 x vss vss nmos_slvt nfin=4
N2ap a2 x vdd vdd pmos_slvt nfin=4
N2bn b2 xb vss vss nmos_slvt nfin=4
N2bp b2 xb vdd vdd pmos_slvt nfin=4
Nk2an b2 a2 vss vss nmos_rvt nfin=2
Nk2ap b2 a2 vdd vdd pmos_rvt nfin=2
Nk2bn a2 b2 vss vss nmos_rvt nfin=2
Nk2bp a2 b2 vdd vdd pmos_rvt nfin=2

* second gain stage
N3an a3 a2 vss vss nmos_rvt nfin=4
N3ap a3 a2 vdd vdd pmos_rvt nfin=4
N3bn b3 b2 vss vss nmos_rvt nfin=4
N3bp b3 b2 vdd vdd pmos_rvt nfin=4
Nk3an b3 a3 vss vss nmos_rvt nfin=2
Nk3ap b3 a3 vdd vdd pmos_rvt nfin=2
Nk3bn a3 b3 vss vss nmos_rvt nfin=2
Nk3bp a3 b3 vdd vdd pmos_rvt nfin=2

* drivers for 18 delay-line inputs
N4an ckb a3 vss vss nmos_rvt nfin=8 $ drives 18 lanes, one more p fin evens rise and fall
N4ap ckb a3 vdd vdd pmos_rvt nfin=9
N4bn ck b3 vss vss nmos_rvt nfin=8
N4bp ck b3 vdd vdd pmos_rvt nfin=9

* wire load
cw_x x vss {0.15f*wire}
cw_mid mid vss {0.15f*wire}
cw_xb xb vss {0.15f*wire}
cw_a2 a2 vss {0.15f*wire}
cw_b2 b2 vss {0.15f*wire}
cw_a3 a3 vss {0.15f*wire}
cw_b3 b3 vss {0.15f*wire}
cw_ck ck vss {0.15f*wire}
cw_ckb ckb vss {0.15f*wire}

.ends clock_receiver

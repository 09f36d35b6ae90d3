.subckt data_receiver in ref en dout vdd vss

* enable
Nep enb en vdd vdd pmos_rvt nfin=1
Nen enb en vss vss nmos_rvt nfin=1

* tail and input pair
Ntail tail enb vdd vdd pmos_rvt nfin=12 $ used as a switch, about 70 uA at tt and none with en low
Nin mir in tail vdd pmos_rvt nfin=8
Nref out ref tail vdd pmos_rvt nfin=8

* mirror load
Nld mir mir vss vss nmos_rvt nfin=5 $ mirror gain of 1.2: rising and falling line edges reach dout within 6 ps of each other at tt, ss and ff through the channel
Nlo out mir vss vss nmos_rvt nfin=6 $ gain 2 moved the threshold above ref and made rising edges 23 to 44 ps later than falling ones; at gain 1 out stayed high
Noff out enb vss vss nmos_rvt nfin=1 $ holds dout low while disabled

* output inverters
Np1 outb out vdd vdd pmos_rvt nfin=2 $ threshold near the middle of out's swing with the 1.2 mirror
Nn1 outb out vss vss nmos_rvt nfin=2
Np2 dout outb vdd vdd pmos_rvt nfin=4
Nn2 dout outb vss vss nmos_rvt nfin=4

cw_enb enb vss {0.15f*wire}
cw_tail tail vss {0.15f*wire}
cw_mir mir vss {0.15f*wire}
cw_out out vss {0.15f*wire}
cw_outb outb vss {0.15f*wire}
cw_dout dout vss {0.15f*wire}

.ends data_receiver

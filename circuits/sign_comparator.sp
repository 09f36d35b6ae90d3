.subckt sign_comparator vup vdn clk sign vdd vss

* clock
Nckp clkb clk vdd vdd pmos_rvt nfin=2
Nckn clkb clk vss vss nmos_rvt nfin=2

* tail and input pair, slvt because the inputs sit between 0 and 350 mV
Ntail tail clkb vdd vdd pmos_rvt nfin=8
Nup xu vup tail vdd pmos_slvt nfin=8 $ slvt and 8 fins: the pump levels sit low, and 8 fins keep the pair offset small
Ndn xd vdn tail vdd pmos_slvt nfin=8

* regeneration
Nlu ou od xu vdd pmos_rvt nfin=4
Nld od ou xd vdd pmos_rvt nfin=4
Nnu ou od vss vss nmos_rvt nfin=2
Nnd od ou vss vss nmos_rvt nfin=2

* reset
Nrxu xu clkb vss vss nmos_rvt nfin=2
Nrxd xd clkb vss vss nmos_rvt nfin=2
Nrou ou clkb vss vss nmos_rvt nfin=2
Nrod od clkb vss vss nmos_rvt nfin=2

* set-reset latch, od high sets
Nsp1 s1 ou vdd vdd pmos_rvt nfin=2
Nsp2 q qb s1 vdd pmos_rvt nfin=2
Nsn1 q ou vss vss nmos_rvt nfin=1
Nsn2 q qb vss vss nmos_rvt nfin=1
Nrp1 r1 od vdd vdd pmos_rvt nfin=2
Nrp2 qb q r1 vdd pmos_rvt nfin=2
Nrn1 qb od vss vss nmos_rvt nfin=1
Nrn2 qb q vss vss nmos_rvt nfin=1

* output
Nop sign qb vdd vdd pmos_rvt nfin=2
Non sign qb vss vss nmos_rvt nfin=2

cw_clkb clkb vss {0.15f*wire}
cw_tail tail vss {0.15f*wire}
cw_xu xu vss {0.15f*wire}
cw_xd xd vss {0.15f*wire}
cw_ou ou vss {0.15f*wire}
cw_od od vss {0.15f*wire}
cw_s1 s1 vss {0.15f*wire}
cw_q q vss {0.15f*wire}
cw_r1 r1 vss {0.15f*wire}
cw_qb qb vss {0.15f*wire}
cw_sign sign vss {0.15f*wire}

.ends sign_comparator

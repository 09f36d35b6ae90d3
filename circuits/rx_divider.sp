.subckt rx_divider ck ckb rst ck3 ck3b ck1g5 vdd vss

* reset
* Reset also acts on the slave keepers, because ck3 stops while rst is high and the second
* stage could not be cleared through its clock.
Nrsp rstb rst vdd vdd pmos_rvt nfin=1
Nrsn rstb rst vss vss nmos_rvt nfin=1

* divide by two
Ntan ty ckb tx vss nmos_rvt nfin=2
Ntap ty ck tx vdd pmos_rvt nfin=2
Ntmpa tm tx vdd vdd pmos_rvt nfin=2
Ntmpb tm rstb vdd vdd pmos_rvt nfin=2
Ntmna tm tx tms vss nmos_rvt nfin=2
Ntmnb tms rstb vss vss nmos_rvt nfin=2
Ntfp tfm tm vdd vdd pmos_rvt nfin=1
Ntfn tfm tm vss vss nmos_rvt nfin=1
Ntbn tfm ck tx vss nmos_rvt nfin=1
Ntbp tfm ckb tx vdd pmos_rvt nfin=1
Ntcn tm ck ty vss nmos_rvt nfin=2
Ntcp tm ckb ty vdd pmos_rvt nfin=2
Ntqp d3 ty vdd vdd pmos_rvt nfin=2
Ntqn d3 ty vss vss nmos_rvt nfin=2
Ntgpa tfs d3 vdd vdd pmos_rvt nfin=1
Ntgpb tfs rstb vdd vdd pmos_rvt nfin=1
Ntgna tfs d3 tfss vss nmos_rvt nfin=1
Ntgnb tfss rstb vss vss nmos_rvt nfin=1
Ntdn tfs ckb ty vss nmos_rvt nfin=1
Ntdp tfs ck ty vdd pmos_rvt nfin=1

* ck3 outputs
Nb3p ck3b d3 vdd vdd pmos_rvt nfin=4
Nb3n ck3b d3 vss vss nmos_rvt nfin=4
Nc3p ck3 ck3b vdd vdd pmos_rvt nfin=4
Nc3n ck3 ck3b vss vss nmos_rvt nfin=4

* divide by four
Nuan uy ck3b ux vss nmos_rvt nfin=1
Nuap uy ck3 ux vdd pmos_rvt nfin=1
Numpa um ux vdd vdd pmos_rvt nfin=1
Numpb um rstb vdd vdd pmos_rvt nfin=1
Numna um ux ums vss nmos_rvt nfin=1
Numnb ums rstb vss vss nmos_rvt nfin=1
Nufp ufm um vdd vdd pmos_rvt nfin=1
Nufn ufm um vss vss nmos_rvt nfin=1
Nubn ufm ck3 ux vss nmos_rvt nfin=1
Nubp ufm ck3b ux vdd pmos_rvt nfin=1
Nucn um ck3 uy vss nmos_rvt nfin=1
Nucp um ck3b uy vdd pmos_rvt nfin=1
Nuqp d5 uy vdd vdd pmos_rvt nfin=1
Nuqn d5 uy vss vss nmos_rvt nfin=1
Nugpa ufs d5 vdd vdd pmos_rvt nfin=1
Nugpb ufs rstb vdd vdd pmos_rvt nfin=1
Nugna ufs d5 ufss vss nmos_rvt nfin=1
Nugnb ufss rstb vss vss nmos_rvt nfin=1
Nudn ufs ck3b uy vss nmos_rvt nfin=1
Nudp ufs ck3 uy vdd pmos_rvt nfin=1

* ck1g5 output
Nb5p ck5b d5 vdd vdd pmos_rvt nfin=2
Nb5n ck5b d5 vss vss nmos_rvt nfin=2
Nc5p ck1g5 ck5b vdd vdd pmos_rvt nfin=6 $ drives both deserializers and the gearbox flops
Nc5n ck1g5 ck5b vss vss nmos_rvt nfin=6

* wire loads
cw_rstb rstb vss {0.15f*wire}
cw_tms tms vss {0.15f*wire}
cw_tfss tfss vss {0.15f*wire}
cw_tx tx vss {0.15f*wire}
cw_tm tm vss {0.15f*wire}
cw_tfm tfm vss {0.15f*wire}
cw_ty ty vss {0.15f*wire}
cw_tfs tfs vss {0.15f*wire}
cw_d3 d3 vss {0.15f*wire}
cw_ck3b ck3b vss {0.15f*wire}
cw_ck3 ck3 vss {0.15f*wire}
cw_ums ums vss {0.15f*wire}
cw_ufss ufss vss {0.15f*wire}
cw_ux ux vss {0.15f*wire}
cw_um um vss {0.15f*wire}
cw_ufm ufm vss {0.15f*wire}
cw_uy uy vss {0.15f*wire}
cw_ufs ufs vss {0.15f*wire}
cw_d5 d5 vss {0.15f*wire}
cw_ck5b ck5b vss {0.15f*wire}
cw_ck1g5 ck1g5 vss {0.15f*wire}
.ends rx_divider

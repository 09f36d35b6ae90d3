.subckt tx_driver din pad vdd vss

* pre-driver
Nap a din vdd vdd pmos_rvt nfin=7
Nan a din vss vss nmos_rvt nfin=4
Nbp b a vdd vdd pmos_rvt nfin=14
Nbn b a vss vss nmos_rvt nfin=10
Ncp gate b vdd vdd pmos_rvt nfin=60 $ sets the pad edge near 15 ps at tt
Ncn gate b vss vss nmos_rvt nfin=46 $ trimmed against ncp for the clock lane's duty cycle

* output stage
Npu up gate vdd vdd pmos_slvt nfin=864 $ slvt needs the fewest fins for 8 ohm and spreads least over corners
Npd dn gate vss vss nmos_slvt nfin=650 $ matches the pull-up so the pad crosses mid-swing halfway through the gate edge
rup up pad {41*rscale} $ puts ss and ff equally inside 37.5 to 62.5 ohm
rdn dn pad {41*rscale}

* wire loads
cw_a a vss {0.15f*wire}
cw_b b vss {0.15f*wire}
cw_gate gate vss {0.15f*wire}
cw_up up vss {0.15f*wire}
cw_dn dn vss {0.15f*wire}
cw_pad pad vss {0.15f*wire}

.ends tx_driver

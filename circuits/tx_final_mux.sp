.subckt tx_final_mux even odd ck ckb dout vdd vss

* clocked inverters, even while ck is high and odd while ck is low
No1 out_pa even vdd vdd pmos_rvt nfin=4 $ 4 fins against 2 balance the edges of the forwarded clock
No2 dout ckb out_pa vdd pmos_rvt nfin=4
No3 dout ck out_na vss nmos_rvt nfin=2
No4 out_na even vss vss nmos_rvt nfin=2
No5 out_pb odd vdd vdd pmos_rvt nfin=4
No6 dout ck out_pb vdd pmos_rvt nfin=4
No7 dout ckb out_nb vss nmos_rvt nfin=2
No8 out_nb odd vss vss nmos_rvt nfin=2

* wire loads
cw_out_pa out_pa vss {0.15f*wire}
cw_out_na out_na vss {0.15f*wire}
cw_out_pb out_pb vss {0.15f*wire}
cw_out_nb out_nb vss {0.15f*wire}
cw_dout dout vss {0.15f*wire}

.ends tx_final_mux

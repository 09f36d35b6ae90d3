* detector path for isolated transitions: data through the tx driver and the trace, ckd from
* kit inverters standing in for the delay line's output stage; the script adds the supply,
* rx_divider and the ckd loads

* tx supply
vtx vdd_tx 0 pwl(0 0 {tramp} {vdd})

* ckd and ckdb, each source the inverse of its clock
rckd ckd_src ckd_in 100
xckd 0 vdd ckd_in ckd INVx4_ASAP7_75t_R
rckdb ckdb_src ckdb_in 100
xckdb 0 vdd ckdb_in ckdb INVx4_ASAP7_75t_R

* data lane, neighbours quiet behind 50 ohm
rdata data_src din 100
xdrv din pad_tx vdd_tx 0 tx_driver
xpadtx pad_tx vdd_tx 0 pad
rquieta quiet_a 0 50
rquietb quiet_b 0 50
xch quiet_a pad_tx quiet_b quiet_af pad_rx quiet_bf channel
xfara quiet_af 0 aggressor_end
xfarb quiet_bf 0 aggressor_end
xpadrx pad_rx vdd 0 pad
xterm pad_rx vdd 0 rx_termination

* reference through 1 kohm
vrefsrc ref_src 0 {vdd/4}
rref ref_src ref 1k
cref ref 0 2p
.ic v(ref)={vdd/4}

* detector path, on once rx_divider leaves reset
xdeton 0 vdd rst detector_on INVx1_ASAP7_75t_R
xdrx pad_rx ref detector_on din_pd vdd 0 data_receiver
xcopy ckd ckdb detector_on ckp ckpb vdd 0 receiver_copy
xpd din_pd ckp ckpb en_pd phase up dn vdd 0 phase_detector
xcp up dn rst_cp vup vdn vdd 0 charge_pump
xsc vup vdn clk_sc decision vdd 0 sign_comparator

* word timing, with the logic's sign flops on ck1g5
xwords ckd ck3 ck1g5 detector_on decision phase en_pd clk_sc rst_cp sign sign_valid vdd 0 word_timing
xfsign 0 vdd ck1g5 sign fsign DFFHQNx1_ASAP7_75t_R
xfvalid 0 vdd ck1g5 sign_valid fvalid DFFHQNx1_ASAP7_75t_R

.subckt deserializer din ck ck3 ck3b ck1g5 q0 q1 q2 q3 vdd vss

* ck3 and ck3b are left unused. A stage clocked from them would race the din of either the
* even or the odd instance, since the two change half a ck period apart.

* shift clock
* The shift register samples din three inverters after ck falls, near the middle of the
* window in which the sampler's output is stable.
Nsc1p sck1 ck vdd vdd pmos_rvt nfin=2 $ small, so the sampler clock sees little extra load
Nsc1n sck1 ck vss vss nmos_rvt nfin=2
Nsc2p sck2 sck1 vdd vdd pmos_rvt nfin=2
Nsc2n sck2 sck1 vss vss nmos_rvt nfin=2
Nsc3p sck sck2 vdd vdd pmos_rvt nfin=4 $ drives the clock gates of four shift stages
Nsc3n sck sck2 vss vss nmos_rvt nfin=4
Nsc4p sckb sck vdd vdd pmos_rvt nfin=4
Nsc4n sckb sck vss vss nmos_rvt nfin=4

* load clock
* The outputs load on the falling edge of ck1g5, where both instances' shift registers are
* settled, and the gearbox flops get half a ck1g5 period of setup and hold.
Nlc1p lck ck1g5 vdd vdd pmos_rvt nfin=2
Nlc1n lck ck1g5 vss vss nmos_rvt nfin=2
Nlc2p lckb lck vdd vdd pmos_rvt nfin=2
Nlc2n lckb lck vss vss nmos_rvt nfin=2

* shift stage 1
Ns1an din sckb s1x vss nmos_rvt nfin=1
Ns1ap din sck s1x vdd pmos_rvt nfin=1
Ns1mp s1m s1x vdd vdd pmos_rvt nfin=1
Ns1mn s1m s1x vss vss nmos_rvt nfin=1
Ns1fp s1fm s1m vdd vdd pmos_rvt nfin=1
Ns1fn s1fm s1m vss vss nmos_rvt nfin=1
Ns1bn s1fm sck s1x vss nmos_rvt nfin=1
Ns1bp s1fm sckb s1x vdd pmos_rvt nfin=1
Ns1cn s1m sck s1y vss nmos_rvt nfin=1
Ns1cp s1m sckb s1y vdd pmos_rvt nfin=1
Ns1qp s1 s1y vdd vdd pmos_rvt nfin=1
Ns1qn s1 s1y vss vss nmos_rvt nfin=1
Ns1gp s1fs s1 vdd vdd pmos_rvt nfin=1
Ns1gn s1fs s1 vss vss nmos_rvt nfin=1
Ns1dn s1fs sckb s1y vss nmos_rvt nfin=1
Ns1dp s1fs sck s1y vdd pmos_rvt nfin=1

* shift stage 2
Ns2an s1 sckb s2x vss nmos_rvt nfin=1
Ns2ap s1 sck s2x vdd pmos_rvt nfin=1
Ns2mp s2m s2x vdd vdd pmos_rvt nfin=1
Ns2mn s2m s2x vss vss nmos_rvt nfin=1
Ns2fp s2fm s2m vdd vdd pmos_rvt nfin=1
Ns2fn s2fm s2m vss vss nmos_rvt nfin=1
Ns2bn s2fm sck s2x vss nmos_rvt nfin=1
Ns2bp s2fm sckb s2x vdd pmos_rvt nfin=1
Ns2cn s2m sck s2y vss nmos_rvt nfin=1
Ns2cp s2m sckb s2y vdd pmos_rvt nfin=1
Ns2qp s2 s2y vdd vdd pmos_rvt nfin=1
Ns2qn s2 s2y vss vss nmos_rvt nfin=1
Ns2gp s2fs s2 vdd vdd pmos_rvt nfin=1
Ns2gn s2fs s2 vss vss nmos_rvt nfin=1
Ns2dn s2fs sckb s2y vss nmos_rvt nfin=1
Ns2dp s2fs sck s2y vdd pmos_rvt nfin=1

* shift stage 3
Ns3an s2 sckb s3x vss nmos_rvt nfin=1
Ns3ap s2 sck s3x vdd pmos_rvt nfin=1
Ns3mp s3m s3x vdd vdd pmos_rvt nfin=1
Ns3mn s3m s3x vss vss nmos_rvt nfin=1
Ns3fp s3fm s3m vdd vdd pmos_rvt nfin=1
Ns3fn s3fm s3m vss vss nmos_rvt nfin=1
Ns3bn s3fm sck s3x vss nmos_rvt nfin=1
Ns3bp s3fm sckb s3x vdd pmos_rvt nfin=1
Ns3cn s3m sck s3y vss nmos_rvt nfin=1
Ns3cp s3m sckb s3y vdd pmos_rvt nfin=1
Ns3qp s3 s3y vdd vdd pmos_rvt nfin=1
Ns3qn s3 s3y vss vss nmos_rvt nfin=1
Ns3gp s3fs s3 vdd vdd pmos_rvt nfin=1
Ns3gn s3fs s3 vss vss nmos_rvt nfin=1
Ns3dn s3fs sckb s3y vss nmos_rvt nfin=1
Ns3dp s3fs sck s3y vdd pmos_rvt nfin=1

* shift stage 4
Ns4an s3 sckb s4x vss nmos_rvt nfin=1
Ns4ap s3 sck s4x vdd pmos_rvt nfin=1
Ns4mp s4m s4x vdd vdd pmos_rvt nfin=1
Ns4mn s4m s4x vss vss nmos_rvt nfin=1
Ns4fp s4fm s4m vdd vdd pmos_rvt nfin=1
Ns4fn s4fm s4m vss vss nmos_rvt nfin=1
Ns4bn s4fm sck s4x vss nmos_rvt nfin=1
Ns4bp s4fm sckb s4x vdd pmos_rvt nfin=1
Ns4cn s4m sck s4y vss nmos_rvt nfin=1
Ns4cp s4m sckb s4y vdd pmos_rvt nfin=1
Ns4qp s4 s4y vdd vdd pmos_rvt nfin=1
Ns4qn s4 s4y vss vss nmos_rvt nfin=1
Ns4gp s4fs s4 vdd vdd pmos_rvt nfin=1
Ns4gn s4fs s4 vss vss nmos_rvt nfin=1
Ns4dn s4fs sckb s4y vss nmos_rvt nfin=1
Ns4dp s4fs sck s4y vdd pmos_rvt nfin=1

* output q0
No4an s4 lckb o4x vss nmos_rvt nfin=1
No4ap s4 lck o4x vdd pmos_rvt nfin=1
No4mp o4m o4x vdd vdd pmos_rvt nfin=1
No4mn o4m o4x vss vss nmos_rvt nfin=1
No4fp o4fm o4m vdd vdd pmos_rvt nfin=1
No4fn o4fm o4m vss vss nmos_rvt nfin=1
No4bn o4fm lck o4x vss nmos_rvt nfin=1
No4bp o4fm lckb o4x vdd pmos_rvt nfin=1
No4cn o4m lck o4y vss nmos_rvt nfin=1
No4cp o4m lckb o4y vdd pmos_rvt nfin=1
No4qp q0 o4y vdd vdd pmos_rvt nfin=2
No4qn q0 o4y vss vss nmos_rvt nfin=2
No4gp o4fs q0 vdd vdd pmos_rvt nfin=1
No4gn o4fs q0 vss vss nmos_rvt nfin=1
No4dn o4fs lckb o4y vss nmos_rvt nfin=1
No4dp o4fs lck o4y vdd pmos_rvt nfin=1

* output q1
No3an s3 lckb o3x vss nmos_rvt nfin=1
No3ap s3 lck o3x vdd pmos_rvt nfin=1
No3mp o3m o3x vdd vdd pmos_rvt nfin=1
No3mn o3m o3x vss vss nmos_rvt nfin=1
No3fp o3fm o3m vdd vdd pmos_rvt nfin=1
No3fn o3fm o3m vss vss nmos_rvt nfin=1
No3bn o3fm lck o3x vss nmos_rvt nfin=1
No3bp o3fm lckb o3x vdd pmos_rvt nfin=1
No3cn o3m lck o3y vss nmos_rvt nfin=1
No3cp o3m lckb o3y vdd pmos_rvt nfin=1
No3qp q1 o3y vdd vdd pmos_rvt nfin=2
No3qn q1 o3y vss vss nmos_rvt nfin=2
No3gp o3fs q1 vdd vdd pmos_rvt nfin=1
No3gn o3fs q1 vss vss nmos_rvt nfin=1
No3dn o3fs lckb o3y vss nmos_rvt nfin=1
No3dp o3fs lck o3y vdd pmos_rvt nfin=1

* output q2
No2an s2 lckb o2x vss nmos_rvt nfin=1
No2ap s2 lck o2x vdd pmos_rvt nfin=1
No2mp o2m o2x vdd vdd pmos_rvt nfin=1
No2mn o2m o2x vss vss nmos_rvt nfin=1
No2fp o2fm o2m vdd vdd pmos_rvt nfin=1
No2fn o2fm o2m vss vss nmos_rvt nfin=1
No2bn o2fm lck o2x vss nmos_rvt nfin=1
No2bp o2fm lckb o2x vdd pmos_rvt nfin=1
No2cn o2m lck o2y vss nmos_rvt nfin=1
No2cp o2m lckb o2y vdd pmos_rvt nfin=1
No2qp q2 o2y vdd vdd pmos_rvt nfin=2
No2qn q2 o2y vss vss nmos_rvt nfin=2
No2gp o2fs q2 vdd vdd pmos_rvt nfin=1
No2gn o2fs q2 vss vss nmos_rvt nfin=1
No2dn o2fs lckb o2y vss nmos_rvt nfin=1
No2dp o2fs lck o2y vdd pmos_rvt nfin=1

* output q3
No1an s1 lckb o1x vss nmos_rvt nfin=1
No1ap s1 lck o1x vdd pmos_rvt nfin=1
No1mp o1m o1x vdd vdd pmos_rvt nfin=1
No1mn o1m o1x vss vss nmos_rvt nfin=1
No1fp o1fm o1m vdd vdd pmos_rvt nfin=1
No1fn o1fm o1m vss vss nmos_rvt nfin=1
No1bn o1fm lck o1x vss nmos_rvt nfin=1
No1bp o1fm lckb o1x vdd pmos_rvt nfin=1
No1cn o1m lck o1y vss nmos_rvt nfin=1
No1cp o1m lckb o1y vdd pmos_rvt nfin=1
No1qp q3 o1y vdd vdd pmos_rvt nfin=2
No1qn q3 o1y vss vss nmos_rvt nfin=2
No1gp o1fs q3 vdd vdd pmos_rvt nfin=1
No1gn o1fs q3 vss vss nmos_rvt nfin=1
No1dn o1fs lckb o1y vss nmos_rvt nfin=1
No1dp o1fs lck o1y vdd pmos_rvt nfin=1

* wire loads
cw_sck1 sck1 vss {0.15f*wire}
cw_sck2 sck2 vss {0.15f*wire}
cw_sck sck vss {0.15f*wire}
cw_sckb sckb vss {0.15f*wire}
cw_lck lck vss {0.15f*wire}
cw_lckb lckb vss {0.15f*wire}
cw_s1x s1x vss {0.15f*wire}
cw_s1m s1m vss {0.15f*wire}
cw_s1fm s1fm vss {0.15f*wire}
cw_s1y s1y vss {0.15f*wire}
cw_s1fs s1fs vss {0.15f*wire}
cw_s1 s1 vss {0.15f*wire}
cw_s2x s2x vss {0.15f*wire}
cw_s2m s2m vss {0.15f*wire}
cw_s2fm s2fm vss {0.15f*wire}
cw_s2y s2y vss {0.15f*wire}
cw_s2fs s2fs vss {0.15f*wire}
cw_s2 s2 vss {0.15f*wire}
cw_s3x s3x vss {0.15f*wire}
cw_s3m s3m vss {0.15f*wire}
cw_s3fm s3fm vss {0.15f*wire}
cw_s3y s3y vss {0.15f*wire}
cw_s3fs s3fs vss {0.15f*wire}
cw_s3 s3 vss {0.15f*wire}
cw_s4x s4x vss {0.15f*wire}
cw_s4m s4m vss {0.15f*wire}
cw_s4fm s4fm vss {0.15f*wire}
cw_s4y s4y vss {0.15f*wire}
cw_s4fs s4fs vss {0.15f*wire}
cw_s4 s4 vss {0.15f*wire}
cw_o4x o4x vss {0.15f*wire}
cw_o4m o4m vss {0.15f*wire}
cw_o4fm o4fm vss {0.15f*wire}
cw_o4y o4y vss {0.15f*wire}
cw_o4fs o4fs vss {0.15f*wire}
cw_q0 q0 vss {0.15f*wire}
cw_o3x o3x vss {0.15f*wire}
cw_o3m o3m vss {0.15f*wire}
cw_o3fm o3fm vss {0.15f*wire}
cw_o3y o3y vss {0.15f*wire}
cw_o3fs o3fs vss {0.15f*wire}
cw_q1 q1 vss {0.15f*wire}
cw_o2x o2x vss {0.15f*wire}
cw_o2m o2m vss {0.15f*wire}
cw_o2fm o2fm vss {0.15f*wire}
cw_o2y o2y vss {0.15f*wire}
cw_o2fs o2fs vss {0.15f*wire}
cw_q2 q2 vss {0.15f*wire}
cw_o1x o1x vss {0.15f*wire}
cw_o1m o1m vss {0.15f*wire}
cw_o1fm o1fm vss {0.15f*wire}
cw_o1y o1y vss {0.15f*wire}
cw_o1fs o1fs vss {0.15f*wire}
cw_q3 q3 vss {0.15f*wire}
.ends deserializer

.subckt receiver_copy ck ckb en ckp ckpb vdd vss

* enable
Nep enb en vdd vdd pmos_rvt nfin=1
Nen enb en vss vss nmos_rvt nfin=1

* attenuator to line swing
* the capacitors halve the edge and the resistors the level with equal time
* constants, so the copy adds no lag of its own
r1a ck att {20k*rscale}
c1a ck att {4f*cscale}
r2a att bot {20k*rscale}
c2a att vss {3.4f*cscale}
r1b ckb attb {20k*rscale}
c1b ckb attb {4f*cscale}
r2b attb bot {20k*rscale}
c2b attb vss {3.4f*cscale}

* reference at a quarter of the supply, as the line's
rtop vdd mid {30k*rscale}
rbot mid bot {10k*rscale}
cm mid vss {20f*cscale}
Nbot bot en vss vss nmos_rvt nfin=16 $ keeps the divider bottom within 15 mV of ground

* comparator for ckp, a copy of data_receiver
Ntail tail enb vdd vdd pmos_rvt nfin=12
Nin mir att tail vdd pmos_rvt nfin=8
Nref out mid tail vdd pmos_rvt nfin=8
Nld mir mir vss vss nmos_rvt nfin=5 $ mirror as data_receiver's
Nlo out mir vss vss nmos_rvt nfin=6
Noff out enb vss vss nmos_rvt nfin=1
Np1 outb out vdd vdd pmos_rvt nfin=2 $ as data_receiver, so that ckp keeps its duty cycle
Nn1 outb out vss vss nmos_rvt nfin=2
Np2 outd outb vdd vdd pmos_rvt nfin=1 $ two small stages delay ckp by the samplers' aperture and the receiver's slower line edge
Nn2 outd outb vss vss nmos_rvt nfin=1
Np3 outdb outd vdd vdd pmos_rvt nfin=3
Nn3 outdb outd vss vss nmos_rvt nfin=3
Np4 ckp outdb vdd vdd pmos_rvt nfin=4
Nn4 ckp outdb vss vss nmos_rvt nfin=4

* comparator for ckpb
Ntailb tailb enb vdd vdd pmos_rvt nfin=12
Ninb mirb attb tailb vdd pmos_rvt nfin=8
Nrefb outc mid tailb vdd pmos_rvt nfin=8
Nldb mirb mirb vss vss nmos_rvt nfin=5
Nlob outc mirb vss vss nmos_rvt nfin=6
Noffb outc enb vss vss nmos_rvt nfin=1
Np1b outcb outc vdd vdd pmos_rvt nfin=2
Nn1b outcb outc vss vss nmos_rvt nfin=2
Np2b outcd outcb vdd vdd pmos_rvt nfin=1
Nn2b outcd outcb vss vss nmos_rvt nfin=1
Np3b outcdb outcd vdd vdd pmos_rvt nfin=3
Nn3b outcdb outcd vss vss nmos_rvt nfin=3
Np4b ckpb outcdb vdd vdd pmos_rvt nfin=4
Nn4b ckpb outcdb vss vss nmos_rvt nfin=4

cw_enb enb vss {0.15f*wire}
cw_att att vss {0.15f*wire}
cw_attb attb vss {0.15f*wire}
cw_bot bot vss {0.15f*wire}
cw_mid mid vss {0.15f*wire}
cw_tail tail vss {0.15f*wire}
cw_mir mir vss {0.15f*wire}
cw_out out vss {0.15f*wire}
cw_outb outb vss {0.15f*wire}
cw_outd outd vss {0.15f*wire}
cw_outdb outdb vss {0.15f*wire}
cw_ckp ckp vss {0.15f*wire}
cw_tailb tailb vss {0.15f*wire}
cw_mirb mirb vss {0.15f*wire}
cw_outc outc vss {0.15f*wire}
cw_outcb outcb vss {0.15f*wire}
cw_outcd outcd vss {0.15f*wire}
cw_outcdb outcdb vss {0.15f*wire}
cw_ckpb ckpb vss {0.15f*wire}

.ends receiver_copy

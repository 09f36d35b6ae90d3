.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst dout ck1g5 vdd vss

* reset retiming
* rst is taken on the falling edge so that the three counters below leave reset on the same rising edge.
Nran rst ck reset_m vss nmos_rvt nfin=1
Nrap rst ckb reset_m vdd pmos_rvt nfin=1
Nrbp reset_mb reset_m vdd vdd pmos_rvt nfin=1
Nrbn reset_mb reset_m vss vss nmos_rvt nfin=1
Nrcp reset_mfb reset_mb vdd vdd pmos_rvt nfin=1
Nrcn reset_mfb reset_mb vss vss nmos_rvt nfin=1
Nrdn reset_mfb ckb reset_m vss nmos_rvt nfin=1
Nrdp reset_mfb ck reset_m vdd pmos_rvt nfin=1
Nren reset_mb ckb reset_s vss nmos_rvt nfin=1
Nrep reset_mb ck reset_s vdd pmos_rvt nfin=1
Nrfp reset reset_s vdd vdd pmos_rvt nfin=1
Nrfn reset reset_s vss vss nmos_rvt nfin=1
Nrgp resetb reset vdd vdd pmos_rvt nfin=1
Nrgn resetb reset vss vss nmos_rvt nfin=1
Nrhn resetb ck reset_s vss nmos_rvt nfin=1
Nrhp resetb ckb reset_s vdd pmos_rvt nfin=1

* divide by two
Nntpa ck3_nor ck3 vdd vdd pmos_rvt nfin=2
Nntpb ck3_next reset ck3_nor vdd pmos_rvt nfin=2
Nntna ck3_next ck3 vss vss nmos_rvt nfin=1
Nntnb ck3_next reset vss vss nmos_rvt nfin=1

Ntan ck3_next ckb ck3_m vss nmos_rvt nfin=1
Ntap ck3_next ck ck3_m vdd pmos_rvt nfin=1
Ntbp ck3_mb ck3_m vdd vdd pmos_rvt nfin=1
Ntbn ck3_mb ck3_m vss vss nmos_rvt nfin=1
Ntcp ck3_mfb ck3_mb vdd vdd pmos_rvt nfin=1
Ntcn ck3_mfb ck3_mb vss vss nmos_rvt nfin=1
Ntdn ck3_mfb ck ck3_m vss nmos_rvt nfin=1
Ntdp ck3_mfb ckb ck3_m vdd pmos_rvt nfin=1
Nten ck3_mb ck ck3_s vss nmos_rvt nfin=1
Ntep ck3_mb ckb ck3_s vdd pmos_rvt nfin=1
Ntfp ck3 ck3_s vdd vdd pmos_rvt nfin=2
Ntfn ck3 ck3_s vss vss nmos_rvt nfin=2
Ntgp ck3b ck3 vdd vdd pmos_rvt nfin=2
Ntgn ck3b ck3 vss vss nmos_rvt nfin=2
Nthn ck3b ckb ck3_s vss nmos_rvt nfin=1
Nthp ck3b ck ck3_s vdd pmos_rvt nfin=1

* ck3 half a period later
Nhan ck3 ckb ck3d_s vss nmos_rvt nfin=1
Nhap ck3 ck ck3d_s vdd pmos_rvt nfin=1
Nhbp ck3db ck3d_s vdd vdd pmos_rvt nfin=2
Nhbn ck3db ck3d_s vss vss nmos_rvt nfin=2
Nhcp ck3d ck3db vdd vdd pmos_rvt nfin=2
Nhcn ck3d ck3db vss vss nmos_rvt nfin=2
Nhdn ck3d ck ck3d_s vss nmos_rvt nfin=1
Nhdp ck3d ckb ck3d_s vdd pmos_rvt nfin=1

* divide by four
Njapa ph0_nor ph2 vdd vdd pmos_rvt nfin=2
Njapb ph0_next reset ph0_nor vdd pmos_rvt nfin=2
Njana ph0_next ph2 vss vss nmos_rvt nfin=1
Njanb ph0_next reset vss vss nmos_rvt nfin=1
Njbpa ph2_nor ph0b vdd vdd pmos_rvt nfin=2
Njbpb ph2_next reset ph2_nor vdd pmos_rvt nfin=2
Njbna ph2_next ph0b vss vss nmos_rvt nfin=1
Njbnb ph2_next reset vss vss nmos_rvt nfin=1

Njaan ph0_next ckb ph0_m vss nmos_rvt nfin=1
Njaap ph0_next ck ph0_m vdd pmos_rvt nfin=1
Njabp ph0_mb ph0_m vdd vdd pmos_rvt nfin=1
Njabn ph0_mb ph0_m vss vss nmos_rvt nfin=1
Njacp ph0_mfb ph0_mb vdd vdd pmos_rvt nfin=1
Njacn ph0_mfb ph0_mb vss vss nmos_rvt nfin=1
Njadn ph0_mfb ck ph0_m vss nmos_rvt nfin=1
Njadp ph0_mfb ckb ph0_m vdd pmos_rvt nfin=1
Njaen ph0_mb ck ph0_s vss nmos_rvt nfin=1
Njaep ph0_mb ckb ph0_s vdd pmos_rvt nfin=1
Njafp ph0 ph0_s vdd vdd pmos_rvt nfin=2
Njafn ph0 ph0_s vss vss nmos_rvt nfin=2
Njagp ph0b ph0 vdd vdd pmos_rvt nfin=2
Njagn ph0b ph0 vss vss nmos_rvt nfin=2
Njahn ph0b ckb ph0_s vss nmos_rvt nfin=1
Njahp ph0b ck ph0_s vdd pmos_rvt nfin=1

Njban ph2_next ckb ph2_m vss nmos_rvt nfin=1
Njbap ph2_next ck ph2_m vdd pmos_rvt nfin=1
Njbbp ph2_mb ph2_m vdd vdd pmos_rvt nfin=1
Njbbn ph2_mb ph2_m vss vss nmos_rvt nfin=1
Njbcp ph2_mfb ph2_mb vdd vdd pmos_rvt nfin=1
Njbcn ph2_mfb ph2_mb vss vss nmos_rvt nfin=1
Njbdn ph2_mfb ck ph2_m vss nmos_rvt nfin=1
Njbdp ph2_mfb ckb ph2_m vdd pmos_rvt nfin=1
Njben ph2_mb ck ph2_s vss nmos_rvt nfin=1
Njbep ph2_mb ckb ph2_s vdd pmos_rvt nfin=1
Njbfp ph2 ph2_s vdd vdd pmos_rvt nfin=2
Njbfn ph2 ph2_s vss vss nmos_rvt nfin=2
Njbgp ph2b ph2 vdd vdd pmos_rvt nfin=2
Njbgn ph2b ph2 vss vss nmos_rvt nfin=2
Njbhn ph2b ckb ph2_s vss nmos_rvt nfin=1
Njbhp ph2b ck ph2_s vdd pmos_rvt nfin=1

* odd phases
Npaan ph0 ckb ph1_s vss nmos_rvt nfin=1
Npaap ph0 ck ph1_s vdd pmos_rvt nfin=1
Npabp ph1b ph1_s vdd vdd pmos_rvt nfin=2
Npabn ph1b ph1_s vss vss nmos_rvt nfin=2
Npacp ph1 ph1b vdd vdd pmos_rvt nfin=2
Npacn ph1 ph1b vss vss nmos_rvt nfin=2
Npadn ph1 ck ph1_s vss nmos_rvt nfin=1
Npadp ph1 ckb ph1_s vdd pmos_rvt nfin=1

Npban ph2 ckb ph3_s vss nmos_rvt nfin=1
Npbap ph2 ck ph3_s vdd pmos_rvt nfin=1
Npbbp ph3b ph3_s vdd vdd pmos_rvt nfin=2
Npbbn ph3b ph3_s vss vss nmos_rvt nfin=2
Npbcp ph3 ph3b vdd vdd pmos_rvt nfin=2
Npbcn ph3 ph3b vss vss nmos_rvt nfin=2
Npbdn ph3 ck ph3_s vss nmos_rvt nfin=1
Npbdp ph3 ckb ph3_s vdd pmos_rvt nfin=1

* word clock out
Nwcp ck1g5 ph3b vdd vdd pmos_rvt nfin=4 $ drives the launch flops in the logic
Nwcn ck1g5 ph3b vss vss nmos_rvt nfin=4

* each capture edge sits at least a UI clear of the launch on ck1g5 and of the 8:4 selects that read the bit.

* capture d0 to d2
Nc0an d0 ph1 held0_m vss nmos_rvt nfin=1
Nc0ap d0 ph1b held0_m vdd pmos_rvt nfin=1
Nc0bp held0_mb held0_m vdd vdd pmos_rvt nfin=1
Nc0bn held0_mb held0_m vss vss nmos_rvt nfin=1
Nc0cp held0_mfb held0_mb vdd vdd pmos_rvt nfin=1
Nc0cn held0_mfb held0_mb vss vss nmos_rvt nfin=1
Nc0dn held0_mfb ph1b held0_m vss nmos_rvt nfin=1
Nc0dp held0_mfb ph1 held0_m vdd pmos_rvt nfin=1
Nc0en held0_mb ph1b held0_s vss nmos_rvt nfin=1
Nc0ep held0_mb ph1 held0_s vdd pmos_rvt nfin=1
Nc0fp held0 held0_s vdd vdd pmos_rvt nfin=1
Nc0fn held0 held0_s vss vss nmos_rvt nfin=1
Nc0gp held0b held0 vdd vdd pmos_rvt nfin=1
Nc0gn held0b held0 vss vss nmos_rvt nfin=1
Nc0hn held0b ph1 held0_s vss nmos_rvt nfin=1
Nc0hp held0b ph1b held0_s vdd pmos_rvt nfin=1

Nc1an d1 ph1 held1_m vss nmos_rvt nfin=1
Nc1ap d1 ph1b held1_m vdd pmos_rvt nfin=1
Nc1bp held1_mb held1_m vdd vdd pmos_rvt nfin=1
Nc1bn held1_mb held1_m vss vss nmos_rvt nfin=1
Nc1cp held1_mfb held1_mb vdd vdd pmos_rvt nfin=1
Nc1cn held1_mfb held1_mb vss vss nmos_rvt nfin=1
Nc1dn held1_mfb ph1b held1_m vss nmos_rvt nfin=1
Nc1dp held1_mfb ph1 held1_m vdd pmos_rvt nfin=1
Nc1en held1_mb ph1b held1_s vss nmos_rvt nfin=1
Nc1ep held1_mb ph1 held1_s vdd pmos_rvt nfin=1
Nc1fp held1 held1_s vdd vdd pmos_rvt nfin=1
Nc1fn held1 held1_s vss vss nmos_rvt nfin=1
Nc1gp held1b held1 vdd vdd pmos_rvt nfin=1
Nc1gn held1b held1 vss vss nmos_rvt nfin=1
Nc1hn held1b ph1 held1_s vss nmos_rvt nfin=1
Nc1hp held1b ph1b held1_s vdd pmos_rvt nfin=1

Nc2an d2 ph1 held2_m vss nmos_rvt nfin=1
Nc2ap d2 ph1b held2_m vdd pmos_rvt nfin=1
Nc2bp held2_mb held2_m vdd vdd pmos_rvt nfin=1
Nc2bn held2_mb held2_m vss vss nmos_rvt nfin=1
Nc2cp held2_mfb held2_mb vdd vdd pmos_rvt nfin=1
Nc2cn held2_mfb held2_mb vss vss nmos_rvt nfin=1
Nc2dn held2_mfb ph1b held2_m vss nmos_rvt nfin=1
Nc2dp held2_mfb ph1 held2_m vdd pmos_rvt nfin=1
Nc2en held2_mb ph1b held2_s vss nmos_rvt nfin=1
Nc2ep held2_mb ph1 held2_s vdd pmos_rvt nfin=1
Nc2fp held2 held2_s vdd vdd pmos_rvt nfin=1
Nc2fn held2 held2_s vss vss nmos_rvt nfin=1
Nc2gp held2b held2 vdd vdd pmos_rvt nfin=1
Nc2gn held2b held2 vss vss nmos_rvt nfin=1
Nc2hn held2b ph1 held2_s vss nmos_rvt nfin=1
Nc2hp held2b ph1b held2_s vdd pmos_rvt nfin=1

* capture d3 to d5
Nc3an d3 ph0b held3_m vss nmos_rvt nfin=1
Nc3ap d3 ph0 held3_m vdd pmos_rvt nfin=1
Nc3bp held3_mb held3_m vdd vdd pmos_rvt nfin=1
Nc3bn held3_mb held3_m vss vss nmos_rvt nfin=1
Nc3cp held3_mfb held3_mb vdd vdd pmos_rvt nfin=1
Nc3cn held3_mfb held3_mb vss vss nmos_rvt nfin=1
Nc3dn held3_mfb ph0 held3_m vss nmos_rvt nfin=1
Nc3dp held3_mfb ph0b held3_m vdd pmos_rvt nfin=1
Nc3en held3_mb ph0 held3_s vss nmos_rvt nfin=1
Nc3ep held3_mb ph0b held3_s vdd pmos_rvt nfin=1
Nc3fp held3 held3_s vdd vdd pmos_rvt nfin=1
Nc3fn held3 held3_s vss vss nmos_rvt nfin=1
Nc3gp held3b held3 vdd vdd pmos_rvt nfin=1
Nc3gn held3b held3 vss vss nmos_rvt nfin=1
Nc3hn held3b ph0b held3_s vss nmos_rvt nfin=1
Nc3hp held3b ph0 held3_s vdd pmos_rvt nfin=1

Nc4an d4 ph0b held4_m vss nmos_rvt nfin=1
Nc4ap d4 ph0 held4_m vdd pmos_rvt nfin=1
Nc4bp held4_mb held4_m vdd vdd pmos_rvt nfin=1
Nc4bn held4_mb held4_m vss vss nmos_rvt nfin=1
Nc4cp held4_mfb held4_mb vdd vdd pmos_rvt nfin=1
Nc4cn held4_mfb held4_mb vss vss nmos_rvt nfin=1
Nc4dn held4_mfb ph0 held4_m vss nmos_rvt nfin=1
Nc4dp held4_mfb ph0b held4_m vdd pmos_rvt nfin=1
Nc4en held4_mb ph0 held4_s vss nmos_rvt nfin=1
Nc4ep held4_mb ph0b held4_s vdd pmos_rvt nfin=1
Nc4fp held4 held4_s vdd vdd pmos_rvt nfin=1
Nc4fn held4 held4_s vss vss nmos_rvt nfin=1
Nc4gp held4b held4 vdd vdd pmos_rvt nfin=1
Nc4gn held4b held4 vss vss nmos_rvt nfin=1
Nc4hn held4b ph0b held4_s vss nmos_rvt nfin=1
Nc4hp held4b ph0 held4_s vdd pmos_rvt nfin=1

Nc5an d5 ph0b held5_m vss nmos_rvt nfin=1
Nc5ap d5 ph0 held5_m vdd pmos_rvt nfin=1
Nc5bp held5_mb held5_m vdd vdd pmos_rvt nfin=1
Nc5bn held5_mb held5_m vss vss nmos_rvt nfin=1
Nc5cp held5_mfb held5_mb vdd vdd pmos_rvt nfin=1
Nc5cn held5_mfb held5_mb vss vss nmos_rvt nfin=1
Nc5dn held5_mfb ph0 held5_m vss nmos_rvt nfin=1
Nc5dp held5_mfb ph0b held5_m vdd pmos_rvt nfin=1
Nc5en held5_mb ph0 held5_s vss nmos_rvt nfin=1
Nc5ep held5_mb ph0b held5_s vdd pmos_rvt nfin=1
Nc5fp held5 held5_s vdd vdd pmos_rvt nfin=1
Nc5fn held5 held5_s vss vss nmos_rvt nfin=1
Nc5gp held5b held5 vdd vdd pmos_rvt nfin=1
Nc5gn held5b held5 vss vss nmos_rvt nfin=1
Nc5hn held5b ph0b held5_s vss nmos_rvt nfin=1
Nc5hp held5b ph0 held5_s vdd pmos_rvt nfin=1

* capture d6 and d7
Nc6an d6 ph2b held6_m vss nmos_rvt nfin=1
Nc6ap d6 ph2 held6_m vdd pmos_rvt nfin=1
Nc6bp held6_mb held6_m vdd vdd pmos_rvt nfin=1
Nc6bn held6_mb held6_m vss vss nmos_rvt nfin=1
Nc6cp held6_mfb held6_mb vdd vdd pmos_rvt nfin=1
Nc6cn held6_mfb held6_mb vss vss nmos_rvt nfin=1
Nc6dn held6_mfb ph2 held6_m vss nmos_rvt nfin=1
Nc6dp held6_mfb ph2b held6_m vdd pmos_rvt nfin=1
Nc6en held6_mb ph2 held6_s vss nmos_rvt nfin=1
Nc6ep held6_mb ph2b held6_s vdd pmos_rvt nfin=1
Nc6fp held6 held6_s vdd vdd pmos_rvt nfin=1
Nc6fn held6 held6_s vss vss nmos_rvt nfin=1
Nc6gp held6b held6 vdd vdd pmos_rvt nfin=1
Nc6gn held6b held6 vss vss nmos_rvt nfin=1
Nc6hn held6b ph2b held6_s vss nmos_rvt nfin=1
Nc6hp held6b ph2 held6_s vdd pmos_rvt nfin=1

Nc7an d7 ph2b held7_m vss nmos_rvt nfin=1
Nc7ap d7 ph2 held7_m vdd pmos_rvt nfin=1
Nc7bp held7_mb held7_m vdd vdd pmos_rvt nfin=1
Nc7bn held7_mb held7_m vss vss nmos_rvt nfin=1
Nc7cp held7_mfb held7_mb vdd vdd pmos_rvt nfin=1
Nc7cn held7_mfb held7_mb vss vss nmos_rvt nfin=1
Nc7dn held7_mfb ph2 held7_m vss nmos_rvt nfin=1
Nc7dp held7_mfb ph2b held7_m vdd pmos_rvt nfin=1
Nc7en held7_mb ph2 held7_s vss nmos_rvt nfin=1
Nc7ep held7_mb ph2b held7_s vdd pmos_rvt nfin=1
Nc7fp held7 held7_s vdd vdd pmos_rvt nfin=1
Nc7fn held7 held7_s vss vss nmos_rvt nfin=1
Nc7gp held7b held7 vdd vdd pmos_rvt nfin=1
Nc7gn held7b held7 vss vss nmos_rvt nfin=1
Nc7hn held7b ph2b held7_s vss nmos_rvt nfin=1
Nc7hp held7b ph2 held7_s vdd pmos_rvt nfin=1

* 8:4
Nqa1 quad0_pa held4b vdd vdd pmos_rvt nfin=1
Nqa2 quad0 ph2b quad0_pa vdd pmos_rvt nfin=1
Nqa3 quad0 ph2 quad0_na vss nmos_rvt nfin=1
Nqa4 quad0_na held4b vss vss nmos_rvt nfin=1
Nqa5 quad0_pb held0b vdd vdd pmos_rvt nfin=1
Nqa6 quad0 ph2 quad0_pb vdd pmos_rvt nfin=1
Nqa7 quad0 ph2b quad0_nb vss nmos_rvt nfin=1
Nqa8 quad0_nb held0b vss vss nmos_rvt nfin=1

Nqb1 quad1_pa held2b vdd vdd pmos_rvt nfin=1
Nqb2 quad1 ph0b quad1_pa vdd pmos_rvt nfin=1
Nqb3 quad1 ph0 quad1_na vss nmos_rvt nfin=1
Nqb4 quad1_na held2b vss vss nmos_rvt nfin=1
Nqb5 quad1_pb held6b vdd vdd pmos_rvt nfin=1
Nqb6 quad1 ph0 quad1_pb vdd pmos_rvt nfin=1
Nqb7 quad1 ph0b quad1_nb vss nmos_rvt nfin=1
Nqb8 quad1_nb held6b vss vss nmos_rvt nfin=1

Nqc1 quad2_pa held5b vdd vdd pmos_rvt nfin=1
Nqc2 quad2 ph3b quad2_pa vdd pmos_rvt nfin=1
Nqc3 quad2 ph3 quad2_na vss nmos_rvt nfin=1
Nqc4 quad2_na held5b vss vss nmos_rvt nfin=1
Nqc5 quad2_pb held1b vdd vdd pmos_rvt nfin=1
Nqc6 quad2 ph3 quad2_pb vdd pmos_rvt nfin=1
Nqc7 quad2 ph3b quad2_nb vss nmos_rvt nfin=1
Nqc8 quad2_nb held1b vss vss nmos_rvt nfin=1

Nqd1 quad3_pa held3b vdd vdd pmos_rvt nfin=1
Nqd2 quad3 ph1b quad3_pa vdd pmos_rvt nfin=1
Nqd3 quad3 ph1 quad3_na vss nmos_rvt nfin=1
Nqd4 quad3_na held3b vss vss nmos_rvt nfin=1
Nqd5 quad3_pb held7b vdd vdd pmos_rvt nfin=1
Nqd6 quad3 ph1 quad3_pb vdd pmos_rvt nfin=1
Nqd7 quad3 ph1b quad3_nb vss nmos_rvt nfin=1
Nqd8 quad3_nb held7b vss vss nmos_rvt nfin=1

* 4:2
Nev1 even_pa quad1 vdd vdd pmos_rvt nfin=1
Nev2 even ck3db even_pa vdd pmos_rvt nfin=1
Nev3 even ck3d even_na vss nmos_rvt nfin=1
Nev4 even_na quad1 vss vss nmos_rvt nfin=1
Nev5 even_pb quad0 vdd vdd pmos_rvt nfin=1
Nev6 even ck3d even_pb vdd pmos_rvt nfin=1
Nev7 even ck3db even_nb vss nmos_rvt nfin=1
Nev8 even_nb quad0 vss vss nmos_rvt nfin=1

Nod1 odd_pa quad2 vdd vdd pmos_rvt nfin=1
Nod2 odd ck3b odd_pa vdd pmos_rvt nfin=1
Nod3 odd ck3 odd_na vss nmos_rvt nfin=1
Nod4 odd_na quad2 vss vss nmos_rvt nfin=1
Nod5 odd_pb quad3 vdd vdd pmos_rvt nfin=1
Nod6 odd ck3 odd_pb vdd pmos_rvt nfin=1
Nod7 odd ck3b odd_nb vss nmos_rvt nfin=1
Nod8 odd_nb quad3 vss vss nmos_rvt nfin=1

* 2:1 on ck
xfinal even odd ck ckb dout vdd vss tx_final_mux

* wire loads
cw_reset_m reset_m vss {0.15f*wire}
cw_reset_mb reset_mb vss {0.15f*wire}
cw_reset_mfb reset_mfb vss {0.15f*wire}
cw_reset_s reset_s vss {0.15f*wire}
cw_reset reset vss {0.15f*wire}
cw_resetb resetb vss {0.15f*wire}
cw_ck3_next ck3_next vss {0.15f*wire}
cw_ck3_nor ck3_nor vss {0.15f*wire}
cw_ck3_m ck3_m vss {0.15f*wire}
cw_ck3_mb ck3_mb vss {0.15f*wire}
cw_ck3_mfb ck3_mfb vss {0.15f*wire}
cw_ck3_s ck3_s vss {0.15f*wire}
cw_ck3 ck3 vss {0.15f*wire}
cw_ck3b ck3b vss {0.15f*wire}
cw_ck3d_s ck3d_s vss {0.15f*wire}
cw_ck3d ck3d vss {0.15f*wire}
cw_ck3db ck3db vss {0.15f*wire}
cw_ph0_next ph0_next vss {0.15f*wire}
cw_ph0_nor ph0_nor vss {0.15f*wire}
cw_ph2_next ph2_next vss {0.15f*wire}
cw_ph2_nor ph2_nor vss {0.15f*wire}
cw_ph0_m ph0_m vss {0.15f*wire}
cw_ph0_mb ph0_mb vss {0.15f*wire}
cw_ph0_mfb ph0_mfb vss {0.15f*wire}
cw_ph0_s ph0_s vss {0.15f*wire}
cw_ph0 ph0 vss {0.15f*wire}
cw_ph0b ph0b vss {0.15f*wire}
cw_ph2_m ph2_m vss {0.15f*wire}
cw_ph2_mb ph2_mb vss {0.15f*wire}
cw_ph2_mfb ph2_mfb vss {0.15f*wire}
cw_ph2_s ph2_s vss {0.15f*wire}
cw_ph2 ph2 vss {0.15f*wire}
cw_ph2b ph2b vss {0.15f*wire}
cw_ph1_s ph1_s vss {0.15f*wire}
cw_ph1 ph1 vss {0.15f*wire}
cw_ph1b ph1b vss {0.15f*wire}
cw_ph3_s ph3_s vss {0.15f*wire}
cw_ph3 ph3 vss {0.15f*wire}
cw_ph3b ph3b vss {0.15f*wire}
cw_ck1g5 ck1g5 vss {0.15f*wire}
cw_held0_m held0_m vss {0.15f*wire}
cw_held0_mb held0_mb vss {0.15f*wire}
cw_held0_mfb held0_mfb vss {0.15f*wire}
cw_held0_s held0_s vss {0.15f*wire}
cw_held0 held0 vss {0.15f*wire}
cw_held0b held0b vss {0.15f*wire}
cw_held1_m held1_m vss {0.15f*wire}
cw_held1_mb held1_mb vss {0.15f*wire}
cw_held1_mfb held1_mfb vss {0.15f*wire}
cw_held1_s held1_s vss {0.15f*wire}
cw_held1 held1 vss {0.15f*wire}
cw_held1b held1b vss {0.15f*wire}
cw_held2_m held2_m vss {0.15f*wire}
cw_held2_mb held2_mb vss {0.15f*wire}
cw_held2_mfb held2_mfb vss {0.15f*wire}
cw_held2_s held2_s vss {0.15f*wire}
cw_held2 held2 vss {0.15f*wire}
cw_held2b held2b vss {0.15f*wire}
cw_held3_m held3_m vss {0.15f*wire}
cw_held3_mb held3_mb vss {0.15f*wire}
cw_held3_mfb held3_mfb vss {0.15f*wire}
cw_held3_s held3_s vss {0.15f*wire}
cw_held3 held3 vss {0.15f*wire}
cw_held3b held3b vss {0.15f*wire}
cw_held4_m held4_m vss {0.15f*wire}
cw_held4_mb held4_mb vss {0.15f*wire}
cw_held4_mfb held4_mfb vss {0.15f*wire}
cw_held4_s held4_s vss {0.15f*wire}
cw_held4 held4 vss {0.15f*wire}
cw_held4b held4b vss {0.15f*wire}
cw_held5_m held5_m vss {0.15f*wire}
cw_held5_mb held5_mb vss {0.15f*wire}
cw_held5_mfb held5_mfb vss {0.15f*wire}
cw_held5_s held5_s vss {0.15f*wire}
cw_held5 held5 vss {0.15f*wire}
cw_held5b held5b vss {0.15f*wire}
cw_held6_m held6_m vss {0.15f*wire}
cw_held6_mb held6_mb vss {0.15f*wire}
cw_held6_mfb held6_mfb vss {0.15f*wire}
cw_held6_s held6_s vss {0.15f*wire}
cw_held6 held6 vss {0.15f*wire}
cw_held6b held6b vss {0.15f*wire}
cw_held7_m held7_m vss {0.15f*wire}
cw_held7_mb held7_mb vss {0.15f*wire}
cw_held7_mfb held7_mfb vss {0.15f*wire}
cw_held7_s held7_s vss {0.15f*wire}
cw_held7 held7 vss {0.15f*wire}
cw_held7b held7b vss {0.15f*wire}
cw_quad0_pa quad0_pa vss {0.15f*wire}
cw_quad0_na quad0_na vss {0.15f*wire}
cw_quad0_pb quad0_pb vss {0.15f*wire}
cw_quad0_nb quad0_nb vss {0.15f*wire}
cw_quad0 quad0 vss {0.15f*wire}
cw_quad1_pa quad1_pa vss {0.15f*wire}
cw_quad1_na quad1_na vss {0.15f*wire}
cw_quad1_pb quad1_pb vss {0.15f*wire}
cw_quad1_nb quad1_nb vss {0.15f*wire}
cw_quad1 quad1 vss {0.15f*wire}
cw_quad2_pa quad2_pa vss {0.15f*wire}
cw_quad2_na quad2_na vss {0.15f*wire}
cw_quad2_pb quad2_pb vss {0.15f*wire}
cw_quad2_nb quad2_nb vss {0.15f*wire}
cw_quad2 quad2 vss {0.15f*wire}
cw_quad3_pa quad3_pa vss {0.15f*wire}
cw_quad3_na quad3_na vss {0.15f*wire}
cw_quad3_pb quad3_pb vss {0.15f*wire}
cw_quad3_nb quad3_nb vss {0.15f*wire}
cw_quad3 quad3 vss {0.15f*wire}
cw_even_pa even_pa vss {0.15f*wire}
cw_even_na even_na vss {0.15f*wire}
cw_even_pb even_pb vss {0.15f*wire}
cw_even_nb even_nb vss {0.15f*wire}
cw_even even vss {0.15f*wire}
cw_odd_pa odd_pa vss {0.15f*wire}
cw_odd_na odd_na vss {0.15f*wire}
cw_odd_pb odd_pb vss {0.15f*wire}
cw_odd_nb odd_nb vss {0.15f*wire}
cw_odd odd vss {0.15f*wire}

.ends tx_serializer

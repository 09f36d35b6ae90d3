.subckt sampler in ref ck cal trim0 trim1 trim2 trim3 trim4 q vdd vss

* clock driver
Nckp ckn ck vdd vdd pmos_rvt nfin=16 $ drives the tail and four resets in about 5 ps
Nckn ckn ck vss vss nmos_rvt nfin=12

* select, break before make
* Each nor waits for the other side's switch gate itself to fall, and two inverters follow it,
* so a switch turns on only after the other one's gate is low and its channel has closed.
Ncalp calb cal vdd vdd pmos_rvt nfin=2
Ncaln calb cal vss vss nmos_rvt nfin=2
Nnip1 nori1 cal vdd vdd pmos_rvt nfin=4 $ stack against 4 fins of pull-down trips low, once the watched gate is nearly off
Nnip2 norin selcal nori1 vdd pmos_rvt nfin=4
Nnin1 norin cal vss vss nmos_rvt nfin=4
Nnin2 norin selcal vss vss nmos_rvt nfin=4
Nncp1 norc1 calb vdd vdd pmos_rvt nfin=4
Nncp2 norcal selin norc1 vdd pmos_rvt nfin=4
Nncn1 norcal calb vss vss nmos_rvt nfin=4
Nncn2 norcal selin vss vss nmos_rvt nfin=4
Nmip midin norin vdd vdd pmos_rvt nfin=2
Nmin midin norin vss vss nmos_rvt nfin=2
Nmcp midcal norcal vdd vdd pmos_rvt nfin=2
Nmcn midcal norcal vss vss nmos_rvt nfin=2
Ngip selin midin vdd vdd pmos_rvt nfin=4 $ same driver on both switch gates and on refon, so the gates ride the kickback alike
Ngin selin midin vss vss nmos_rvt nfin=4
Ngcp selcal midcal vdd vdd pmos_rvt nfin=4
Ngcn selcal midcal vss vss nmos_rvt nfin=4
Nonp refon vss vdd vdd pmos_rvt nfin=4
Nonn refon vss vss vss nmos_rvt nfin=4

* input select
Nsin gin selin in vss nmos_slvt nfin=16 $ slvt passes 350 mV at ss, 16 fins hold the gate against kickback
Nscal gin selcal ref vss nmos_slvt nfin=16
Nsref gref refon ref vss nmos_slvt nfin=16
Nsdum gref vss ref vss nmos_slvt nfin=16 $ always off, matches the cal switch on gin

* tail and input pair
Ntail tail ckn vdd vdd pmos_rvt nfin=64 $ keeps the tail near vdd while up to 60 fins of pair and trim conduct
Nin xn gin tail vdd pmos_lvt nfin=14 $ lvt for overdrive at 175 mV; 14 fins against 31 of trim set the range
Nref xp gref tail vdd pmos_lvt nfin=14

* regeneration
Nlp outp outn xp vdd pmos_rvt nfin=12
Nln outn outp xn vdd pmos_rvt nfin=12
Nnp outp outn vss vss nmos_slvt nfin=6 $ slvt, so regeneration starts from the reset level
Nnn outn outp vss vss nmos_slvt nfin=6

* reset
Nrxp xp ckn vss vss nmos_rvt nfin=4
Nrxn xn ckn vss vss nmos_rvt nfin=4
Nrop outp ckn vss vss nmos_rvt nfin=4
Nron outn ckn vss vss nmos_rvt nfin=4

* trim bank
* Each bit moves a binary segment of the input pair from the ref side to the in side by switching
* its source, so the gate and drain loads on both sides stay the same for every code.
Nwn0 sn0 trimb0 tail vdd pmos_rvt nfin=1
Ntn0 xn gin sn0 vdd pmos_lvt nfin=1
Nwp0 sp0 trimd0 tail vdd pmos_rvt nfin=1
Ntp0 xp gref sp0 vdd pmos_lvt nfin=1
Nwn1 sn1 trimb1 tail vdd pmos_rvt nfin=2
Ntn1 xn gin sn1 vdd pmos_lvt nfin=2
Nwp1 sp1 trimd1 tail vdd pmos_rvt nfin=2
Ntp1 xp gref sp1 vdd pmos_lvt nfin=2
Nwn2 sn2 trimb2 tail vdd pmos_rvt nfin=4
Ntn2 xn gin sn2 vdd pmos_lvt nfin=4
Nwp2 sp2 trimd2 tail vdd pmos_rvt nfin=4
Ntp2 xp gref sp2 vdd pmos_lvt nfin=4
Nwn3 sn3 trimb3 tail vdd pmos_rvt nfin=8
Ntn3 xn gin sn3 vdd pmos_lvt nfin=8
Nwp3 sp3 trimd3 tail vdd pmos_rvt nfin=8
Ntp3 xp gref sp3 vdd pmos_lvt nfin=8
Nwn4 sn4 trimb4 tail vdd pmos_rvt nfin=16
Ntn4 xn gin sn4 vdd pmos_lvt nfin=16
Nwp4 sp4 trimd4 tail vdd pmos_rvt nfin=16
Ntp4 xp gref sp4 vdd pmos_lvt nfin=16
Nwf sf vss tail vdd pmos_rvt nfin=1
Ntf xp gref sf vdd pmos_lvt nfin=1 $ fixed segment, balances code 10000
Nwd sd vdd tail vdd pmos_rvt nfin=1
Ntd xn gin sd vdd pmos_lvt nfin=1 $ never on, matches ntf's load on xn

* trim decode
* Both sides are driven through inverters sized with the bit weight. A weak driver lets the
* source swing couple into a wide switch's gate and shifts the mid code by several mV.
Nbp0 trimb0 trim0 vdd vdd pmos_rvt nfin=1
Nbn0 trimb0 trim0 vss vss nmos_rvt nfin=1
Ndp0 trimd0 trimb0 vdd vdd pmos_rvt nfin=1
Ndn0 trimd0 trimb0 vss vss nmos_rvt nfin=1
Nbp1 trimb1 trim1 vdd vdd pmos_rvt nfin=1
Nbn1 trimb1 trim1 vss vss nmos_rvt nfin=1
Ndp1 trimd1 trimb1 vdd vdd pmos_rvt nfin=1
Ndn1 trimd1 trimb1 vss vss nmos_rvt nfin=1
Nbp2 trimb2 trim2 vdd vdd pmos_rvt nfin=1
Nbn2 trimb2 trim2 vss vss nmos_rvt nfin=1
Ndp2 trimd2 trimb2 vdd vdd pmos_rvt nfin=1
Ndn2 trimd2 trimb2 vss vss nmos_rvt nfin=1
Nbp3 trimb3 trim3 vdd vdd pmos_rvt nfin=2
Nbn3 trimb3 trim3 vss vss nmos_rvt nfin=2
Ndp3 trimd3 trimb3 vdd vdd pmos_rvt nfin=2
Ndn3 trimd3 trimb3 vss vss nmos_rvt nfin=2
Nbp4 trimb4 trim4 vdd vdd pmos_rvt nfin=4
Nbn4 trimb4 trim4 vss vss nmos_rvt nfin=4
Ndp4 trimd4 trimb4 vdd vdd pmos_rvt nfin=4
Ndn4 trimd4 trimb4 vss vss nmos_rvt nfin=4

* output buffers, keep the latch's state-dependent load off outp and outn
Nbpp setb outp vdd vdd pmos_rvt nfin=6
Nbpn setb outp vss vss nmos_rvt nfin=3
Nbnp resetb outn vdd vdd pmos_rvt nfin=6
Nbnn resetb outn vss vss nmos_rvt nfin=3

* set-reset latch
Nla1 q setb vdd vdd pmos_rvt nfin=6
Nla2 q qb vdd vdd pmos_rvt nfin=2
Nma1 q setb qa vss nmos_rvt nfin=4
Nma2 qa qb vss vss nmos_rvt nfin=4
Nlc1 qb resetb vdd vdd pmos_rvt nfin=6
Nlc2 qb q vdd vdd pmos_rvt nfin=2
Nmc1 qb resetb qc vss nmos_rvt nfin=4
Nmc2 qc q vss vss nmos_rvt nfin=4

* wire loads
cw_ckn ckn vss {0.15f*wire}
cw_calb calb vss {0.15f*wire}
cw_nori1 nori1 vss {0.15f*wire}
cw_norc1 norc1 vss {0.15f*wire}
cw_norin norin vss {0.15f*wire}
cw_norcal norcal vss {0.15f*wire}
cw_midin midin vss {0.15f*wire}
cw_midcal midcal vss {0.15f*wire}
cw_selin selin vss {0.15f*wire}
cw_selcal selcal vss {0.15f*wire}
cw_refon refon vss {0.15f*wire}
cw_gin gin vss {0.15f*wire}
cw_gref gref vss {0.15f*wire}
cw_tail tail vss {0.15f*wire}
cw_xp xp vss {0.15f*wire}
cw_xn xn vss {0.15f*wire}
cw_outp outp vss {0.15f*wire}
cw_outn outn vss {0.15f*wire}
cw_sn0 sn0 vss {0.15f*wire}
cw_sp0 sp0 vss {0.15f*wire}
cw_sn1 sn1 vss {0.15f*wire}
cw_sp1 sp1 vss {0.15f*wire}
cw_sn2 sn2 vss {0.15f*wire}
cw_sp2 sp2 vss {0.15f*wire}
cw_sn3 sn3 vss {0.15f*wire}
cw_sp3 sp3 vss {0.15f*wire}
cw_sn4 sn4 vss {0.15f*wire}
cw_sp4 sp4 vss {0.15f*wire}
cw_sf sf vss {0.15f*wire}
cw_sd sd vss {0.15f*wire}
cw_trimd0 trimd0 vss {0.15f*wire}
cw_trimd1 trimd1 vss {0.15f*wire}
cw_trimd2 trimd2 vss {0.15f*wire}
cw_trimd3 trimd3 vss {0.15f*wire}
cw_trimd4 trimd4 vss {0.15f*wire}
cw_trimb0 trimb0 vss {0.15f*wire}
cw_trimb1 trimb1 vss {0.15f*wire}
cw_trimb2 trimb2 vss {0.15f*wire}
cw_trimb3 trimb3 vss {0.15f*wire}
cw_trimb4 trimb4 vss {0.15f*wire}
cw_qa qa vss {0.15f*wire}
cw_qc qc vss {0.15f*wire}
cw_setb setb vss {0.15f*wire}
cw_resetb resetb vss {0.15f*wire}
cw_qb qb vss {0.15f*wire}
cw_q q vss {0.15f*wire}
.ends sampler

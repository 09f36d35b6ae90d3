.subckt phase_detector din ckp ckpb en phase up dn vdd vss

* data rails
* the pass gate gives the complement rail the delay of the two inverters on the
* true rail, so that rising and falling transitions reach the xor together
Ndip dinn din vdd vdd pmos_rvt nfin=2
Ndin dinn din vss vss nmos_rvt nfin=2
Ndgn dinn vdd dinb vss nmos_rvt nfin=2
Ndgp dinn vss dinb vdd pmos_rvt nfin=2
Ndmp dinm din vdd vdd pmos_rvt nfin=2
Ndmn dinm din vss vss nmos_rvt nfin=2
Ndtp dint dinm vdd vdd pmos_rvt nfin=4 $ drives two latches and two xors
Ndtn dint dinm vss vss nmos_rvt nfin=4

* clock rails
Ncip ckpn0 ckp vdd vdd pmos_rvt nfin=2
Ncin ckpn0 ckp vss vss nmos_rvt nfin=2
Ncgn ckpn0 vdd ckpn vss nmos_rvt nfin=2
Ncgp ckpn0 vss ckpn vdd pmos_rvt nfin=2
Nbip ckpbn0 ckpb vdd vdd pmos_rvt nfin=2
Nbin ckpbn0 ckpb vss vss nmos_rvt nfin=2
Nbgn ckpbn0 vdd ckpbn vss nmos_rvt nfin=2
Nbgp ckpbn0 vss ckpbn vdd pmos_rvt nfin=2

* latch clocks
* two inverters hold the latches open a few ps after up closes, so that a transition just
* before the closing edge is still caught by the other set's latch and does not wrap to a
* whole-ui up pulse
Nldp lckd ckp vdd vdd pmos_rvt nfin=2 $ loads ckp as the spare loads ckpb
Nldn lckd ckp vss vss nmos_rvt nfin=2
Nlep lcke lckd vdd vdd pmos_rvt nfin=1 $ 1 fin, a slow stage: the latches close a few ps after up
Nlen lcke lckd vss vss nmos_rvt nfin=1
Nlmp lckm lcke vdd vdd pmos_rvt nfin=2
Nlmn lckm lcke vss vss nmos_rvt nfin=2
Nlcp lck lckm vdd vdd pmos_rvt nfin=6 $ clocks ten latches
Nlcn lck lckm vss vss nmos_rvt nfin=6
Nlbp lckb lck vdd vdd pmos_rvt nfin=6
Nlbn lckb lck vss vss nmos_rvt nfin=6
Nspp spare ckpb vdd vdd pmos_rvt nfin=2 $ loads ckpb as the latch clock inverter loads ckp
Nspn spare ckpb vss vss nmos_rvt nfin=2

* retiming latches
NLr1 qr1 dint vdd vdd pmos_rvt nfin=3
NLr2 qrb lck qr1 vdd pmos_rvt nfin=3
NLr3 qrb lckb qr2 vss nmos_rvt nfin=3
NLr4 qr2 dint vss vss nmos_rvt nfin=3
NLr5 qr3 qr vdd vdd pmos_rvt nfin=1
NLr6 qrb lckb qr3 vdd pmos_rvt nfin=1
NLr7 qrb lck qr4 vss nmos_rvt nfin=1
NLr8 qr4 qr vss vss nmos_rvt nfin=1
NLr9 qr qrb vdd vdd pmos_rvt nfin=3
NLr0 qr qrb vss vss nmos_rvt nfin=3
NLf1 qf1 dint vdd vdd pmos_rvt nfin=3
NLf2 qfb lckb qf1 vdd pmos_rvt nfin=3
NLf3 qfb lck qf2 vss nmos_rvt nfin=3
NLf4 qf2 dint vss vss nmos_rvt nfin=3
NLf5 qf3 qf vdd vdd pmos_rvt nfin=1
NLf6 qfb lck qf3 vdd pmos_rvt nfin=1
NLf7 qfb lckb qf4 vss nmos_rvt nfin=1
NLf8 qf4 qf vss vss nmos_rvt nfin=1
NLf9 qf qfb vdd vdd pmos_rvt nfin=3
NLf0 qf qfb vss vss nmos_rvt nfin=3
NLrf1 qrf1 qr vdd vdd pmos_rvt nfin=3
NLrf2 qrfb lckb qrf1 vdd pmos_rvt nfin=3
NLrf3 qrfb lck qrf2 vss nmos_rvt nfin=3
NLrf4 qrf2 qr vss vss nmos_rvt nfin=3
NLrf5 qrf3 qrf vdd vdd pmos_rvt nfin=1
NLrf6 qrfb lck qrf3 vdd pmos_rvt nfin=1
NLrf7 qrfb lckb qrf4 vss nmos_rvt nfin=1
NLrf8 qrf4 qrf vss vss nmos_rvt nfin=1
NLrf9 qrf qrfb vdd vdd pmos_rvt nfin=3
NLrf0 qrf qrfb vss vss nmos_rvt nfin=3
NLfr1 qfr1 qf vdd vdd pmos_rvt nfin=3
NLfr2 qfrb lck qfr1 vdd pmos_rvt nfin=3
NLfr3 qfrb lckb qfr2 vss nmos_rvt nfin=3
NLfr4 qfr2 qf vss vss nmos_rvt nfin=3
NLfr5 qfr3 qfr vdd vdd pmos_rvt nfin=1
NLfr6 qfrb lckb qfr3 vdd pmos_rvt nfin=1
NLfr7 qfrb lck qfr4 vss nmos_rvt nfin=1
NLfr8 qfr4 qfr vss vss nmos_rvt nfin=1
NLfr9 qfr qfrb vdd vdd pmos_rvt nfin=3
NLfr0 qfr qfrb vss vss nmos_rvt nfin=3

* transitions
NXta1 tra dint tra1 vss nmos_rvt nfin=2
NXta2 tra1 qr vss vss nmos_rvt nfin=2
NXta3 tra dinb tra2 vss nmos_rvt nfin=2
NXta4 tra2 qrb vss vss nmos_rvt nfin=2
NXta5 tra dint tra3 vdd pmos_rvt nfin=2
NXta6 tra3 qrb vdd vdd pmos_rvt nfin=2
NXta7 tra dinb tra4 vdd pmos_rvt nfin=2
NXta8 tra4 qr vdd vdd pmos_rvt nfin=2
NXtb1 trb dint trb1 vss nmos_rvt nfin=2
NXtb2 trb1 qf vss vss nmos_rvt nfin=2
NXtb3 trb dinb trb2 vss nmos_rvt nfin=2
NXtb4 trb2 qfb vss vss nmos_rvt nfin=2
NXtb5 trb dint trb3 vdd pmos_rvt nfin=2
NXtb6 trb3 qfb vdd vdd pmos_rvt nfin=2
NXtb7 trb dinb trb4 vdd pmos_rvt nfin=2
NXtb8 trb4 qf vdd vdd pmos_rvt nfin=2
NXra1 reta qf reta1 vss nmos_rvt nfin=2
NXra2 reta1 qrf vss vss nmos_rvt nfin=2
NXra3 reta qfb reta2 vss nmos_rvt nfin=2
NXra4 reta2 qrfb vss vss nmos_rvt nfin=2
NXra5 reta qf reta3 vdd pmos_rvt nfin=2
NXra6 reta3 qrfb vdd vdd pmos_rvt nfin=2
NXra7 reta qfb reta4 vdd pmos_rvt nfin=2
NXra8 reta4 qrf vdd vdd pmos_rvt nfin=2
NXrb1 retb qr retb1 vss nmos_rvt nfin=2
NXrb2 retb1 qfr vss vss nmos_rvt nfin=2
NXrb3 retb qrb retb2 vss nmos_rvt nfin=2
NXrb4 retb2 qfrb vss vss nmos_rvt nfin=2
NXrb5 retb qr retb3 vdd pmos_rvt nfin=2
NXrb6 retb3 qfrb vdd vdd pmos_rvt nfin=2
NXrb7 retb qrb retb4 vdd pmos_rvt nfin=2
NXrb8 retb4 qfr vdd vdd pmos_rvt nfin=2

* word select
* a set is enabled for a half period only if en was high at both of the last two
* clock edges, so that two ui stay free around the decision whichever way phase turns
Neip enb en vdd vdd pmos_rvt nfin=1
Nein enb en vss vss nmos_rvt nfin=1
Npip phaseb phase vdd vdd pmos_rvt nfin=1
Npin phaseb phase vss vss nmos_rvt nfin=1
Nsap0 sela0 enb vdd vdd pmos_rvt nfin=1
Nsap1 sela phase sela0 vdd pmos_rvt nfin=1
Nsan0 sela enb vss vss nmos_rvt nfin=1
Nsan1 sela phase vss vss nmos_rvt nfin=1
Nsbp0 selb0 enb vdd vdd pmos_rvt nfin=1
Nsbp1 selb phaseb selb0 vdd pmos_rvt nfin=1
Nsbn0 selb enb vss vss nmos_rvt nfin=1
Nsbn1 selb phaseb vss vss nmos_rvt nfin=1
NLa11 sela11 sela vdd vdd pmos_rvt nfin=1
NLa12 sela1b lckb sela11 vdd pmos_rvt nfin=1
NLa13 sela1b lck sela12 vss nmos_rvt nfin=1
NLa14 sela12 sela vss vss nmos_rvt nfin=1
NLa15 sela13 sela1 vdd vdd pmos_rvt nfin=1
NLa16 sela1b lck sela13 vdd pmos_rvt nfin=1
NLa17 sela1b lckb sela14 vss nmos_rvt nfin=1
NLa18 sela14 sela1 vss vss nmos_rvt nfin=1
NLa19 sela1 sela1b vdd vdd pmos_rvt nfin=1
NLa10 sela1 sela1b vss vss nmos_rvt nfin=1
Nnap0 sela2n sela1 vdd vdd pmos_rvt nfin=1
Nnap1 sela2n sela vdd vdd pmos_rvt nfin=1
Nnan0 sela2n sela1 sela2n0 vss nmos_rvt nfin=1
Nnan1 sela2n0 sela vss vss nmos_rvt nfin=1
Niap sela2 sela2n vdd vdd pmos_rvt nfin=1
Nian sela2 sela2n vss vss nmos_rvt nfin=1
NLa21 upena1 sela2 vdd vdd pmos_rvt nfin=1
NLa22 upenab lck upena1 vdd pmos_rvt nfin=1
NLa23 upenab lckb upena2 vss nmos_rvt nfin=1
NLa24 upena2 sela2 vss vss nmos_rvt nfin=1
NLa25 upena3 upena vdd vdd pmos_rvt nfin=1
NLa26 upenab lckb upena3 vdd pmos_rvt nfin=1
NLa27 upenab lck upena4 vss nmos_rvt nfin=1
NLa28 upena4 upena vss vss nmos_rvt nfin=1
NLa29 upena upenab vdd vdd pmos_rvt nfin=1
NLa20 upena upenab vss vss nmos_rvt nfin=1
NLa31 dnena1 upena vdd vdd pmos_rvt nfin=1
NLa32 dnenab lckb dnena1 vdd pmos_rvt nfin=1
NLa33 dnenab lck dnena2 vss nmos_rvt nfin=1
NLa34 dnena2 upena vss vss nmos_rvt nfin=1
NLa35 dnena3 dnena vdd vdd pmos_rvt nfin=1
NLa36 dnenab lck dnena3 vdd pmos_rvt nfin=1
NLa37 dnenab lckb dnena4 vss nmos_rvt nfin=1
NLa38 dnena4 dnena vss vss nmos_rvt nfin=1
NLa39 dnena dnenab vdd vdd pmos_rvt nfin=1
NLa30 dnena dnenab vss vss nmos_rvt nfin=1
NLb11 selb11 selb vdd vdd pmos_rvt nfin=1
NLb12 selb1b lck selb11 vdd pmos_rvt nfin=1
NLb13 selb1b lckb selb12 vss nmos_rvt nfin=1
NLb14 selb12 selb vss vss nmos_rvt nfin=1
NLb15 selb13 selb1 vdd vdd pmos_rvt nfin=1
NLb16 selb1b lckb selb13 vdd pmos_rvt nfin=1
NLb17 selb1b lck selb14 vss nmos_rvt nfin=1
NLb18 selb14 selb1 vss vss nmos_rvt nfin=1
NLb19 selb1 selb1b vdd vdd pmos_rvt nfin=1
NLb10 selb1 selb1b vss vss nmos_rvt nfin=1
Nnbp0 selb2n selb1 vdd vdd pmos_rvt nfin=1
Nnbp1 selb2n selb vdd vdd pmos_rvt nfin=1
Nnbn0 selb2n selb1 selb2n0 vss nmos_rvt nfin=1
Nnbn1 selb2n0 selb vss vss nmos_rvt nfin=1
Nibp selb2 selb2n vdd vdd pmos_rvt nfin=1
Nibn selb2 selb2n vss vss nmos_rvt nfin=1
NLb21 upenb1 selb2 vdd vdd pmos_rvt nfin=1
NLb22 upenbb lckb upenb1 vdd pmos_rvt nfin=1
NLb23 upenbb lck upenb2 vss nmos_rvt nfin=1
NLb24 upenb2 selb2 vss vss nmos_rvt nfin=1
NLb25 upenb3 upenb vdd vdd pmos_rvt nfin=1
NLb26 upenbb lck upenb3 vdd pmos_rvt nfin=1
NLb27 upenbb lckb upenb4 vss nmos_rvt nfin=1
NLb28 upenb4 upenb vss vss nmos_rvt nfin=1
NLb29 upenb upenbb vdd vdd pmos_rvt nfin=1
NLb20 upenb upenbb vss vss nmos_rvt nfin=1
NLb31 dnenb1 upenb vdd vdd pmos_rvt nfin=1
NLb32 dnenbb lck dnenb1 vdd pmos_rvt nfin=1
NLb33 dnenbb lckb dnenb2 vss nmos_rvt nfin=1
NLb34 dnenb2 upenb vss vss nmos_rvt nfin=1
NLb35 dnenb3 dnenb vdd vdd pmos_rvt nfin=1
NLb36 dnenbb lckb dnenb3 vdd pmos_rvt nfin=1
NLb37 dnenbb lck dnenb4 vss nmos_rvt nfin=1
NLb38 dnenb4 dnenb vss vss nmos_rvt nfin=1
NLb39 dnenb dnenbb vdd vdd pmos_rvt nfin=1
NLb30 dnenb dnenbb vss vss nmos_rvt nfin=1

* enabled clock halves
* each is a transition xor with its latch inputs tied, so that up opens and closes
* through the same gate. The enable holds the clock low for the other set
NXua1 upcka vdd upcka1 vss nmos_rvt nfin=2
NXua2 upcka1 upenab vss vss nmos_rvt nfin=2
NXua3 upcka ckpn upcka2 vss nmos_rvt nfin=2
NXua4 upcka2 vdd vss vss nmos_rvt nfin=2
NXua5 upcka vdd upcka3 vdd pmos_rvt nfin=2
NXua6 upcka3 vdd vdd vdd pmos_rvt nfin=2
NXua7 upcka ckpn upcka4 vdd pmos_rvt nfin=2
NXua8 upcka4 upenab vdd vdd pmos_rvt nfin=2
NXub1 upckb vdd upckb1 vss nmos_rvt nfin=2
NXub2 upckb1 upenbb vss vss nmos_rvt nfin=2
NXub3 upckb ckpbn upckb2 vss nmos_rvt nfin=2
NXub4 upckb2 vdd vss vss nmos_rvt nfin=2
NXub5 upckb vdd upckb3 vdd pmos_rvt nfin=2
NXub6 upckb3 vdd vdd vdd pmos_rvt nfin=2
NXub7 upckb ckpbn upckb4 vdd pmos_rvt nfin=2
NXub8 upckb4 upenbb vdd vdd pmos_rvt nfin=2
NXda1 dncka vdd dncka1 vss nmos_rvt nfin=2
NXda2 dncka1 dnenab vss vss nmos_rvt nfin=2
NXda3 dncka ckpbn dncka2 vss nmos_rvt nfin=2
NXda4 dncka2 vdd vss vss nmos_rvt nfin=2
NXda5 dncka vdd dncka3 vdd pmos_rvt nfin=2
NXda6 dncka3 vdd vdd vdd pmos_rvt nfin=2
NXda7 dncka ckpbn dncka4 vdd pmos_rvt nfin=2
NXda8 dncka4 dnenab vdd vdd pmos_rvt nfin=2
NXdb1 dnckb vdd dnckb1 vss nmos_rvt nfin=2
NXdb2 dnckb1 dnenbb vss vss nmos_rvt nfin=2
NXdb3 dnckb ckpn dnckb2 vss nmos_rvt nfin=2
NXdb4 dnckb2 vdd vss vss nmos_rvt nfin=2
NXdb5 dnckb vdd dnckb3 vdd pmos_rvt nfin=2
NXdb6 dnckb3 vdd vdd vdd pmos_rvt nfin=2
NXdb7 dnckb ckpn dnckb4 vdd pmos_rvt nfin=2
NXdb8 dnckb4 dnenbb vdd vdd pmos_rvt nfin=2

* up
Nuap0 upan tra vdd vdd pmos_rvt nfin=2
Nuap1 upan upcka vdd vdd pmos_rvt nfin=2
Nuan0 upan tra upan0 vss nmos_rvt nfin=2
Nuan1 upan0 upcka vss vss nmos_rvt nfin=2
Nubp0 upbn trb vdd vdd pmos_rvt nfin=2
Nubp1 upbn upckb vdd vdd pmos_rvt nfin=2
Nubn0 upbn trb upbn0 vss nmos_rvt nfin=2
Nubn1 upbn0 upckb vss vss nmos_rvt nfin=2
Nupp0 up upan vdd vdd pmos_rvt nfin=3 $ drives the pump
Nupp1 up upbn vdd vdd pmos_rvt nfin=3
Nupn0 up upan up0 vss nmos_rvt nfin=3
Nupn1 up0 upbn vss vss nmos_rvt nfin=3

* dn
* dn is sized as up, so that both pulses lose alike to the gates' unequal rise and fall
* delays. Its window and transition flag both pass two inverters, which delay its edges
* alike and keep it clear of the up pulse it follows when ckp falls with ckpb rising
Nwap0 dnckai dncka vdd vdd pmos_rvt nfin=2 $ 2 fins: at 1 fin dn lagged up by up to 32 ps at ss and overlapped the next up
Nwan0 dnckai dncka vss vss nmos_rvt nfin=2
Nwap1 dnckad dnckai vdd vdd pmos_rvt nfin=2 $ drives two dn gate inputs
Nwan1 dnckad dnckai vss vss nmos_rvt nfin=2
Nwbp0 dnckbi dnckb vdd vdd pmos_rvt nfin=2
Nwbn0 dnckbi dnckb vss vss nmos_rvt nfin=2
Nwbp1 dnckbd dnckbi vdd vdd pmos_rvt nfin=2
Nwbn1 dnckbd dnckbi vss vss nmos_rvt nfin=2
Nrap0 retai reta vdd vdd pmos_rvt nfin=2 $ as the window's delay, so window and flag move alike
Nran0 retai reta vss vss nmos_rvt nfin=2
Nrap1 retad retai vdd vdd pmos_rvt nfin=2
Nran1 retad retai vss vss nmos_rvt nfin=2
Nrbp0 retbi retb vdd vdd pmos_rvt nfin=2
Nrbn0 retbi retb vss vss nmos_rvt nfin=2
Nrbp1 retbd retbi vdd vdd pmos_rvt nfin=2
Nrbn1 retbd retbi vss vss nmos_rvt nfin=2
Ndap0 dnan dnckad vdd vdd pmos_rvt nfin=2 $ 2 fins as the up gate
Ndap1 dnan retad vdd vdd pmos_rvt nfin=2
Ndan0 dnan dnckad dnan0 vss nmos_rvt nfin=2
Ndan1 dnan0 retad vss vss nmos_rvt nfin=2
Ndbp0 dnbn dnckbd vdd vdd pmos_rvt nfin=2
Ndbp1 dnbn retbd vdd vdd pmos_rvt nfin=2
Ndbn0 dnbn dnckbd dnbn0 vss nmos_rvt nfin=2
Ndbn1 dnbn0 retbd vss vss nmos_rvt nfin=2
Ndnp0 dn dnan vdd vdd pmos_rvt nfin=3 $ drives the pump
Ndnp1 dn dnbn vdd vdd pmos_rvt nfin=3
Ndnn0 dn dnan dn0 vss nmos_rvt nfin=3
Ndnn1 dn0 dnbn vss vss nmos_rvt nfin=3

cw_dinn dinn vss {0.15f*wire}
cw_dinb dinb vss {0.15f*wire}
cw_dinm dinm vss {0.15f*wire}
cw_dint dint vss {0.15f*wire}
cw_ckpn0 ckpn0 vss {0.15f*wire}
cw_ckpn ckpn vss {0.15f*wire}
cw_ckpbn0 ckpbn0 vss {0.15f*wire}
cw_ckpbn ckpbn vss {0.15f*wire}
cw_lckd lckd vss {0.15f*wire}
cw_lcke lcke vss {0.15f*wire}
cw_lckm lckm vss {0.15f*wire}
cw_lck lck vss {0.15f*wire}
cw_lckb lckb vss {0.15f*wire}
cw_spare spare vss {0.15f*wire}
cw_qr qr vss {0.15f*wire}
cw_qrb qrb vss {0.15f*wire}
cw_qr1 qr1 vss {0.15f*wire}
cw_qr2 qr2 vss {0.15f*wire}
cw_qr3 qr3 vss {0.15f*wire}
cw_qr4 qr4 vss {0.15f*wire}
cw_qf qf vss {0.15f*wire}
cw_qfb qfb vss {0.15f*wire}
cw_qf1 qf1 vss {0.15f*wire}
cw_qf2 qf2 vss {0.15f*wire}
cw_qf3 qf3 vss {0.15f*wire}
cw_qf4 qf4 vss {0.15f*wire}
cw_qrf qrf vss {0.15f*wire}
cw_qrfb qrfb vss {0.15f*wire}
cw_qrf1 qrf1 vss {0.15f*wire}
cw_qrf2 qrf2 vss {0.15f*wire}
cw_qrf3 qrf3 vss {0.15f*wire}
cw_qrf4 qrf4 vss {0.15f*wire}
cw_qfr qfr vss {0.15f*wire}
cw_qfrb qfrb vss {0.15f*wire}
cw_qfr1 qfr1 vss {0.15f*wire}
cw_qfr2 qfr2 vss {0.15f*wire}
cw_qfr3 qfr3 vss {0.15f*wire}
cw_qfr4 qfr4 vss {0.15f*wire}
cw_tra tra vss {0.15f*wire}
cw_tra1 tra1 vss {0.15f*wire}
cw_tra2 tra2 vss {0.15f*wire}
cw_tra3 tra3 vss {0.15f*wire}
cw_tra4 tra4 vss {0.15f*wire}
cw_trb trb vss {0.15f*wire}
cw_trb1 trb1 vss {0.15f*wire}
cw_trb2 trb2 vss {0.15f*wire}
cw_trb3 trb3 vss {0.15f*wire}
cw_trb4 trb4 vss {0.15f*wire}
cw_reta reta vss {0.15f*wire}
cw_reta1 reta1 vss {0.15f*wire}
cw_reta2 reta2 vss {0.15f*wire}
cw_reta3 reta3 vss {0.15f*wire}
cw_reta4 reta4 vss {0.15f*wire}
cw_retb retb vss {0.15f*wire}
cw_retb1 retb1 vss {0.15f*wire}
cw_retb2 retb2 vss {0.15f*wire}
cw_retb3 retb3 vss {0.15f*wire}
cw_retb4 retb4 vss {0.15f*wire}
cw_enb enb vss {0.15f*wire}
cw_phaseb phaseb vss {0.15f*wire}
cw_sela sela vss {0.15f*wire}
cw_sela0 sela0 vss {0.15f*wire}
cw_selb selb vss {0.15f*wire}
cw_selb0 selb0 vss {0.15f*wire}
cw_sela1 sela1 vss {0.15f*wire}
cw_sela1b sela1b vss {0.15f*wire}
cw_sela11 sela11 vss {0.15f*wire}
cw_sela12 sela12 vss {0.15f*wire}
cw_sela13 sela13 vss {0.15f*wire}
cw_sela14 sela14 vss {0.15f*wire}
cw_sela2n sela2n vss {0.15f*wire}
cw_sela2n0 sela2n0 vss {0.15f*wire}
cw_sela2 sela2 vss {0.15f*wire}
cw_upena upena vss {0.15f*wire}
cw_upenab upenab vss {0.15f*wire}
cw_upena1 upena1 vss {0.15f*wire}
cw_upena2 upena2 vss {0.15f*wire}
cw_upena3 upena3 vss {0.15f*wire}
cw_upena4 upena4 vss {0.15f*wire}
cw_dnena dnena vss {0.15f*wire}
cw_dnenab dnenab vss {0.15f*wire}
cw_dnena1 dnena1 vss {0.15f*wire}
cw_dnena2 dnena2 vss {0.15f*wire}
cw_dnena3 dnena3 vss {0.15f*wire}
cw_dnena4 dnena4 vss {0.15f*wire}
cw_selb1 selb1 vss {0.15f*wire}
cw_selb1b selb1b vss {0.15f*wire}
cw_selb11 selb11 vss {0.15f*wire}
cw_selb12 selb12 vss {0.15f*wire}
cw_selb13 selb13 vss {0.15f*wire}
cw_selb14 selb14 vss {0.15f*wire}
cw_selb2n selb2n vss {0.15f*wire}
cw_selb2n0 selb2n0 vss {0.15f*wire}
cw_selb2 selb2 vss {0.15f*wire}
cw_upenb upenb vss {0.15f*wire}
cw_upenbb upenbb vss {0.15f*wire}
cw_upenb1 upenb1 vss {0.15f*wire}
cw_upenb2 upenb2 vss {0.15f*wire}
cw_upenb3 upenb3 vss {0.15f*wire}
cw_upenb4 upenb4 vss {0.15f*wire}
cw_dnenb dnenb vss {0.15f*wire}
cw_dnenbb dnenbb vss {0.15f*wire}
cw_dnenb1 dnenb1 vss {0.15f*wire}
cw_dnenb2 dnenb2 vss {0.15f*wire}
cw_dnenb3 dnenb3 vss {0.15f*wire}
cw_dnenb4 dnenb4 vss {0.15f*wire}
cw_upcka upcka vss {0.15f*wire}
cw_upcka1 upcka1 vss {0.15f*wire}
cw_upcka2 upcka2 vss {0.15f*wire}
cw_upcka3 upcka3 vss {0.15f*wire}
cw_upcka4 upcka4 vss {0.15f*wire}
cw_upckb upckb vss {0.15f*wire}
cw_upckb1 upckb1 vss {0.15f*wire}
cw_upckb2 upckb2 vss {0.15f*wire}
cw_upckb3 upckb3 vss {0.15f*wire}
cw_upckb4 upckb4 vss {0.15f*wire}
cw_dncka dncka vss {0.15f*wire}
cw_dncka1 dncka1 vss {0.15f*wire}
cw_dncka2 dncka2 vss {0.15f*wire}
cw_dncka3 dncka3 vss {0.15f*wire}
cw_dncka4 dncka4 vss {0.15f*wire}
cw_dnckb dnckb vss {0.15f*wire}
cw_dnckb1 dnckb1 vss {0.15f*wire}
cw_dnckb2 dnckb2 vss {0.15f*wire}
cw_dnckb3 dnckb3 vss {0.15f*wire}
cw_dnckb4 dnckb4 vss {0.15f*wire}
cw_upan upan vss {0.15f*wire}
cw_upan0 upan0 vss {0.15f*wire}
cw_upbn upbn vss {0.15f*wire}
cw_upbn0 upbn0 vss {0.15f*wire}
cw_up0 up0 vss {0.15f*wire}
cw_dnan dnan vss {0.15f*wire}
cw_dnan0 dnan0 vss {0.15f*wire}
cw_dnbn dnbn vss {0.15f*wire}
cw_dnbn0 dnbn0 vss {0.15f*wire}
cw_dn0 dn0 vss {0.15f*wire}
cw_dnckai dnckai vss {0.15f*wire}
cw_dnckad dnckad vss {0.15f*wire}
cw_dnckbi dnckbi vss {0.15f*wire}
cw_dnckbd dnckbd vss {0.15f*wire}
cw_retai retai vss {0.15f*wire}
cw_retad retad vss {0.15f*wire}
cw_retbi retbi vss {0.15f*wire}
cw_retbd retbd vss {0.15f*wire}
cw_up up vss {0.15f*wire}
cw_dn dn vss {0.15f*wire}

.ends phase_detector

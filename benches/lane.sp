* golane lane netlist, included by benches/lane.py with its generated stimuli

* supplies; the operating point of the whole lane does not converge, so the run starts from
* zero with the rx supplies ramped. the tx die's decoupling and the reference start charged,
* because 8 nF through the package and 2 pF through 1 kohm take longer than the bench waits
vboard vdd_board 0 {vdd}
.ic v(vdd_die)={vdd} v(xsupply.mid)={vdd} v(xsupply.damp)={vdd} v(ref)={vdd/4}
xsupply vdd_board vdd_die 0 tx_supply
vs_txd vdd_die vdd_txd 0
vs_txc vdd_die vdd_txc 0
vrxd vdd_rxd 0 pwl(0 0 {tramp} {vdd})
vrxc vdd_rxc 0 pwl(0 0 {tramp} {vdd})
vpd vdd_pd 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {tramp} {vdd})

* tx clock, 6 ghz through kit inverters
vcka cka_src 0 pulse(0 {vdd} {tck} {edge} {edge} {period/2-edge} {period})
vckb ckb_src 0 pulse({vdd} 0 {tck} {edge} {edge} {period/2-edge} {period})
rcka cka_src cka_in 100
rckb ckb_src ckb_in 100
xcka1 0 vdd_logic cka_in cka_mid INVx4_ASAP7_75t_R
xcka2 0 vdd_logic cka_mid ckb_tx INVx8_ASAP7_75t_R
xckb1 0 vdd_logic ckb_in ckb_mid INVx4_ASAP7_75t_R
xckb2 0 vdd_logic ckb_mid ck_tx INVx8_ASAP7_75t_R

* resets
vrst rst_src 0 pwl(0 {vdd} {trst-edge/2} {vdd} {trst+edge/2} 0)
rrst rst_src rst_in 100
xrsttx 0 vdd_logic rst_in rst_tx BUFx2_ASAP7_75t_R
xrstrx 0 vdd_logic rst_in rst_rx BUFx2_ASAP7_75t_R

* tx data launch, the logic's last flops on ck1g5
xl0 0 vdd_logic ck1g5_tx dq0 d0 DFFHQNx1_ASAP7_75t_R
xl1 0 vdd_logic ck1g5_tx dq1 d1 DFFHQNx1_ASAP7_75t_R
xl2 0 vdd_logic ck1g5_tx dq2 d2 DFFHQNx1_ASAP7_75t_R
xl3 0 vdd_logic ck1g5_tx dq3 d3 DFFHQNx1_ASAP7_75t_R
xl4 0 vdd_logic ck1g5_tx dq4 d4 DFFHQNx1_ASAP7_75t_R
xl5 0 vdd_logic ck1g5_tx dq5 d5 DFFHQNx1_ASAP7_75t_R
xl6 0 vdd_logic ck1g5_tx dq6 d6 DFFHQNx1_ASAP7_75t_R
xl7 0 vdd_logic ck1g5_tx dq7 d7 DFFHQNx1_ASAP7_75t_R

* tx data lane
xser d0 d1 d2 d3 d4 d5 d6 d7 ck_tx ckb_tx rst_tx dout_tx ck1g5_tx vdd_txd 0 tx_serializer
xdrv dout_tx pad_tx vdd_txd 0 tx_driver
xpadtx pad_tx vdd_txd 0 pad

* tx forwarded clock, the serializer's last 2:1 cell with its inputs tied
xfinalc 0 vdd_txc ck_tx ckb_tx doutc_tx vdd_txc 0 tx_final_mux
xdrvc doutc_tx padc_tx vdd_txc 0 tx_driver
xpadctx padc_tx vdd_txc 0 pad

* package traces with switching aggressors
xchd agd_a pad_tx agd_b agd_af pad_rx agd_bf channel
xchc agc_a padc_tx agc_b agc_af padc_rx agc_bf channel
xfard_a agd_af 0 aggressor_end
xfard_b agd_bf 0 aggressor_end
xfarc_a agc_af 0 aggressor_end
xfarc_b agc_bf 0 aggressor_end

* rx pads and termination
xpadrx pad_rx vdd_rxd 0 pad
xterm pad_rx vdd_rxd 0 rx_termination
xpadcrx padc_rx vdd_rxc 0 pad
xtermc padc_rx vdd_rxc 0 rx_termination

* reference from the bench, through 1 kohm
vrefsrc ref_src 0 {vdd/4}
rref ref_src ref 1k
cref ref 0 2p

* forwarded clock receiver, its lane's delay line and 17 more lanes' inputs. the bench writes
* delay_line_held, the line with its units merged at the lane's code and its pins tied through
* 100 ohm to vdd_logic or ground
xckrx padc_rx ck_rx ckb_rx vdd_rxc 0 clock_receiver
xfan ck_rx ckb_rx vdd_load 0 clock_fanout
xdl ck_rx ckb_rx ckd ckdb vdd_rxd 0 vdd_logic 0 delay_line_held

* samplers, divider, deserialisers
xse pad_rx ref ckd cal trime0 trime1 trime2 trime3 trime4 qe vdd_rxd 0 sampler
xso pad_rx ref ckdb cal trimo0 trimo1 trimo2 trimo3 trimo4 qo vdd_rxd 0 sampler
xdiv ckd ckdb rst_rx ck3 ck3b ck1g5 vdd_rxd 0 rx_divider
xdese qe ckd ck3 ck3b ck1g5 e0 e1 e2 e3 vdd_rxd 0 deserializer
xdeso qo ckdb ck3 ck3b ck1g5 o0 o1 o2 o3 vdd_rxd 0 deserializer

* rx logic's first flops on ck1g5
xfe0 0 vdd_logic ck1g5 e0 fe0 DFFHQNx1_ASAP7_75t_R
xfe1 0 vdd_logic ck1g5 e1 fe1 DFFHQNx1_ASAP7_75t_R
xfe2 0 vdd_logic ck1g5 e2 fe2 DFFHQNx1_ASAP7_75t_R
xfe3 0 vdd_logic ck1g5 e3 fe3 DFFHQNx1_ASAP7_75t_R
xfo0 0 vdd_logic ck1g5 o0 fo0 DFFHQNx1_ASAP7_75t_R
xfo1 0 vdd_logic ck1g5 o1 fo1 DFFHQNx1_ASAP7_75t_R
xfo2 0 vdd_logic ck1g5 o2 fo2 DFFHQNx1_ASAP7_75t_R
xfo3 0 vdd_logic ck1g5 o3 fo3 DFFHQNx1_ASAP7_75t_R

* detector path, on its own supply, enabled whenever the rx is out of reset
xdeton 0 vdd_logic rst_rx detector_on INVx1_ASAP7_75t_R
xdrx pad_rx ref detector_on din_pd vdd_pd 0 data_receiver
xcopy ckd ckdb detector_on ckp ckpb vdd_pd 0 receiver_copy
xpd din_pd ckp ckpb en_pd phase up dn vdd_pd 0 phase_detector
xcp up dn rst_cp vup vdn vdd_pd 0 charge_pump
xsc vup vdn clk_sc decision vdd_pd 0 sign_comparator
xwords ckd ck3 ck1g5 detector_on decision phase en_pd clk_sc rst_cp sign sign_valid vdd_logic 0 word_timing

* rx logic's sign flops on ck1g5
xfsign 0 vdd_logic ck1g5 sign fsign DFFHQNx1_ASAP7_75t_R
xfvalid 0 vdd_logic ck1g5 sign_valid fvalid DFFHQNx1_ASAP7_75t_R

.subckt word_timing ck ck3 ck1g5 det_en decision phase en clk rst sign sign_valid vdd vss

* clock buffer
* eight clock pins on ck itself slowed ckd's rising edge from 7 to 13 ps and made it 3 ps later
* than ckdb, so the even sampler decided 5 ps after the odd one. The divider's outputs pass two
* buffers each, because behind the clock buffer the flops that retime them sampled ck3 as it
* changed
xckbuf vss vdd ck ckl BUFx2_ASAP7_75t_R
xd3a vss vdd ck3 d3a BUFx2_ASAP7_75t_R
xd3 vss vdd d3a d3 BUFx2_ASAP7_75t_R
xd15a vss vdd ck1g5 d15a BUFx2_ASAP7_75t_R
xd15 vss vdd d15a d15 BUFx2_ASAP7_75t_R

* divider state retimed to ck
* the turn is the ck period with ck3 low and ck1g5 high, so that a word's last period is the
* last of a deserializer byte and a word is exactly two bytes
xs3 vss vdd ckl d3 s3n DFFHQNx1_ASAP7_75t_R
xs15 vss vdd ckl d15 s15n DFFHQNx1_ASAP7_75t_R
xs3i vss vdd s3n s3 INVx1_ASAP7_75t_R
xturn vss vdd s3 s15n turn NOR2xp33_ASAP7_75t_R

* word clock, ck1g5 halved, starting from reset while det_en is low
xwordd vss vdd wordn turn wordd XNOR2xp5_ASAP7_75t_R
xword vss vdd ckl wordd det_en vdd wordn DFFASRHQNx1_ASAP7_75t_R

* last ck period of the word
xlast vss vdd s3 s15n wordn last NOR3xp33_ASAP7_75t_R
xmark vss vdd ckl last markn DFFHQNx1_ASAP7_75t_R

* enable gap, passed by a latch open while ck is low, so that it moves in mid half period
* a flop on the falling edge had only half a period to catch markn and slipped at ss
xgap vss vdd ckl markn gapn DLLx1_ASAP7_75t_R
xen vss vdd gapn det_en en AND2x2_ASAP7_75t_R
xdisable vss vdd det_en disable INVx1_ASAP7_75t_R

* phase toggles inside the gap
xphased vss vdd phase markn phased XOR2xp5_ASAP7_75t_R
xphase vss vdd ckl phased det_en vdd phase DFFASRHQNx1_ASAP7_75t_R

* decision one ck period after the gap opens
xckn vss vdd ckl ckn INVx2_ASAP7_75t_R
xdecide vss vdd ckn gapn decide DFFHQNx1_ASAP7_75t_R
xclk0 vss vdd decide det_en clk0 AND2x2_ASAP7_75t_R
xclk1 vss vdd clk0 clk1 BUFx2_ASAP7_75t_R
xclk vss vdd clk1 clk BUFx2_ASAP7_75t_R

* pump reset from the decision until a little after the next rising edge of ck, held while
* disabled. hold passes three buffers, so that the reset lasts about 80 ps at ss: with one, it
* lasted 38 to 43 ps there, rstd reached only 0.50 V of 0.665 V, and the pump kept most of the
* last word's charge
xhold vss vdd ckl markn hold DFFHQNx1_ASAP7_75t_R
xhold1 vss vdd hold hold2 BUFx2_ASAP7_75t_R
xhold2 vss vdd hold2 hold3 BUFx2_ASAP7_75t_R
xhold3 vss vdd hold3 hold1 BUFx2_ASAP7_75t_R
xrst vss vdd clk hold1 disable rst AO21x1_ASAP7_75t_R

* sign and strobe on ck1g5
* the comparator holds a word's decision until after the ck1g5 edge that brings the word's
* third byte, and one flop takes it there, so the logic gets the sign with the fourth byte
* (bytes k and k + 1 judged, sign with byte k + 3). sign_valid marks that edge from the word
* clock and stays low while det_en is low
xckw vss vdd ck1g5 ckw BUFx2_ASAP7_75t_R
xdecb vss vdd decision decisionb INVx1_ASAP7_75t_R
xsign vss vdd ckw decisionb sign DFFHQNx1_ASAP7_75t_R
xvalidd vss vdd wordn det_en validd AND2x2_ASAP7_75t_R
xvalid vss vdd ckw validd validn DFFHQNx1_ASAP7_75t_R
xvalido vss vdd validn sign_valid INVx1_ASAP7_75t_R

.ends word_timing

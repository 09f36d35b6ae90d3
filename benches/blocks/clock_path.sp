* forwarded clock from the tx driver's input through the trace to the clock receiver, its
* fan-out of 17 more lanes and the lane's delay line; the script adds the rx supply, the
* line, its pin rails and its loads

* tx supply, up from t = 0
vtx vdd_tx 0 {vdd}

* tx clock driver, trace with quiet neighbours, rx pad and termination
rclock clock_src din_clock 100
xdrvc din_clock padc_tx vdd_tx 0 tx_driver
xpadctx padc_tx vdd_tx 0 pad
rquieta quiet_a 0 50
rquietb quiet_b 0 50
xch quiet_a padc_tx quiet_b quiet_af padc_rx quiet_bf channel
xfara quiet_af 0 aggressor_end
xfarb quiet_bf 0 aggressor_end
xpadcrx padc_rx vdd 0 pad
xtermc padc_rx vdd 0 rx_termination

* clock receiver with 17 more lanes' inputs on it
xckrx padc_rx ck ckb vdd 0 clock_receiver
xfan ck ckb vdd 0 clock_fanout

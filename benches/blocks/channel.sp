* data lane through the coupled trace: its own driver, one neighbour driven and one quiet

* supplies
vtx vdd_tx 0 pwl(0 0 {tramp} {vdd})
vrx vdd_rx 0 pwl(0 0 {tramp} {vdd})

* lane and neighbours at the tx pads
rvictim victim_src din 100
xdrv din pad_tx vdd_tx 0 tx_driver
xpadtx pad_tx vdd_tx 0 pad
raggressor aggressor_src din_aggressor 100
xdrva din_aggressor pad_aggressor vdd_tx 0 tx_driver
xpada pad_aggressor vdd_tx 0 pad
rquiet din_quiet 0 100
xdrvq din_quiet pad_quiet vdd_tx 0 tx_driver
xpadq pad_quiet vdd_tx 0 pad

* trace and far ends
xch pad_aggressor pad_tx pad_quiet aggressor_far pad_rx quiet_far channel
xfara aggressor_far 0 aggressor_end
xfarq quiet_far 0 aggressor_end
xpadrx pad_rx vdd_rx 0 pad
xterm pad_rx vdd_rx 0 rx_termination

* reference through 1 kohm
vrefsrc ref_src 0 {vdd/4}
rref ref_src ref 1k
cref ref 0 2p
.ic v(ref)={vdd/4}

* loads on the pad: the data receiver on, both samplers with their clocks held low
* a clocked sampler would add its kickback, which is no part of the line's pulse response
rdrxen drx_en vdd_rx 100
xdrx pad_rx ref drx_en drx_out vdd_rx 0 data_receiver
rheld held 0 100
rtrim trim_high vdd_rx 100
xse pad_rx ref held held held held held held trim_high qe vdd_rx 0 sampler
xso pad_rx ref held held held held held held trim_high qo vdd_rx 0 sampler

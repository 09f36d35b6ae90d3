.subckt rx_termination pad vdd vss
r1 pad vss {50*rscale}
.ends rx_termination

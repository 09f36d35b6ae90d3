* tx die supply through the package, with the lane's driver and 16 neighbours on it; the
* script adds each driver's source

vboard vdd_board 0 {vdd}
xsupply vdd_board vdd_die 0 tx_supply

* the decoupling starts charged, because 8 nF through the package takes longer than the run
.ic v(vdd_die)={vdd} v(xsupply.mid)={vdd} v(xsupply.damp)={vdd}

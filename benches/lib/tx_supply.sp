* package and on-die decoupling of the tx die's supply

.subckt tx_supply board die vss
rpkg board mid 30m
lpkg mid die 0.3n

* on-die decoupling
cdecap die vss {2n*cscale}

* damping branch, sets the tank's q near 1 so a ring dies within 2 ns
rdamp die damp 0.4
cdamp damp vss {6n*cscale}
.ends tx_supply

* one of the 16 neighbouring drivers that share the tx die's supply

.subckt neighbour in die vss
xdrv in pad die vss tx_driver
xpad pad die vss pad

* the line's 50 ohm; a delay line here would add its own breakpoints to every edge
rline pad vss 50
.ends neighbour

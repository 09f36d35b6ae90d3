* one of the 16 neighbouring drivers that share the tx die's supply

.subckt neighbour in die vlogic vss
xbuf vss vlogic in din INVx4_ASAP7_75t_R
xdrv din pad die vss tx_driver
xpad pad die vss pad

* its own line, far pad and termination
tline pad vss far vss z0=50 td=55p
cfar far vss 150f
rterm far vss 50
.ends neighbour

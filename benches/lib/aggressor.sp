* far end of an aggressor trace: the neighbour lane's pad and termination

.subckt aggressor_end far vss
cpad far vss 150f
rterm far vss 50
.ends aggressor_end

rc probe for the wrdata reader
vin in 0 dc 0 ac 1 pulse(0 0.7 20p 10p 10p 40p 100p)
r1 in out 1k
c1 out 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 200p
wrdata wrdata_tran.txt v(in) v(out) i(vin)
ac dec 2 1e8 1e12
wrdata wrdata_ac.txt v(out) v(in)
.endc
.end

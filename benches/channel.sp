golane channel: victim loss, pulse response and crosstalk of the 8 mm package trace

.include "benches/lib/channel.sp"

* ports of 50 ohm at both ends of every line
* sources are open-circuit voltages, so 0.7 V launches 350 mV into the line
vvictim vsource 0 dc 0 ac 1 pulse(0 0.7 20p 10p 10p 73.33p 10n)
rvictim vsource vnear 50
vaggressor asource 0 dc 0 pulse(0 0 20p 20p 20p 10n 20n)
raggressor asource anear 50
rquiet bnear 0 50
xchannel anear vnear bnear afar vfar bfar channel
rfar_a afar 0 50
rfar_v vfar 0 50
rfar_b bfar 0 50

.option interp noinit

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* insertion loss
ac lin 2001 0 100g
wrdata channel_ac.txt v(vfar) v(vsource)

* one-UI pulse on the victim
tran 0.2p 1.5n
wrdata channel_pulse.txt v(vsource) v(vfar)

* step on aggressor a, victim quiet
alter @vvictim[pulse] = [ 0 0 20p 10p 10p 73.33p 10n ]
alter @vaggressor[pulse] = [ 0 0.7 20p 20p 20p 10n 20n ]
tran 0.2p 0.8n
wrdata channel_crosstalk.txt v(asource) v(vnear) v(vfar)
.endc

.end

* samplers on kit inverters standing in for the delay line's output stage, the trim samplers
* on one and the aperture sampler on its own; the script adds each sampler with its input

vrx vdd 0 pwl(0 0 {tramp} {vdd})
rtrimck trim_ck_src trim_ck_in 100
xtrimck 0 vdd trim_ck_in trim_ck INVx8_ASAP7_75t_R
rapck aperture_ck_src aperture_ck_in 100
xapck 0 vdd aperture_ck_in aperture_ck INVx4_ASAP7_75t_R

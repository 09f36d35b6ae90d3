word timing against the deserializer bytes

.param ui=83.333p tdata=200p tstop=13.5n
.param tphase=-34p drift=0.55p
.param mid=0.175 swing=0.35
* source levels are open-circuit volts, scaled so that the pad swings 0 to 350 mV at every rscale
.param gain={50*rscale/(50+50*rscale)}
.param lo={(mid-swing/2)/gain} hi={(mid+swing/2)/gain}

vdd vdd 0 {vdd}

* ckd and ckdb from kit inverters at 6 GHz
* the period is longer than 2 ui by drift, so the clock walks from 34 ps early through the
* detector's zero to about 10 ps late, and the decisions turn over part way
vckd cind 0 pulse({vdd} 0 {tdata+ui/2-14.5p+tphase} 15p 15p {ui+drift/2-15p} {2*ui+drift})
vckdb cindb 0 pulse(0 {vdd} {tdata+ui/2-14.5p+tphase} 15p 15p {ui+drift/2-15p} {2*ui+drift})
rckd cind cinr 100
rckdb cindb cinbr 100
xckd 0 vdd cinr ckd INVx4_ASAP7_75t_R
xckdb 0 vdd cinbr ckdb INVx4_ASAP7_75t_R

* divider reset and detector enable through kit buffers
vrst rst_src 0 pwl(0 {vdd} 300p {vdd} 320p 0)
rrst rst_src rst_in 100
xrst 0 vdd rst_in rst BUFx2_ASAP7_75t_R
ven en_src 0 pwl(0 0 1n 0 1.02n {vdd})
ren en_src en_in 100
xen 0 vdd en_in det_en BUFx2_ASAP7_75t_R

* line, 165 bits of PRBS7 from an open-circuit source behind 50 ohm into the pad and termination
vdata line 0 pwl(
+ 0.0p {lo} 187.5p {lo} 212.5p {hi} 437.5p {hi} 462.5p {lo} 520.8p {lo} 545.8p {hi} 604.2p {hi}
+ 629.2p {lo} 687.5p {lo} 712.5p {hi} 770.8p {hi} 795.8p {lo} 937.5p {lo} 962.5p {hi}
+ 1354.2p {hi} 1379.2p {lo} 1437.5p {lo} 1462.5p {hi} 1520.8p {hi} 1545.8p {lo} 1854.2p {lo}
+ 1879.2p {hi} 2104.2p {hi} 2129.2p {lo} 2354.2p {lo} 2379.2p {hi} 2437.5p {hi} 2462.5p {lo}
+ 2604.2p {lo} 2629.2p {hi} 2687.5p {hi} 2712.5p {lo} 2854.2p {lo} 2879.2p {hi} 3020.8p {hi}
+ 3045.8p {lo} 3104.2p {lo} 3129.2p {hi} 3270.8p {hi} 3295.8p {lo} 3354.2p {lo} 3379.2p {hi}
+ 3437.5p {hi} 3462.5p {lo} 3520.8p {lo} 3545.8p {hi} 3687.5p {hi} 3712.5p {lo} 3770.8p {lo}
+ 3795.8p {hi} 4104.2p {hi} 4129.2p {lo} 4187.5p {lo} 4212.5p {hi} 4354.1p {hi} 4379.1p {lo}
+ 4604.1p {lo} 4629.1p {hi} 4770.8p {hi} 4795.8p {lo} 4854.1p {lo} 4879.1p {hi} 4937.5p {hi}
+ 4962.5p {lo} 5104.1p {lo} 5129.1p {hi} 5187.5p {hi} 5212.5p {lo} 5270.8p {lo} 5295.8p {hi}
+ 5520.8p {hi} 5545.8p {lo} 5604.1p {lo} 5629.1p {hi} 5854.1p {hi} 5879.1p {lo} 6020.8p {lo}
+ 6045.8p {hi} 6187.5p {hi} 6212.5p {lo} 6354.1p {lo} 6379.1p {hi} 6437.5p {hi} 6462.5p {lo}
+ 6520.8p {lo} 6545.8p {hi} 6604.1p {hi} 6629.1p {lo} 6687.5p {lo} 6712.5p {hi} 6770.8p {hi}
+ 6795.8p {lo} 6854.1p {lo} 6879.1p {hi} 7437.5p {hi} 7462.5p {lo} 7937.5p {lo} 7962.5p {hi}
+ 8020.8p {hi} 8045.8p {lo} 8437.5p {lo} 8462.5p {hi} 8604.1p {hi} 8629.1p {lo} 8937.5p {lo}
+ 8962.5p {hi} 9020.8p {hi} 9045.8p {lo} 9104.1p {lo} 9129.1p {hi} 9187.5p {hi} 9212.5p {lo}
+ 9437.5p {lo} 9462.5p {hi} 9770.8p {hi} 9795.8p {lo} 9937.5p {lo} 9962.5p {hi} 10020.8p {hi}
+ 10045.8p {lo} 10270.8p {lo} 10295.8p {hi} 10354.1p {hi} 10379.1p {lo} 10437.5p {lo}
+ 10462.5p {hi} 10604.1p {hi} 10629.1p {lo} 10770.8p {lo} 10795.8p {hi} 11020.8p {hi}
+ 11045.8p {lo} 11104.1p {lo} 11129.1p {hi} 11187.5p {hi} 11212.5p {lo} 11270.8p {lo}
+ 11295.8p {hi} 11354.1p {hi} 11379.1p {lo} 11520.8p {lo} 11545.8p {hi} 11937.5p {hi}
+ 11962.5p {lo} 12020.8p {lo} 12045.8p {hi} 12104.1p {hi} 12129.1p {lo} 12437.5p {lo}
+ 12462.5p {hi} 12687.4p {hi} 12712.4p {lo} 12937.4p {lo} 12962.4p {hi} 13020.8p {hi}
+ 13045.8p {lo} 13187.4p {lo} 13212.4p {hi} 13270.8p {hi} 13295.8p {lo} 13437.4p {lo}
+ 13462.4p {hi} 13604.1p {hi} 13629.1p {lo} 13687.4p {lo} 13712.4p {hi} 13854.1p {hi}
+ 13879.1p {lo})
rline line pad 50
xpad pad vdd 0 pad
xterm pad vdd 0 rx_termination

* reference behind 1 kohm with decoupling
vref refsrc 0 {mid}
rref refsrc ref 1k
cref ref 0 1p

* samplers at trim code 16, calibration off
rcal cal 0 100
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 vdd 100
xse pad ref ckd cal trim0 trim1 trim2 trim3 trim4 qe vdd 0 sampler
xso pad ref ckdb cal trim0 trim1 trim2 trim3 trim4 qo vdd 0 sampler

* divider and deserializers
xdiv ckd ckdb rst ck3 ck3b ck1g5 vdd 0 rx_divider
xdese qe ckd ck3 ck3b ck1g5 e0 e1 e2 e3 vdd 0 deserializer
xdeso qo ckdb ck3 ck3b ck1g5 o0 o1 o2 o3 vdd 0 deserializer

* detector path and word timing, the receivers enabled with the word timing as in the lane
xrx pad ref det_en din vdd 0 data_receiver
xcopy ckd ckdb det_en ckp ckpb vdd 0 receiver_copy
xpd din ckp ckpb en phase up dn vdd 0 phase_detector
xpump up dn rst_cp vup vdn vdd 0 charge_pump
xsign vup vdn clk decision vdd 0 sign_comparator
xwords ckd ck3 ck1g5 det_en decision phase en clk rst_cp sign sign_valid vdd 0 word_timing

* the lane logic's input flops on ck1g5
xfe0 0 vdd ck1g5 e0 fe0 DFFHQNx1_ASAP7_75t_R
xfe1 0 vdd ck1g5 e1 fe1 DFFHQNx1_ASAP7_75t_R
xfe2 0 vdd ck1g5 e2 fe2 DFFHQNx1_ASAP7_75t_R
xfe3 0 vdd ck1g5 e3 fe3 DFFHQNx1_ASAP7_75t_R
xfo0 0 vdd ck1g5 o0 fo0 DFFHQNx1_ASAP7_75t_R
xfo1 0 vdd ck1g5 o1 fo1 DFFHQNx1_ASAP7_75t_R
xfo2 0 vdd ck1g5 o2 fo2 DFFHQNx1_ASAP7_75t_R
xfo3 0 vdd ck1g5 o3 fo3 DFFHQNx1_ASAP7_75t_R
xfsign 0 vdd ck1g5 sign fsign DFFHQNx1_ASAP7_75t_R
xfvalid 0 vdd ck1g5 sign_valid fvalid DFFHQNx1_ASAP7_75t_R

* stop time in ns for the measurement, which checks that the run got there
vstop stop 0 {tstop*1e9}

* the run starts from zero, because the kit flops' operating point does not converge. The pump's
* bias settles with a time constant of about 3.5 ns, so it starts near its level: runs of the
* pump alone over 40 to 80 ns settled 0.240, 0.229 and 0.233 V below vdd at tt, ss and ff
.ic v(ref)={mid} v(xpump.bias)={vdd-0.234} v(xpump.biasf)={vdd-0.234}
.options method=trap reltol=5e-4 klu
.tran 1p {tstop} 0 2p uic

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
run
wrdata word_timing.txt v(stop) v(vdd) v(det_en) v(ck1g5) v(pad) v(ref) v(up) v(clk) v(decision) v(fe0) v(fo0) v(fe1) v(fo1) v(fe2) v(fo2) v(fe3) v(fo3) v(fsign) v(fvalid)
.endc

.end

detector path from the data receiver to the sign comparator

.param swing=0.35 tphase=-15p drift=0.45p train_on=1
.param ui=83.333p tdata=100p

* supplies: detector path, logic, clock drivers and pad
vdet vdet 0 pwl(0 0 50p {vdd})
vlog vlog 0 pwl(0 0 50p {vdd})
vclk vclk 0 pwl(0 0 50p {vdd})
vpad vpad 0 pwl(0 0 50p {vdd})
vtrain train 0 pwl(0 0 300p 0 320p {vdd*train_on})

* line, prbs7 from an open-circuit source behind 50 ohm into the pad and termination
vdata line 0 pwl(
+ 0.0p 0 87.5p 0 112.5p {2*swing} 670.8p {2*swing} 695.8p 0 1170.8p 0 1195.8p {2*swing}
+ 1254.2p {2*swing} 1279.2p 0 1670.8p 0 1695.8p {2*swing} 1837.5p {2*swing} 1862.5p 0 2170.8p 0
+ 2195.8p {2*swing} 2254.2p {2*swing} 2279.2p 0 2337.5p 0 2362.5p {2*swing} 2420.8p {2*swing}
+ 2445.8p 0 2670.8p 0 2695.8p {2*swing} 3004.2p {2*swing} 3029.2p 0 3170.8p 0 3195.8p {2*swing}
+ 3254.2p {2*swing} 3279.2p 0 3504.2p 0 3529.2p {2*swing} 3587.5p {2*swing} 3612.5p 0 3670.8p 0
+ 3695.8p {2*swing} 3837.5p {2*swing} 3862.5p 0 4004.2p 0 4029.2p {2*swing} 4254.2p {2*swing}
+ 4279.2p 0 4337.5p 0 4362.5p {2*swing} 4420.8p {2*swing} 4445.8p 0 4504.2p 0 4529.2p {2*swing}
+ 4587.5p {2*swing} 4612.5p 0 4754.2p 0 4779.2p {2*swing} 5170.8p {2*swing} 5195.8p 0 5254.2p 0
+ 5279.2p {2*swing} 5337.5p {2*swing} 5362.5p 0 5670.8p 0 5695.8p {2*swing} 5920.8p {2*swing}
+ 5945.8p 0 6170.8p 0 6195.8p {2*swing} 6254.2p {2*swing} 6279.2p 0 6420.8p 0 6445.8p {2*swing}
+ 6504.2p {2*swing} 6529.2p 0 6670.8p 0 6695.8p {2*swing} 6837.5p {2*swing} 6862.5p 0 6920.8p 0
+ 6945.8p {2*swing} 7087.5p {2*swing} 7112.5p 0 7170.8p 0 7195.8p {2*swing} 7254.2p {2*swing}
+ 7279.2p 0 7337.5p 0 7362.5p {2*swing} 7504.2p {2*swing} 7529.2p 0 7587.5p 0 7612.5p {2*swing}
+ 7920.8p {2*swing} 7945.8p 0 8004.2p 0 8029.2p {2*swing} 8170.8p {2*swing} 8195.8p 0 8420.8p 0
+ 8445.8p {2*swing} 8587.5p {2*swing} 8612.5p 0 8670.8p 0 8695.8p {2*swing} 8754.2p {2*swing}
+ 8779.2p 0 8920.8p 0 8945.8p {2*swing} 9004.2p {2*swing} 9029.2p 0 9087.5p 0 9112.5p {2*swing}
+ 9337.5p {2*swing} 9362.5p 0 9420.8p 0 9445.8p {2*swing} 9670.8p {2*swing} 9695.8p 0 9837.5p 0
+ 9862.5p {2*swing} 10004.2p {2*swing} 10029.2p 0 10170.8p 0 10195.8p {2*swing}
+ 10254.2p {2*swing} 10279.2p 0 10337.5p 0 10362.5p {2*swing} 10420.8p {2*swing} 10445.8p 0
+ 10504.2p 0 10529.2p {2*swing} 10587.5p {2*swing} 10612.5p 0 10670.8p 0 10695.8p {2*swing}
+ 11254.2p {2*swing} 11279.2p 0 11754.2p 0 11779.2p {2*swing} 11837.5p {2*swing} 11862.5p 0)
rline line pad 50
xpad pad vpad 0 pad
xterm pad vpad 0 rx_termination

* reference behind 1 kohm with decoupling
vref refsrc 0 0.175
rref refsrc ref 1k
cref ref 0 1p

* ckd and ckdb from kit inverters at 6 GHz
* the period is longer than 2 ui by drift, so the clock phase sweeps up from tphase
* through the run and each word is decided at its own phase
vckd cind 0 pulse({vdd} 0 {tdata+ui/2-14.5p+tphase} 15p 15p {ui+drift/2-15p} {2*ui+drift})
vckdb cindb 0 pulse(0 {vdd} {tdata+ui/2-14.5p+tphase} 15p 15p {ui+drift/2-15p} {2*ui+drift})
rckd cind cinr 100
rckdb cindb cinbr 100
xckd 0 vclk cinr ckd INVx4_ASAP7_75t_R
xckdb 0 vclk cinbr ckdb INVx4_ASAP7_75t_R

* clock inputs of the even and odd samplers
csampe ckd 0 1f
csampo ckdb 0 1f

* divider and word timing
vdivrst divrst_src 0 pwl(0 {vdd} 200p {vdd} 220p 0)
rdivrst divrst_src divrst 100
xdiv ckd ckdb divrst ck3 ck3b ck1g5 vclk 0 rx_divider
xlogic ckd ck3 ck1g5 train decision phase en clk rst sign sign_valid vlog 0 word_timing
xfsign 0 vlog ck1g5 sign fsign DFFHQNx1_ASAP7_75t_R
xfvalid 0 vlog ck1g5 sign_valid fvalid DFFHQNx1_ASAP7_75t_R

* detector path
* the receivers are enabled by train, because the word enable drops every word
vmck ckd ckdm 0
vmckb ckdb ckdbm 0
xrx pad ref train din vdet 0 data_receiver
xcopy ckdm ckdbm train ckp ckpb vdet 0 receiver_copy
xpd din ckp ckpb en phase up dn vdet 0 phase_detector
xpump up dn rst vup vdn vdet 0 charge_pump
xsign vup vdn clk decision vdet 0 sign_comparator

* the run starts from zero with uic, because the operating point of the kit
* flip-flops does not converge, so the reference is given its level
.ic v(ref)=0.175
.tran 1p 12.2n uic

.control
set num_threads=1
run

* levels and the data eye at the pad
let ui = 1e-9/12
let tdata = 100e-12
let last = length(v(vdet)) - 1
let vh = v(vdet)[$&last]/2
let padmid = vecmax(v(pad))/2
meas tran padrise when v(pad)=$&padmid rise=20
meas tran padfall when v(pad)=$&padmid fall=20
let xr = (padrise - tdata)/ui
let xf = (padfall - tdata)/ui
let centre = ((xr - floor(xr)) + (xf - floor(xf)))/2*ui + ui/2

* clock phase against the eye centre, from ckd crossings early and late in the run
meas tran ckr1 when v(ckd)=$&vh rise=10
meas tran ckf1 when v(ckd)=$&vh fall=10
meas tran ckr2 when v(ckd)=$&vh rise=66
meas tran ckf2 when v(ckd)=$&vh fall=66
let o = (ckr1 - tdata - centre)/ui
let or1 = (o - floor(o + 0.5))*ui
let o = (ckf1 - tdata - centre)/ui
let of1 = (o - floor(o + 0.5))*ui
let o = (ckr2 - tdata - centre)/ui
let or2 = (o - floor(o + 0.5))*ui
let o = (ckf2 - tdata - centre)/ui
let of2 = (o - floor(o + 0.5))*ui
let ta = (ckr1 + ckf1)/2
let tb = (ckr2 + ckf2)/2
let pa = (or1 + of1)/2
let pb = (or2 + of2)/2
let slope = (pb - pa)/(tb - ta)
let duty = (of1 - or1)*1e12
echo "clock_skew_fall_rise_ps = $&duty"

* edges as sampled vectors
let np = length(time) - 1
let np1 = np - 1
let tt = time[1,$&np]
let cb = v(clk) gt vh
let ub = v(up) gt vh
let db = v(dn) gt vh
let clkrise = (cb[1,$&np] - cb[0,$&np1]) gt 0.5
let uprise = (ub[1,$&np] - ub[0,$&np1]) gt 0.5
let dnrise = (db[1,$&np] - db[0,$&np1]) gt 0.5
let ndec = mean(clkrise)*length(clkrise)
let vdiff = v(vup) - v(vdn)

* words: charge difference before each decision and the sign after it
meas tran tprev when v(clk)=$&vh rise=2
let tfirst = tprev
let k = 3
let m = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let sn = 0
let nsign = 0
while k le ndec
  meas tran tdec when v(clk)=$&vh rise=$&k
  let inword = (tt gt tprev)*(tt lt tdec)
  let nup = mean(uprise*inword)*length(uprise)
  meas tran vd find vdiff at=$&tdec
  let tsg = tdec + 150e-12
  meas tran sg find v(decision) at=$&tsg
  let sgn = sg gt vh
  let ph = (pa + slope*((tprev + tdec)/2 - ta))*1e12
  let vdm = vd*1e3
  let w = k - 2
  echo "word{$&w}_phase_ps = $&ph"
  echo "word{$&w}_up_pulses = $&nup"
  echo "word{$&w}_vup_minus_vdn_mv = $&vdm"
  echo "word{$&w}_sign = $&sgn"
  if nup gt 0
    let y = vdm/nup
    let sx = sx + ph
    let sy = sy + y
    let sxx = sxx + ph*ph
    let sxy = sxy + ph*y
    let m = m + 1
  end
  let sn = sn + nup
  let nsign = nsign + sgn
  let tprev = tdec
  let k = k + 1
end
let tlast = tprev
let nwords = ndec - 2
let gain_pulse = (m*sxy - sx*sy)/(m*sxx - sx*sx)
let zero = (sx - sy/gain_pulse)/m
let pulses_word = sn/nwords
let gain_word = gain_pulse*pulses_word
echo "words = $&nwords"
echo "signs_high = $&nsign"
echo "up_pulses_per_word = $&pulses_word"
echo "gain_mv_per_ps_pulse = $&gain_pulse"
echo "gain_mv_per_ps_word = $&gain_word"
echo "zero_crossing_ps = $&zero"

* word timing, from the start of one enable gap
meas tran gapstart when v(en)=$&vh fall=1 td=$&tfirst
meas tran gapend when v(en)=$&vh rise=1 td=$&gapstart
meas tran phaseturn when v(phase)=$&vh cross=1 td=$&gapstart
meas tran clkup when v(clk)=$&vh rise=1 td=$&gapstart
meas tran rstup when v(rst)=$&vh rise=1 td=$&gapstart
meas tran rstdown when v(rst)=$&vh fall=1 td=$&rstup
let gapw = (gapend - gapstart)*1e12
let phaset = (phaseturn - gapstart)*1e12
let clkt = (clkup - gapstart)*1e12
let rstt = (rstup - gapstart)*1e12
let rstw = (rstdown - rstup)*1e12
echo "en_gap_ps = $&gapw"
echo "phase_turn_in_gap_ps = $&phaset"
echo "clk_in_gap_ps = $&clkt"
echo "rst_in_gap_ps = $&rstt"
echo "rst_width_ps = $&rstw"

* pulse widths after the second decision, and up width against the clock phase
let nu = mean(uprise*(tt gt tfirst))*length(uprise)
let nd = mean(dnrise*(tt gt tfirst))*length(dnrise)
let j = 1
let usum = 0
let umin = 1e6
let umax = 0
let ux = 0
let uy = 0
let uxx = 0
let uxy = 0
while j le nu
  meas tran uw trig v(up) val=$&vh td=$&tfirst rise=$&j targ v(up) val=$&vh td=$&tfirst fall=$&j
  meas tran ut when v(up)=$&vh td=$&tfirst rise=$&j
  let ph = (pa + slope*(ut - ta))*1e12
  let uwp = uw*1e12
  let usum = usum + uwp
  if uwp lt umin
    let umin = uwp
  end
  if uwp gt umax
    let umax = uwp
  end
  let ux = ux + ph
  let uy = uy + uwp
  let uxx = uxx + ph*ph
  let uxy = uxy + ph*uwp
  let j = j + 1
end
let umean = usum/nu
let uslope = (nu*uxy - ux*uy)/(nu*uxx - ux*ux)
let uat0 = (uy - uslope*ux)/nu
let j = 1
let dsum = 0
let dmin = 1e6
let dmax = 0
while j le nd
  meas tran dw trig v(dn) val=$&vh td=$&tfirst rise=$&j targ v(dn) val=$&vh td=$&tfirst fall=$&j
  let dwp = dw*1e12
  let dsum = dsum + dwp
  if dwp lt dmin
    let dmin = dwp
  end
  if dwp gt dmax
    let dmax = dwp
  end
  let j = j + 1
end
let dmean = dsum/nd
echo "up_pulses = $&nu"
echo "up_width_mean_ps = $&umean"
echo "up_width_min_ps = $&umin"
echo "up_width_max_ps = $&umax"
echo "up_width_at_zero_phase_ps = $&uat0"
echo "up_width_per_phase = $&uslope"
echo "dn_pulses = $&nd"
echo "dn_width_mean_ps = $&dmean"
echo "dn_width_min_ps = $&dmin"
echo "dn_width_max_ps = $&dmax"

* overlap of up and dn
let both = ub*db
let bothrise = (both[1,$&np] - both[0,$&np1]) gt 0.5
let overlaps = mean(bothrise*(tt gt tfirst))*length(bothrise)
let lower = (v(up) + v(dn) - abs(v(up) - v(dn)))/2
let lowerpk = vecmax(lower[1,$&np]*(tt gt tfirst))*1e3
echo "overlaps = $&overlaps"
echo "overlap_peak_mv = $&lowerpk"

* training energy over whole words, detector supply and the copy's clock inputs
let pdet = -v(vdet)*i(vdet)
let pck = v(ckd)*i(vmck) + v(ckdb)*i(vmckb)
meas tran pdetavg avg pdet from=$&tfirst to=$&tlast
meas tran pckavg avg pck from=$&tfirst to=$&tlast
let epb = (pdetavg + pckavg)/12e9*1e12
let pckuw = pckavg*1e6
echo "copy_clock_power_uw = $&pckuw"
echo "energy_pj_per_bit = $&epb"

* data mode: train low, the path must draw leakage only
alterparam train_on=0
reset
tran 1p 2n uic
let pidle = -v(vdet)*i(vdet)
meas tran pidleavg avg pidle from=1.5n to=2n
let pidleuw = pidleavg*1e6
echo "data_mode_power_uw = $&pidleuw"
.endc

.end

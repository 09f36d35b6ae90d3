rx data path at 12 Gb/s
.option klu
.param ui=83.333p tck=166.667p vui=84.6667p
* dphase puts the data centre on the sampling instant that the phase sweep reports at tt
.param tdata=587.7p dphase=-7p tvern=352.6p
.param mid=0.175 swing=0.35 small=0.04
* source levels are open-circuit volts, scaled so that the pad swings 0 to 350 mV at every rscale
.param gain={50*rscale/(50+50*rscale)}
.param lo={(mid-swing/2)/gain} hi={(mid+swing/2)/gain}
.param los={(mid-small/2)/gain} his={(mid+small/2)/gain}
.param ramp0=450p ramp1=10.45n

* supplies
vdd vdd 0 {vdd}
vsam vsam 0 {vdd}
vdiv vdiv 0 {vdd}
vdes vdes 0 {vdd}
vaux vaux 0 {vdd}

* clocks from the delay line stand-in
vcka cka 0 pulse({vdd} 0 100p 20p 20p {tck/2-20p} {tck})
vckb ckb 0 pulse(0 {vdd} 100p 20p 20p {tck/2-20p} {tck})
rcka cka ckai 100
rckb ckb ckbi 100
xcka 0 vdd ckai ckd INVx4_ASAP7_75t_R
xckb 0 vdd ckbi ckdb INVx4_ASAP7_75t_R

* line, pad and termination
vdata src 0 pwl(0 {hi} 570.833p {hi} 595.833p {lo} 1070.833p {lo} 1095.833p {hi} 1154.167p {hi}
+ 1179.167p {lo} 1570.833p {lo} 1595.833p {hi} 1737.500p {hi} 1762.500p {lo} 2070.833p {lo}
+ 2095.833p {hi} 2154.167p {hi} 2179.167p {lo} 2237.500p {lo} 2262.500p {hi} 2320.833p {hi}
+ 2345.833p {lo} 2570.833p {lo} 2595.833p {hi} 2904.167p {hi} 2929.167p {lo} 3070.833p {lo}
+ 3095.833p {hi} 3154.167p {hi} 3179.167p {lo} 3404.167p {lo} 3429.167p {hi} 3487.500p {hi}
+ 3512.500p {lo} 3570.833p {lo} 3595.833p {hi} 3737.500p {hi} 3762.500p {lo} 3904.167p {lo}
+ 3929.167p {hi} 4154.167p {hi} 4179.167p {lo} 4237.500p {lo} 4262.500p {hi} 4320.833p {hi}
+ 4345.833p {lo} 4404.167p {lo} 4429.167p {hi} 4487.500p {hi} 4512.500p {lo} 4654.167p {lo}
+ 4679.167p {hi} 5070.833p {hi} 5095.833p {lo} 5154.167p {lo} 5179.167p {hi} 5237.500p {hi}
+ 5262.500p {lo} 5570.833p {lo} 5595.833p {hi} 5820.833p {hi} 5845.833p {lo} 6070.833p {lo}
+ 6095.833p {hi} 6154.167p {hi} 6179.167p {lo} 6320.833p {lo} 6345.833p {hi} 6404.167p {hi}
+ 6429.167p {lo} 6570.833p {lo} 6595.833p {hi} 6737.500p {hi} 6762.500p {lo} 6820.833p {lo}
+ 6845.833p {hi} 6987.500p {hi} 7012.500p {lo} 7070.833p {lo} 7095.833p {hi} 7154.167p {hi}
+ 7179.167p {lo} 7237.500p {lo} 7262.500p {hi} 7404.167p {hi} 7429.167p {lo} 7487.500p {lo}
+ 7512.500p {hi} 7820.833p {hi} 7845.833p {lo} 7904.167p {lo} 7929.167p {hi} 8070.833p {hi}
+ 8095.833p {lo} 8320.833p {lo} 8345.833p {hi} 8487.500p {hi} 8512.500p {lo} 8570.833p {lo}
+ 8595.833p {hi}) td={tdata+dphase}
rline src pad 50
cpad pad 0 {150f*cscale}
xterm pad vdd 0 rx_termination

* reference
vref refs 0 {mid}
rref refs ref 1k
cref ref 0 2p
.ic v(ref)={mid}

* timing probes for the control block
vpdata pdata 0 {(tdata+dphase)*1e9}
vpvern pvern 0 {tvern*1e9}
vpui pui 0 {ui*1e9}
vpvui pvui 0 {vui*1e9}

* codes
vrst rst 0 pwl(0 {vdd} 300p {vdd} 320p 0)
vmax max 0 {vdd}

* data path
xse pad ref ckd 0 0 0 0 0 max qe vsam 0 sampler
xso pad ref ckdb 0 0 0 0 0 max qo vsam 0 sampler
xdiv ckd ckdb rst ck3 ck3b ck1g5 vdiv 0 rx_divider
xde qe ckd ck3 ck3b ck1g5 e0 e1 e2 e3 vdes 0 deserializer
xdo qo ckdb ck3 ck3b ck1g5 o0 o1 o2 o3 vdes 0 deserializer
xfe0 0 vdd ck1g5 e0 ne0 DFFHQNx1_ASAP7_75t_R
xfo0 0 vdd ck1g5 o0 no0 DFFHQNx1_ASAP7_75t_R
xfe1 0 vdd ck1g5 e1 ne1 DFFHQNx1_ASAP7_75t_R
xfo1 0 vdd ck1g5 o1 no1 DFFHQNx1_ASAP7_75t_R
xfe2 0 vdd ck1g5 e2 ne2 DFFHQNx1_ASAP7_75t_R
xfo2 0 vdd ck1g5 o2 no2 DFFHQNx1_ASAP7_75t_R
xfe3 0 vdd ck1g5 e3 ne3 DFFHQNx1_ASAP7_75t_R
xfo3 0 vdd ck1g5 o3 no3 DFFHQNx1_ASAP7_75t_R

* phase sweep, a data rate 1.6% slow walks the sampling point by 2.7 ps a decision
rcvi cka ckvi 100
rcvbi ckb ckvbi 100
xcv 0 vdd ckvi ckv INVx4_ASAP7_75t_R
xcvb 0 vdd ckvbi ckvb INVx4_ASAP7_75t_R
vvern srcv 0 pulse({lo} {hi} {tvern-12.5p} 25p 25p {vui-25p} {2*vui})
rvern srcv padv 50
cpadv padv 0 {150f*cscale}
xtermv padv vdd 0 rx_termination
xsv padv ref ckv 0 0 0 0 0 max qv vaux 0 sampler
xsvb padv ref ckvb 0 0 0 0 0 max qvb vaux 0 sampler

* trim, small input and calibration select
rcxi cka ckxi 100
xcx 0 vdd ckxi ckx INVx4_ASAP7_75t_R
* code 0's threshold lies near -204 to -226 mV at the locked corners and near -140 mV at ss
* and 0 C, so its ramp runs from -260 to -100 mV, which takes the pad below ground
vr0 srcr0 0 pwl(0 {(mid-0.26)/gain} {ramp0} {(mid-0.26)/gain} {ramp1} {(mid-0.10)/gain})
vr16 srcr16 0 pwl(0 {(mid-0.03)/gain} {ramp0} {(mid-0.03)/gain} {ramp1} {(mid+0.04)/gain})
vr31 srcr31 0 pwl(0 {(mid+0.03)/gain} {ramp0} {(mid+0.03)/gain} {ramp1} {(mid+0.15)/gain})
rr0 srcr0 pad0 50
rr16 srcr16 pad16 50
rr31 srcr31 pad31 50
cpad0 pad0 0 {150f*cscale}
cpad16 pad16 0 {150f*cscale}
cpad31 pad31 0 {150f*cscale}
xterm0 pad0 vdd 0 rx_termination
xterm16 pad16 vdd 0 rx_termination
xterm31 pad31 vdd 0 rx_termination
xs0 pad0 ref ckx 0 0 0 0 0 0 q0 vaux 0 sampler
xs16 pad16 ref ckx 0 0 0 0 0 max q16 vaux 0 sampler
xs31 pad31 ref ckx 0 max max max max max q31 vaux 0 sampler
xscal padv ref ckx max 0 0 0 max 0 qcal vaux 0 sampler
vsmall srcs 0 pwl(0 {his} 570.833p {his} 595.833p {los} 1070.833p {los} 1095.833p {his}
+ 1154.167p {his} 1179.167p {los} 1570.833p {los} 1595.833p {his} 1737.500p {his}
+ 1762.500p {los} 2070.833p {los} 2095.833p {his} 2154.167p {his} 2179.167p {los}
+ 2237.500p {los} 2262.500p {his} 2320.833p {his} 2345.833p {los} 2570.833p {los}
+ 2595.833p {his} 2904.167p {his} 2929.167p {los} 3070.833p {los} 3095.833p {his}
+ 3154.167p {his} 3179.167p {los} 3404.167p {los} 3429.167p {his} 3487.500p {his}
+ 3512.500p {los} 3570.833p {los} 3595.833p {his} 3737.500p {his} 3762.500p {los}
+ 3904.167p {los} 3929.167p {his} 4154.167p {his} 4179.167p {los} 4237.500p {los}
+ 4262.500p {his} 4320.833p {his} 4345.833p {los} 4404.167p {los} 4429.167p {his}
+ 4487.500p {his} 4512.500p {los} 4654.167p {los} 4679.167p {his} 5070.833p {his}
+ 5095.833p {los} 5154.167p {los} 5179.167p {his} 5237.500p {his} 5262.500p {los}
+ 5570.833p {los} 5595.833p {his} 5820.833p {his} 5845.833p {los} 6070.833p {los}
+ 6095.833p {his} 6154.167p {his} 6179.167p {los} 6320.833p {los} 6345.833p {his}
+ 6404.167p {his} 6429.167p {los} 6570.833p {los} 6595.833p {his} 6737.500p {his}
+ 6762.500p {los} 6820.833p {los} 6845.833p {his} 6987.500p {his} 7012.500p {los}
+ 7070.833p {los} 7095.833p {his} 7154.167p {his} 7179.167p {los} 7237.500p {los}
+ 7262.500p {his} 7404.167p {his} 7429.167p {los} 7487.500p {los} 7512.500p {his}
+ 7820.833p {his} 7845.833p {los} 7904.167p {los} 7929.167p {his} 8070.833p {his}
+ 8095.833p {los} 8320.833p {los} 8345.833p {his} 8487.500p {his} 8512.500p {los}
+ 8570.833p {los} 8595.833p {his}) td={tdata+dphase}
rsmall srcs pads 50
cpads pads 0 {150f*cscale}
xterms pads vdd 0 rx_termination
xss pads ref ckx 0 0 0 0 0 max qs vaux 0 sampler

* calibration select edges
* Each sampler sits on a pad of 25 ohm (50 ohm source and the termination), one low and one
* high, with its own reference through 1 kohm onto 1 pF, the smallest decoupling, so a charge
* shows as its largest step. The clocks are held in reset to keep kickback off those references.
vcal srccal 0 pulse({vdd} 0 1n 20p 20p {3n-20p} 6n)
rcal srccal cali 100
xcal 0 vdd cali calt INVx2_ASAP7_75t_R
cwcalt calt 0 {0.15f*wire}
vlow srclow 0 {lo}
vhigh srchigh 0 {hi}
rlow srclow padlow 50
rhigh srchigh padhigh 50
cpadlow padlow 0 {150f*cscale}
cpadhigh padhigh 0 {150f*cscale}
xtermlow padlow vdd 0 rx_termination
xtermhigh padhigh vdd 0 rx_termination
vreflow srcreflow 0 {mid}
vrefhigh srcrefhigh 0 {mid}
rreflow srcreflow reflow 1k
rrefhigh srcrefhigh refhigh 1k
creflow reflow 0 1p
crefhigh refhigh 0 1p
.ic v(reflow)={mid} v(refhigh)={mid}
xcl padlow reflow 0 calt 0 0 0 0 max qcl vaux 0 sampler
xch padhigh refhigh 0 calt 0 0 0 0 max qch vaux 0 sampler

* check of the charge measure
* Two switches of the select's size are both on for 150 ps between a high pad and a reference
* like the ones above, so the charge that crosses must equal what the reference takes up.
vchk srcchk 0 pulse(0 {vdd} 2n 20p 20p 150p 6n)
rchk srcchk chki 100
xchk 0 vdd chki chkb INVx2_ASAP7_75t_R
xchkb 0 vdd chkb chkon INVx2_ASAP7_75t_R
vpchk srcpchk 0 {hi}
rpchk srcpchk padchk 50
cpadchk padchk 0 {150f*cscale}
xtermchk padchk vdd 0 rx_termination
vrchk srcrefchk 0 {mid}
rrchk srcrefchk refchk 1k
crchk refchk 0 1p
.ic v(refchk)={mid}
Nchkin ginchk chkon padchk 0 nmos_slvt nfin=16
Nchkref ginchk chkon refchk 0 nmos_slvt nfin=16
cwchk ginchk 0 {0.15f*wire}

.save all @n.xcl.nsin[ideff] @n.xcl.nscal[ideff] @n.xch.nsin[ideff] @n.xch.nscal[ideff]
.save @nchkin[ideff] @nchkref[ideff]

.control
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
tran 1p 10.6n uic
let half = v(vdd)[10]/2
let fail = 0

* clock edges at the sampler pins
meas tran tck0 when v(ckd)=$&half rise=1 from=50p > /dev/null
meas tran tckb0 when v(ckdb)=$&half rise=1 from=50p > /dev/null
meas tran tckv0 when v(ckv)=$&half rise=1 from=50p > /dev/null
meas tran tckvb0 when v(ckvb)=$&half rise=1 from=50p > /dev/null
meas tran tckx0 when v(ckx)=$&half rise=1 from=50p > /dev/null
let ui = v(pui)[5]*1n
let tck = 2*ui
let vui = v(pvui)[5]*1n
let tdat = v(pdata)[5]*1n
let tvern = v(pvern)[5]*1n

* deserializer capture, falling ck plus the shift clock delay
meas tran tsk when v(xde.sck)=$&half rise=1 from=1n > /dev/null
let tfall = tck0 + tck/2 + tck*floor((tsk - tck0 - tck/2)/tck)
let tcap = tsk - tfall + tck/2

* pad delays
meas tran tpad when v(pad)=0.175 cross=1 from=$&tdat > /dev/null
let pdel = tpad - (tdat + 7*ui)
let tv1 = tvern + vui/2
meas tran tpadv when v(padv)=0.175 cross=1 from=$&tv1 > /dev/null
let pdelv = tpadv - (tvern + vui)

* phase sweep
* On the slow alternating pattern each sampler's decisions come in runs of equal values. A run
* spans the passing window, and its middle decision sits at the eye centre.
let ts = vector(2)
let width = vector(2)
let side = 0
while side lt 2
  if side eq 0
    let t0 = tckv0
  else
    let t0 = tckvb0
  end
  let n = 58
  let dec = vector(58)
  let j = 0
  while j lt n
    let tj = t0 + (j + 3)*tck + tcap
    if side eq 0
      meas tran vq find v(qv) at=$&tj > /dev/null
    else
      meas tran vq find v(qvb) at=$&tj > /dev/null
    end
    let dec[j] = vq gt half
    let j = j + 1
  end
  let best = 0
  let bstart = 0
  let len = 1
  let start = 0
  let j = 1
  while j lt n
    if dec[j] eq dec[j-1]
      let len = len + 1
    else
      if start gt 0
        if len gt best
          let best = len
          let bstart = start
        end
      end
      let len = 1
      let start = j
    end
    let j = j + 1
  end
  if best eq 0
    echo phase sweep found no complete window
    let fail = 1
  else
    let jmid = bstart + (best - 1)/2
    let tmid = t0 + (jmid + 3)*tck
    let x = (tmid - tvern - pdelv)/vui
    let m = floor(x)
    let cen = tvern + pdelv + (m + 0.5)*vui - tmid
    if cen gt vui/2
      let cen = cen - vui
    end
    if cen lt -vui/2
      let cen = cen + vui
    end
    let ts[side] = cen
    let width[side] = best*(2*vui - 2*ui)*ui/vui
  end
  let side = side + 1
end
let inst = ts[0]*1e12
let instb = ts[1]*1e12
let win = width[0]*1e12
let winb = width[1]*1e12
echo instant_ps = $&inst
echo instant_odd_ps = $&instb
echo window_ps = $&win
echo window_odd_ps = $&winb

* flop outputs, eight bits a word, oldest first
meas tran tw0 when v(ck1g5)=$&half rise=1 from=1n > /dev/null
let nw = floor((10.45n - tw0)/(4*tck)) + 1
let rx = vector(nw*8)
let w = 0
while w lt nw
  let tw = tw0 + w*4*tck + 150p
  meas tran b find v(ne0) at=$&tw > /dev/null
  let rx[8*w] = b lt half
  meas tran b find v(no0) at=$&tw > /dev/null
  let rx[8*w+1] = b lt half
  meas tran b find v(ne1) at=$&tw > /dev/null
  let rx[8*w+2] = b lt half
  meas tran b find v(no1) at=$&tw > /dev/null
  let rx[8*w+3] = b lt half
  meas tran b find v(ne2) at=$&tw > /dev/null
  let rx[8*w+4] = b lt half
  meas tran b find v(no2) at=$&tw > /dev/null
  let rx[8*w+5] = b lt half
  meas tran b find v(ne3) at=$&tw > /dev/null
  let rx[8*w+6] = b lt half
  meas tran b find v(no3) at=$&tw > /dev/null
  let rx[8*w+7] = b lt half
  let w = w + 1
end

* alignment with the sent pattern
let nsent = length(sent)
let nrx = length(rx)
let besterr = 1e9
let bestcnt = 0
let bestk = 0
let k = -16
while k le 16
  let j0 = 0
  if k lt 0
    let j0 = -k
  end
  let j1 = nrx - 1
  if j1 gt nsent - 1 - k
    let j1 = nsent - 1 - k
  end
  let cnt = j1 - j0 + 1
  let a = rx[j0,j1]
  let s = sent[j0+k,j1+k]
  let err = mean(abs(a - s))*cnt
  if err lt besterr
    let besterr = err
    let bestcnt = cnt
    let bestk = k
  end
  let k = k + 1
end
let errors = floor(besterr + 0.5)
echo errors = $&errors
echo bits = $&bestcnt

* latency from the bit centre at the pad to the flop outputs
meas tran tq when v(ne0)=$&half cross=1 from=$&tw0 > /dev/null
let tcq = tq - tw0 - 4*tck*floor((tq - tw0)/(4*tck))
let lmax = (tw0 + tcq - (tdat + pdel + (bestk + 0.5)*ui))*1e12
let lmin = lmax - 7*ui*1e12
echo latency_max_ps = $&lmax
echo latency_min_ps = $&lmin

* decision delay, ck to q
let dmax = 0
let dmin = 1
let side = 0
while side lt 2
  if side eq 0
    let t0 = tck0
  else
    let t0 = tckb0
  end
  let k = ceil((1n - t0)/tck)
  while t0 + k*tck lt 9.3n
    let tk = t0 + k*tck
    let ta = tk - 5p
    let tb = tk + tck - 5p
    if side eq 0
      meas tran va find v(qe) at=$&ta > /dev/null
      meas tran vb find v(qe) at=$&tb > /dev/null
    else
      meas tran va find v(qo) at=$&ta > /dev/null
      meas tran vb find v(qo) at=$&tb > /dev/null
    end
    if (va gt half) ne (vb gt half)
      if side eq 0
        meas tran tq when v(qe)=$&half cross=1 from=$&tk > /dev/null
      else
        meas tran tq when v(qo)=$&half cross=1 from=$&tk > /dev/null
      end
      if tq - tk gt dmax
        let dmax = tq - tk
      end
      if tq - tk lt dmin
        let dmin = tq - tk
      end
    end
    let k = k + 1
  end
  let side = side + 1
end
let dps = dmax*1e12
echo delay_ps = $&dps

* margins of the deserializer's first stage against the sampler output
let csetup = (tcap - dmax)*1e12
let chold = (dmin + tck - tcap)*1e12
echo capture_setup_ps = $&csetup
echo capture_hold_ps = $&chold

* load window, odd shift register settles before the load clock, even changes after it
meas tran tl when v(xde.lck)=$&half rise=1 from=2n > /dev/null
let lsetup = 1
let lhold = 1
let e = 0
while e lt 2
  if e eq 0
    meas tran to when v(xdo.s1)=$&half rise=1 from=2n > /dev/null
    meas tran te when v(xde.s1)=$&half rise=1 from=2n > /dev/null
  else
    meas tran to when v(xdo.s1)=$&half fall=1 from=2n > /dev/null
    meas tran te when v(xde.s1)=$&half fall=1 from=2n > /dev/null
  end
  let su = tl - to - tck*floor((tl - to)/tck)
  let ho = te - tl - tck*floor((te - tl)/tck)
  if su lt lsetup
    let lsetup = su
  end
  if ho lt lhold
    let lhold = ho
  end
  let e = e + 1
end
let lsps = lsetup*1e12
let lhps = lhold*1e12
echo load_setup_ps = $&lsps
echo load_hold_ps = $&lhps

* kit flops against the deserializer outputs
let fsetup = 1
let fhold = 1
let e = 0
while e lt 2
  if e eq 0
    meas tran tx when v(e0)=$&half rise=1 from=2n > /dev/null
  else
    meas tran tx when v(e0)=$&half fall=1 from=2n > /dev/null
  end
  let su = tw0 - tx - 4*tck*floor((tw0 - tx)/(4*tck))
  let ho = tx - tw0 - 4*tck*floor((tx - tw0)/(4*tck))
  if su lt fsetup
    let fsetup = su
  end
  if ho lt fhold
    let fhold = ho
  end
  let e = e + 1
end
let fsps = fsetup*1e12
let fhps = fhold*1e12
echo flop_setup_ps = $&fsps
echo flop_hold_ps = $&fhps

* data placement against the measured sampling instant
let tk = tck0 + 20*tck
let i = floor((tk + ts[0] - tdat - pdel)/ui)
let offs = (tdat + pdel + (i + 0.5)*ui - tk - ts[0])*1e12
echo data_offset_ps = $&offs

* small input, 20 mV either side of ref
let serr = 0
let scnt = 0
let sdmax = 0
let k = ceil((tdat - tckx0)/tck) + 1
while tckx0 + k*tck lt 9.2n
  let tk = tckx0 + k*tck
  let i = floor((tk + ts[0] - tdat - pdel)/ui)
  if i ge 0
    if i lt nsent
      let tc = tk + tcap
      meas tran vq find v(qs) at=$&tc > /dev/null
      let serr = serr + abs((vq gt half) - sent[i])
      let scnt = scnt + 1
      let ta = tk - 5p
      let tb = tk + tck - 5p
      meas tran va find v(qs) at=$&ta > /dev/null
      meas tran vb find v(qs) at=$&tb > /dev/null
      if (va gt half) ne (vb gt half)
        meas tran tq when v(qs)=$&half cross=1 from=$&tk > /dev/null
        if tq - tk gt sdmax
          let sdmax = tq - tk
        end
      end
    end
  end
  let k = k + 1
end
let sdps = sdmax*1e12
echo small_errors = $&serr
echo small_decisions = $&scnt
echo small_delay_ps = $&sdps

* trim thresholds from slow ramps, cal low
* a ramp whose first decision is already a one starts above its threshold, which it then
* cannot place, so the search fails
let thr = vector(3)
let trimok = 1
let which = 0
while which lt 3
  let found = 0
  let first = 1
  let k = ceil((0.6n - tckx0)/tck)
  let prev = 0
  while tckx0 + k*tck lt 10.3n
    let tk = tckx0 + k*tck
    let tc = tk + tcap
    let tsn = tk + ts[0]
    if which eq 0
      meas tran vq find v(q0) at=$&tc > /dev/null
      meas tran vp find v(pad0) at=$&tsn > /dev/null
    end
    if which eq 1
      meas tran vq find v(q16) at=$&tc > /dev/null
      meas tran vp find v(pad16) at=$&tsn > /dev/null
    end
    if which eq 2
      meas tran vq find v(q31) at=$&tc > /dev/null
      meas tran vp find v(pad31) at=$&tsn > /dev/null
    end
    meas tran vr find v(ref) at=$&tsn > /dev/null
    if found eq 0
      if vq gt half
        let found = k
        let thr[which] = (prev + vp - vr)/2
        if first eq 1
          echo trim ramp of sampler $&which starts above its threshold
          let trimok = 0
        end
      end
    end
    let first = 0
    let prev = vp - vr
    let k = k + 1
  end
  if found eq 0
    echo trim ramp found no threshold for sampler $&which
    let trimok = 0
  end
  let which = which + 1
end
if trimok eq 1
  let tlo = thr[0]*1000
  let tmid = thr[1]*1000
  let thi = thr[2]*1000
  let tstep = (thr[2] - thr[0])*1000/31
  echo trim_low_mv = $&tlo
  echo trim_mid_mv = $&tmid
  echo trim_high_mv = $&thi
  echo trim_step_mv = $&tstep
else
  let fail = 1
end

* calibration select, pad swinging while cal is high
let cerr = 0
let k = ceil((0.6n - tckx0)/tck)
while tckx0 + k*tck lt 10.3n
  let tc = tckx0 + k*tck + tcap
  meas tran vq find v(qcal) at=$&tc > /dev/null
  let cerr = cerr + (vq lt half)
  let k = k + 1
end
echo cal_errors = $&cerr

* calibration select edges
* The charge counted is the smaller of the two switch currents (drain currents, without the
* gates' own displacement currents) while both flow the same way, pad to ref or back, so only
* charge that crosses both switches counts.
let qedge = vector(2)*0
let vedge = vector(2)*0
let side = 0
while side lt 2
  let towards = 0
  let onward = 0
  if side eq 0
    let towards = -@n.xcl.nsin[ideff]
    let onward = @n.xcl.nscal[ideff]
  else
    let towards = -@n.xch.nsin[ideff]
    let onward = @n.xch.nscal[ideff]
  end
  if length(towards) ne length(time) or length(onward) ne length(time)
    echo select switch currents missing for sampler $&side
    let fail = 1
  end
  let tp = (towards + abs(towards))/2
  let op = (onward + abs(onward))/2
  let tn = (abs(towards) - towards)/2
  let on = (abs(onward) - onward)/2
  let series = integ((tp + op - abs(tp - op))/2 + (tn + on - abs(tn - on))/2)
  let dir = 0
  while dir lt 2
    let e = 1
    while e le 2
      let te = -1
      if dir eq 0
        meas tran te when v(calt)=$&half rise=$&e > /dev/null
      else
        meas tran te when v(calt)=$&half fall=$&e > /dev/null
      end
      if te lt 0
        echo no cal edge $&dir $&e
        let fail = 1
      else
        let t1 = te - 30p
        let t2 = te + 300p
        let q1 = -1
        let q2 = -1
        let r0 = -1
        let rhi = -1
        let rlo = -1
        meas tran q1 find series at=$&t1 > /dev/null
        meas tran q2 find series at=$&t2 > /dev/null
        if side eq 0
          meas tran r0 find v(reflow) at=$&t1 > /dev/null
          meas tran rhi max v(reflow) from=$&t1 to=$&t2 > /dev/null
          meas tran rlo min v(reflow) from=$&t1 to=$&t2 > /dev/null
        else
          meas tran r0 find v(refhigh) at=$&t1 > /dev/null
          meas tran rhi max v(refhigh) from=$&t1 to=$&t2 > /dev/null
          meas tran rlo min v(refhigh) from=$&t1 to=$&t2 > /dev/null
        end
        if q1 lt 0 or q2 lt 0 or r0 lt 0 or rhi lt 0 or rlo lt 0
          echo a measure failed at cal edge $&dir $&e
          let fail = 1
        end
        if q2 - q1 gt qedge[dir]
          let qedge[dir] = q2 - q1
        end
        if rhi - r0 gt vedge[dir]
          let vedge[dir] = rhi - r0
        end
        if r0 - rlo gt vedge[dir]
          let vedge[dir] = r0 - rlo
        end
      end
      let e = e + 1
    end
    let dir = dir + 1
  end
  let side = side + 1
end
let qrise = qedge[0]*1e15
let qfall = qedge[1]*1e15
let qcal = qrise
if qfall gt qcal
  let qcal = qfall
end
let vrise = vedge[0]*1e3
let vfall = vedge[1]*1e3
let vcal = vrise
if vfall gt vcal
  let vcal = vfall
end
echo cal_charge_rise_fc = $&qrise
echo cal_charge_fall_fc = $&qfall
echo cal_charge_fc = $&qcal
echo cal_ref_step_rise_mv = $&vrise
echo cal_ref_step_fall_mv = $&vfall
echo cal_ref_step_mv = $&vcal

* check of the charge measure
* The same measure on the two forced-on switches must agree with the charge that the
* reference network takes up, its capacitor's gain plus what leaves through its resistor.
let towards = 0
let onward = 0
let towards = -@nchkin[ideff]
let onward = @nchkref[ideff]
if length(towards) ne length(time) or length(onward) ne length(time)
  echo check switch currents missing
  let fail = 1
end
let tp = (towards + abs(towards))/2
let op = (onward + abs(onward))/2
let tn = (abs(towards) - towards)/2
let on = (abs(onward) - onward)/2
let series = integ((tp + op - abs(tp - op))/2 + (tn + on - abs(tn - on))/2)
let leak = (v(refchk) - v(srcrefchk))/1k
let ton = -1
let toff = -1
meas tran ton when v(chkon)=$&half rise=1 > /dev/null
meas tran toff when v(chkon)=$&half fall=1 > /dev/null
if ton lt 0
  echo check switches never turned on
  let fail = 1
end
if toff lt ton
  echo check switches never turned off
  let fail = 1
end
let t1 = ton - 50p
let t2 = toff + 100p
let q1 = -1
let q2 = -1
let r1 = -1
let r2 = -1
let qleak = -1
meas tran q1 find series at=$&t1 > /dev/null
meas tran q2 find series at=$&t2 > /dev/null
meas tran r1 find v(refchk) at=$&t1 > /dev/null
meas tran r2 find v(refchk) at=$&t2 > /dev/null
meas tran qleak integ leak from=$&t1 to=$&t2 > /dev/null
if q1 lt 0 or q2 lt 0 or r1 lt 0 or r2 lt 0 or qleak eq -1
  echo a measure of the check failed
  let fail = 1
end
let qmeas = (q2 - q1)*1e15
let qtaken = (1p*(r2 - r1) + qleak)*1e15
let tonps = (toff - ton)*1e12
echo cal_check_fc = $&qmeas
echo cal_check_ref_fc = $&qtaken
echo cal_check_on_ps = $&tonps
if abs(qmeas - qtaken) gt 0.05*qtaken
  echo charge measure disagrees with the reference network
  let fail = 1
end

* energy per bit at 12 Gb/s over ten word clocks
let t1 = 2n
let t2 = 2n + 40*tck
let psam = -i(vsam)*v(vsam)
let pdiv = -i(vdiv)*v(vdiv)
let pdes = -i(vdes)*v(vdes)
meas tran esam avg psam from=$&t1 to=$&t2 > /dev/null
meas tran ediv avg pdiv from=$&t1 to=$&t2 > /dev/null
meas tran edes avg pdes from=$&t1 to=$&t2 > /dev/null
let sampj = esam/2/12e9*1e12
let divpj = ediv/12e9*1e12
let despj = edes/2/12e9*1e12
let pathpj = (esam + ediv + edes)/12e9*1e12
echo sampler_pj = $&sampj
echo divider_pj = $&divpj
echo deserializer_pj = $&despj
echo path_pj = $&pathpj

if fail gt 0
  quit 1
end
.endc
.end

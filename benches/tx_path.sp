TX path: serializer, driver, pads and a matched line, data lane and forwarded clock

.include ../circuits/tx_serializer.sp

.param ui=83.333p
.param tedge=20p
.param tck0=20p
.param trst={tck0+3.5*ui}

* supplies, one per block for energy
vser vdd_ser 0 {vdd}
vdrv vdd_drv 0 {vdd}
vcser vdd_cser 0 {vdd}
vcdrv vdd_cdrv 0 {vdd}
vlog vdd_log 0 {vdd}

* 6 GHz clock behind 100 ohm into kit inverters
vckp ck_srcp 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {ui-tedge} {2*ui})
vckn ck_srcn 0 pulse({vdd} 0 {tck0} {tedge} {tedge} {ui-tedge} {2*ui})
rckp ck_srcp ck_inp 100
rckn ck_srcn ck_inn 100
xckp1 0 vdd_log ck_inp ck_midn INVx2_ASAP7_75t_R
xckp2 0 vdd_log ck_midn ck INVx4_ASAP7_75t_R
xckn1 0 vdd_log ck_inn ck_midp INVx2_ASAP7_75t_R
xckn2 0 vdd_log ck_midp ckb INVx4_ASAP7_75t_R

* reset
vrst rst_src 0 pwl(0 {vdd} {trst-10p} {vdd} {trst+10p} 0)
rrst rst_src rst 200

* launch flops
* the sources hold 64 bits of PRBS7, inverted for the QN output of the flops.
* each word changes 4 UI before the ck1g5 edge that launches it.
vd0 dsrc0 0 pwl(0 {vdd} 2.4267n {vdd} 2.4467n 0 4.4267n 0 4.4467n {vdd})
vd1 dsrc1 0 pwl(0 0 1.0933n 0 1.1133n {vdd} 1.7600n {vdd} 1.7800n 0 3.0933n 0 3.1133n {vdd} 3.7600n {vdd} 3.7800n 0 4.4267n 0 4.4467n {vdd} 5.0933n {vdd} 5.1133n 0)
vd2 dsrc2 0 pwl(0 0 1.0933n 0 1.1133n {vdd} 3.0933n {vdd} 3.1133n 0 4.4267n 0 4.4467n {vdd} 5.0933n {vdd} 5.1133n 0)
vd3 dsrc3 0 pwl(0 0 2.4267n 0 2.4467n {vdd} 3.7600n {vdd} 3.7800n 0 5.0933n 0 5.1133n {vdd})
vd4 dsrc4 0 pwl(0 0 4.4267n 0 4.4467n {vdd})
vd5 dsrc5 0 pwl(0 {vdd} 1.7600n {vdd} 1.7800n 0 3.0933n 0 3.1133n {vdd})
vd6 dsrc6 0 pwl(0 0 1.7600n 0 1.7800n {vdd} 3.0933n {vdd} 3.1133n 0 3.7600n 0 3.7800n {vdd})
vd7 dsrc7 0 pwl(0 0 1.0933n 0 1.1133n {vdd} 1.7600n {vdd} 1.7800n 0 2.4267n 0 2.4467n {vdd} 3.0933n {vdd} 3.1133n 0 3.7600n 0 3.7800n {vdd} 5.0933n {vdd} 5.1133n 0)
rd0 dsrc0 dpin0 200
rd1 dsrc1 dpin1 200
rd2 dsrc2 dpin2 200
rd3 dsrc3 dpin3 200
rd4 dsrc4 dpin4 200
rd5 dsrc5 dpin5 200
rd6 dsrc6 dpin6 200
rd7 dsrc7 dpin7 200
xf0 0 vdd_log ck1g5 dpin0 d0 DFFHQNx1_ASAP7_75t_R
xf1 0 vdd_log ck1g5 dpin1 d1 DFFHQNx1_ASAP7_75t_R
xf2 0 vdd_log ck1g5 dpin2 d2 DFFHQNx1_ASAP7_75t_R
xf3 0 vdd_log ck1g5 dpin3 d3 DFFHQNx1_ASAP7_75t_R
xf4 0 vdd_log ck1g5 dpin4 d4 DFFHQNx1_ASAP7_75t_R
xf5 0 vdd_log ck1g5 dpin5 d5 DFFHQNx1_ASAP7_75t_R
xf6 0 vdd_log ck1g5 dpin6 d6 DFFHQNx1_ASAP7_75t_R
xf7 0 vdd_log ck1g5 dpin7 d7 DFFHQNx1_ASAP7_75t_R

* data lane
xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst dout ck1g5 vdd_ser 0 tx_serializer
xdrv dout pad vdd_drv 0 tx_driver
xpad pad vdd_drv 0 pad
tline pad 0 far 0 z0=50 td=50p
xfarpad far vdd_log 0 pad
rload far 0 50

* forwarded clock, the serializer's last 2:1 cell with even low and odd high
xcfinal 0 vdd_cser ck ckb cdout vdd_cser 0 tx_final_mux
xcdrv cdout cpad vdd_cdrv 0 tx_driver
xcpad cpad vdd_cdrv 0 pad
tcline cpad 0 cfar 0 z0=50 td=50p
xcfarpad cfar vdd_log 0 pad
rcload cfar 0 50

* uic skips the operating point, and the reset period settles every state
.tran 1p 6.8n uic

.control
set num_threads=1
save v(ck) v(rst) v(ck1g5) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save v(xser.ph1b) v(xser.ph2) v(dout) v(pad) v(far) v(cdout) v(cpad) v(cfar) v(vdd_ser)
save i(vser) i(vdrv) i(vcser) i(vcdrv)
run

let ui = 1/12e9
let bits = 64
let words = bits/8
compose pattern values 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1
let supply = v(vdd_ser)[0]
let mid = supply/2
let unset = 1e30
let failed = 0

* reference edges
* the counters start on the first rising ck edge after the falling edge that takes rst low, and d0 of the first word leaves the 2:1 cell 8 UI later.
let trelease = unset
meas tran trelease when v(rst)=$&mid fall=1 > /dev/null
let tretime = unset
let tfirst = unset
meas tran tretime when v(ck)=$&mid fall=1 td=$&trelease > /dev/null
meas tran tfirst when v(ck)=$&mid rise=1 td=$&tretime > /dev/null
let tlaunch = unset
meas tran tlaunch when v(ck1g5)=$&mid rise=1 td=$&trelease > /dev/null
let tslot = tfirst + 8*ui
let tfrom = tslot - ui/2
let tclock = unset
meas tran tclock when v(cdout)=$&mid rise=1 td=$&tfrom > /dev/null
let tend = tslot + bits*ui
let farmid = unset
meas tran farmid avg v(cfar) from=$&tslot to=$&tend > /dev/null
let tpad = unset
let tfar = unset
meas tran tpad when v(cpad)=$&farmid rise=1 td=$&tclock > /dev/null
meas tran tfar when v(cfar)=$&farmid rise=1 td=$&tpad > /dev/null
if farmid >= unset | trelease >= unset | tretime >= unset | tfirst >= unset | tlaunch >= unset | tclock >= unset | tpad >= unset | tfar >= unset
  echo "error: reference edges not found"
  quit 1
end

* bits at the far end, sampled at the bit centres
let errors = 0
let onemin = unset
let zeromax = -unset
let high = unset
let low = unset
let runlength = 0
let j = 0
while j < bits
  let b = pattern[j]
  if j > 0
    if b = pattern[j-1]
      let runlength = runlength + 1
    else
      let runlength = 1
    end
  else
    let runlength = 1
  end
  let tsample = tfar + (j + 0.5)*ui
  let s = unset
  meas tran s find v(far) at=$&tsample > /dev/null
  if s >= unset
    let failed = failed + 1
  end
  if b > 0.5
    if s < farmid
      let errors = errors + 1
    end
    if s < onemin
      let onemin = s
    end
    if runlength >= 4
      let high = s
    end
  else
    if s > farmid
      let errors = errors + 1
    end
    if s > zeromax
      let zeromax = s
    end
    if runlength >= 4
      let low = s
    end
  end
  let j = j + 1
end

* edges of the data lane against the clock lane
let v20 = low + 0.2*(high - low)
let v80 = low + 0.8*(high - low)
let early = unset
let late = -unset
let skewsum = 0
let skewmax = 0
let edges = 0
let risesum = 0
let rises = 0
let fallsum = 0
let falls = 0
let padrisesum = 0
let padfallsum = 0
let j = 1
while j < bits
  if pattern[j] <> pattern[j-1]
    let tstart = tfar + (j - 0.5)*ui
    let padfrom = tpad + (j - 0.5)*ui
    let tx = unset
    let tc = unset
    let tr = unset
    let tp = unset
    meas tran tx when v(far)=$&farmid cross=1 td=$&tstart > /dev/null
    meas tran tc when v(cfar)=$&farmid cross=1 td=$&tstart > /dev/null
    if pattern[j] > 0.5
      meas tran tr trig v(far) val=$&v20 rise=1 td=$&tstart targ v(far) val=$&v80 rise=1 td=$&tstart > /dev/null
      meas tran tp trig v(pad) val=$&v20 rise=1 td=$&padfrom targ v(pad) val=$&v80 rise=1 td=$&padfrom > /dev/null
      let risesum = risesum + tr
      let padrisesum = padrisesum + tp
      let rises = rises + 1
    else
      meas tran tr trig v(far) val=$&v80 fall=1 td=$&tstart targ v(far) val=$&v20 fall=1 td=$&tstart > /dev/null
      meas tran tp trig v(pad) val=$&v80 fall=1 td=$&padfrom targ v(pad) val=$&v20 fall=1 td=$&padfrom > /dev/null
      let fallsum = fallsum + tr
      let padfallsum = padfallsum + tp
      let falls = falls + 1
    end
    if tx >= unset | tc >= unset | tr >= unset | tp >= unset
      let failed = failed + 1
    end
    let offset = tx - (tfar + j*ui)
    if offset < early
      let early = offset
    end
    if offset > late
      let late = offset
    end
    let skew = tx - tc
    let skewsum = skewsum + skew
    if abs(skew) > skewmax
      let skewmax = abs(skew)
    end
    let edges = edges + 1
  end
  let j = j + 1
end

* clock lane duty cycle at the far end and at ck
let hightime = 0
let ckhigh = 0
let k = 0
while k < words*4
  let tstart = tfar + (2*k - 0.5)*ui
  let tup = unset
  let tdown = unset
  let tckup = unset
  let tckdown = unset
  meas tran tup when v(cfar)=$&farmid rise=1 td=$&tstart > /dev/null
  meas tran tdown when v(cfar)=$&farmid fall=1 td=$&tup > /dev/null
  meas tran tckup when v(ck)=$&mid rise=1 td=$&tstart > /dev/null
  meas tran tckdown when v(ck)=$&mid fall=1 td=$&tckup > /dev/null
  if tup >= unset | tdown >= unset | tckup >= unset | tckdown >= unset
    let failed = failed + 1
  end
  let hightime = hightime + tdown - tup
  let ckhigh = ckhigh + tckdown - tckup
  let k = k + 1
end

* launch flops against the serializer's capture edges
let setup = unset
let hold = unset
let k = 1
while k < words
  let tstart = tlaunch + (8*k - 0.5)*ui
  let tl = unset
  let tcap = unset
  let tlast = unset
  meas tran tl when v(ck1g5)=$&mid rise=1 td=$&tstart > /dev/null
  meas tran tcap when v(xser.ph1b)=$&mid rise=1 td=$&tl > /dev/null
  let tstart = tl - 2*ui
  meas tran tlast when v(xser.ph2)=$&mid rise=1 td=$&tstart > /dev/null
  if tl >= unset | tcap >= unset | tlast >= unset
    let failed = failed + 1
  end
  let i = 0
  while i < 8
    if pattern[8*k + i] <> pattern[8*k + i - 8]
      let tchange = unset
      if i = 0
        meas tran tchange when v(d0)=$&mid cross=1 td=$&tl > /dev/null
      end
      if i = 1
        meas tran tchange when v(d1)=$&mid cross=1 td=$&tl > /dev/null
      end
      if i = 2
        meas tran tchange when v(d2)=$&mid cross=1 td=$&tl > /dev/null
      end
      if i = 3
        meas tran tchange when v(d3)=$&mid cross=1 td=$&tl > /dev/null
      end
      if i = 4
        meas tran tchange when v(d4)=$&mid cross=1 td=$&tl > /dev/null
      end
      if i = 5
        meas tran tchange when v(d5)=$&mid cross=1 td=$&tl > /dev/null
      end
      if i = 6
        meas tran tchange when v(d6)=$&mid cross=1 td=$&tl > /dev/null
      end
      if i = 7
        meas tran tchange when v(d7)=$&mid cross=1 td=$&tl > /dev/null
      end
      if tchange >= unset
        let failed = failed + 1
      end
      if tcap - tchange < setup
        let setup = tcap - tchange
      end
      if tchange - tlast < hold
        let hold = tchange - tlast
      end
    end
    let i = i + 1
  end
  let k = k + 1
end

* energy over the compared bits
let qser = unset
let qdrv = unset
let qcser = unset
let qcdrv = unset
meas tran qser integ i(vser) from=$&tslot to=$&tend > /dev/null
meas tran qdrv integ i(vdrv) from=$&tslot to=$&tend > /dev/null
meas tran qcser integ i(vcser) from=$&tslot to=$&tend > /dev/null
meas tran qcdrv integ i(vcdrv) from=$&tslot to=$&tend > /dev/null
if qser >= unset | qdrv >= unset | qcser >= unset | qcdrv >= unset | high >= unset | low >= unset
  let failed = failed + 1
end

if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end

let high_mv = 1000*high
let low_mv = 1000*low
let rout_ohm = 50*(supply - high)/high
let rise_ps = 1e12*risesum/rises
let fall_ps = 1e12*fallsum/falls
let pad_rise_ps = 1e12*padrisesum/rises
let pad_fall_ps = 1e12*padfallsum/falls
let eye_height_mv = 1000*(onemin - zeromax)
let eye_width_ps = 1e12*(ui - (late - early))
let skew_ps = 1e12*skewsum/edges
let skew_max_ps = 1e12*skewmax
let duty_pct = 100*hightime/(words*4*2*ui)
let ck_duty_pct = 100*ckhigh/(words*4*2*ui)
let serializer_pj = -1e12*qser*supply/bits
let driver_pj = -1e12*qdrv*supply/bits
let clock_serializer_pj = -1e12*qcser*supply/bits
let clock_driver_pj = -1e12*qcdrv*supply/bits
let ck1g5_delay_ps = 1e12*(tlaunch - tfirst)
let latency_ps = 1e12*(tpad - tlaunch)
let setup_ps = 1e12*setup
let hold_ps = 1e12*hold
echo "bits = $&bits"
echo "errors = $&errors"
echo "high_mv = $&high_mv"
echo "low_mv = $&low_mv"
echo "rout_ohm = $&rout_ohm"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "pad_rise_ps = $&pad_rise_ps"
echo "pad_fall_ps = $&pad_fall_ps"
echo "eye_height_mv = $&eye_height_mv"
echo "eye_width_ps = $&eye_width_ps"
echo "duty_pct = $&duty_pct"
echo "ck_duty_pct = $&ck_duty_pct"
echo "skew_ps = $&skew_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "serializer_pj = $&serializer_pj"
echo "driver_pj = $&driver_pj"
echo "clock_serializer_pj = $&clock_serializer_pj"
echo "clock_driver_pj = $&clock_driver_pj"
echo "ck1g5_delay_ps = $&ck1g5_delay_ps"
echo "latency_ps = $&latency_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
.endc

.end

delay line, every code on a running 6 GHz clock

.param period=166.667p
.param block={18*period}
.param ramp=10p
.param start={100p+95p}

vdd vdd 0 {vdd}

* clock through kit inverters
vclk clks 0 pulse({vdd} 0 100p 20p 20p {period/2-20p} {period})
vclkb clkbs 0 pulse(0 {vdd} 100p 20p 20p {period/2-20p} {period})
rclk clks clki 100
rclkb clkbs clkbi 100
xclk 0 vdd clki ck INVx2_ASAP7_75t_R
xclkb 0 vdd clkbi ckb INVx2_ASAP7_75t_R
cwck ck 0 {0.15f*wire}
cwckb ckb 0 {0.15f*wire}

* code counter: each code is set 95 ps after a rising edge of the clock source, after that
* edge has left the fine banks and before the falling edge reaches them. Every 16 codes the
* new code comes one period early, behind two idle periods, so that no measured edge is in
* flight when the fine bank 4 or a coarse group switches.
vc0 c0s 0 pwl(0 0 {ramp} {vdd} {1*period} {vdd} {1*period+ramp} 0 {2*period} 0 {2*period+ramp} {vdd} {3*period} {vdd} {3*period+ramp} 0
+ {4*period} 0 {4*period+ramp} {vdd} {5*period} {vdd} {5*period+ramp} 0 {6*period} 0 {6*period+ramp} {vdd} {7*period} {vdd} {7*period+ramp} 0
+ {8*period} 0 {8*period+ramp} {vdd} {9*period} {vdd} {9*period+ramp} 0 {10*period} 0 {10*period+ramp} {vdd} {11*period} {vdd} {11*period+ramp} 0
+ {12*period} 0 {12*period+ramp} {vdd} {13*period} {vdd} {13*period+ramp} 0 {14*period} 0 {14*period+ramp} {vdd} {16*period} {vdd} {16*period+ramp} 0
+ {block} 0) r=0 td={start+2*period}
vc1 c1s 0 pwl(0 0 {ramp} {vdd} {2*period} {vdd} {2*period+ramp} 0 {4*period} 0 {4*period+ramp} {vdd} {6*period} {vdd} {6*period+ramp} 0
+ {8*period} 0 {8*period+ramp} {vdd} {10*period} {vdd} {10*period+ramp} 0 {12*period} 0 {12*period+ramp} {vdd} {15*period} {vdd} {15*period+ramp} 0
+ {block} 0) r=0 td={start+3*period}
vc2 c2s 0 pwl(0 0 {ramp} {vdd} {4*period} {vdd} {4*period+ramp} 0 {8*period} 0 {8*period+ramp} {vdd} {13*period} {vdd} {13*period+ramp} 0
+ {block} 0) r=0 td={start+5*period}
vc3 c3s 0 pwl(0 0 {ramp} {vdd} {9*period} {vdd} {9*period+ramp} 0 {block} 0) r=0 td={start+9*period}
vc4 c4s 0 pulse(0 {vdd} {start+block} {ramp} {ramp} {block-ramp} {2*block})
vc5 c5s 0 pulse(0 {vdd} {start+2*block} {ramp} {ramp} {2*block-ramp} {4*block})
vc6 c6s 0 pulse(0 {vdd} {start+4*block} {ramp} {ramp} {4*block-ramp} {8*block})
rc0 c0s c0 100
rc1 c1s c1 100
rc2 c2s c2 100
rc3 c3s c3 100
rc4 c4s c4 100
rc5 c5s c5 100
rc6 c6s c6 100

xdut ck ckb c0 c1 c2 c3 c4 c5 c6 ckd ckdb vdd 0 delay_line

* lane load on each output
xload 0 vdd ckd ckdl INVx6_ASAP7_75t_R
xloadb 0 vdd ckdb ckdbl INVx6_ASAP7_75t_R

* the load banks are MOS gates with source and drain joined, which Sparse cannot always
* factor at the operating point; KLU can
.option method=gear klu
.tran 1p {100p+143*period+0.8n}

.control
run
let half = 0.5*v(vdd)[0]
shell rm -f delay_table.txt
meas tran tck when v(ck)=half rise=3
meas tran tckd when v(ckd)=half rise=3
let delay = (tckd - tck)*1e12
echo "0 $&delay" >> delay_table.txt
let code = 1
while code < 128
  let edge = 3 + code + 2*floor(code/16)
  meas tran tck when v(ck)=half rise=$&edge
  let after = tck + delay*1e-12 - 83p
  meas tran tckd when v(ckd)=half rise=1 td=$&after
  let delay = (tckd - tck)*1e12
  echo "$&code $&delay" >> delay_table.txt
  let code = code + 1
end
.endc
.end

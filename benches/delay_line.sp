delay line, every code on a running 6 GHz clock

.param period=166.667p
.param block={37*period}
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

* code counter
* each code is set 95 ps after a rising edge of the clock source, once that edge has left
* the fine banks and before the falling edge reaches them. when fine bank 16 or a coarse
* group switches, the new code waits two or three idle periods and comes one period early,
* so that no measured edge is in flight in the switching bank or follows the edge it upset.
vc0 c0s 0 pwl(0 0 {2*period-ramp} 0 {2*period} {vdd} {3*period-ramp} {vdd} {3*period} 0 {4*period-ramp} 0 {4*period} {vdd}
+ {5*period-ramp} {vdd} {5*period} 0 {6*period-ramp} 0 {6*period} {vdd} {7*period-ramp} {vdd} {7*period} 0 {8*period-ramp} 0 {8*period} {vdd}
+ {9*period-ramp} {vdd} {9*period} 0 {10*period-ramp} 0 {10*period} {vdd} {11*period-ramp} {vdd} {11*period} 0 {12*period-ramp} 0 {12*period} {vdd}
+ {13*period-ramp} {vdd} {13*period} 0 {14*period-ramp} 0 {14*period} {vdd} {15*period-ramp} {vdd} {15*period} 0 {16*period-ramp} 0 {16*period} {vdd}
+ {18*period-ramp} {vdd} {18*period} 0 {20*period-ramp} 0 {20*period} {vdd} {21*period-ramp} {vdd} {21*period} 0 {22*period-ramp} 0 {22*period} {vdd}
+ {23*period-ramp} {vdd} {23*period} 0 {24*period-ramp} 0 {24*period} {vdd} {25*period-ramp} {vdd} {25*period} 0 {26*period-ramp} 0 {26*period} {vdd}
+ {27*period-ramp} {vdd} {27*period} 0 {28*period-ramp} 0 {28*period} {vdd} {29*period-ramp} {vdd} {29*period} 0 {30*period-ramp} 0 {30*period} {vdd}
+ {31*period-ramp} {vdd} {31*period} 0 {32*period-ramp} 0 {32*period} {vdd} {33*period-ramp} {vdd} {33*period} 0 {34*period-ramp} 0 {34*period} {vdd}
+ {block-ramp} {vdd} {block} 0) r=0 td={start+ramp}
vc1 c1s 0 pwl(0 0 {3*period-ramp} 0 {3*period} {vdd} {5*period-ramp} {vdd} {5*period} 0 {7*period-ramp} 0 {7*period} {vdd}
+ {9*period-ramp} {vdd} {9*period} 0 {11*period-ramp} 0 {11*period} {vdd} {13*period-ramp} {vdd} {13*period} 0 {15*period-ramp} 0 {15*period} {vdd}
+ {18*period-ramp} {vdd} {18*period} 0 {21*period-ramp} 0 {21*period} {vdd} {23*period-ramp} {vdd} {23*period} 0 {25*period-ramp} 0 {25*period} {vdd}
+ {27*period-ramp} {vdd} {27*period} 0 {29*period-ramp} 0 {29*period} {vdd} {31*period-ramp} {vdd} {31*period} 0 {33*period-ramp} 0 {33*period} {vdd}
+ {block-ramp} {vdd} {block} 0) r=0 td={start+ramp}
vc2 c2s 0 pwl(0 0 {5*period-ramp} 0 {5*period} {vdd} {9*period-ramp} {vdd} {9*period} 0 {13*period-ramp} 0 {13*period} {vdd}
+ {18*period-ramp} {vdd} {18*period} 0 {23*period-ramp} 0 {23*period} {vdd} {27*period-ramp} {vdd} {27*period} 0 {31*period-ramp} 0 {31*period} {vdd}
+ {block-ramp} {vdd} {block} 0) r=0 td={start+ramp}
vc3 c3s 0 pwl(0 0 {9*period-ramp} 0 {9*period} {vdd} {18*period-ramp} {vdd} {18*period} 0 {27*period-ramp} 0 {27*period} {vdd}
+ {block-ramp} {vdd} {block} 0) r=0 td={start+ramp}
vc4 c4s 0 pulse(0 {vdd} {start+18*period} {ramp} {ramp} {19*period-ramp} {block})
vc5 c5s 0 pwl(0 0 {start+block} 0 {start+block+ramp} {vdd} {start+2*block} {vdd}
+ {start+2*block+ramp} 0 {start+3*block} 0 {start+3*block+ramp} {vdd})
vc6 c6s 0 pwl(0 0 {start+2*block} 0 {start+2*block+ramp} {vdd})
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
* factor at the operating point, so KLU is used
.option method=gear klu
.tran 1p {100p+146*period+0.8n}

.control
run
let half = 0.5*v(vdd)[0]
shell rm -f delay_table.txt
meas tran tck when v(ck)=half rise=3
meas tran tckd when v(ckd)=half rise=3
let delay = (tckd - tck)*1e12
echo "0 $&delay" >> delay_table.txt
* each later code pairs its clock edge with the first ckd edge past the previous delay less
* half a period, so a slip of one edge count cannot shift the whole table
let code = 1
while code < 128
  let edge = 3 + code + 2*floor((code + 16)/32) + 3*floor(code/32)
  meas tran tck when v(ck)=half rise=$&edge
  let after = tck + delay*1e-12 - 83p
  meas tran tckd when v(ckd)=half rise=1 td=$&after
  let delay = (tckd - tck)*1e12
  echo "$&code $&delay" >> delay_table.txt
  let code = code + 1
end
.endc
.end

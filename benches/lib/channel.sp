.subckt channel ain vin bin aout vout bout
x1 ain vin bin a1 v1 b1 channel_millimetre
x2 a1 v1 b1 a2 v2 b2 channel_millimetre
x3 a2 v2 b2 a3 v3 b3 channel_millimetre
x4 a3 v3 b3 a4 v4 b4 channel_millimetre
x5 a4 v4 b4 a5 v5 b5 channel_millimetre
x6 a5 v5 b5 a6 v6 b6 channel_millimetre
x7 a6 v6 b6 a7 v7 b7 channel_millimetre
x8 a7 v7 b7 aout vout bout channel_millimetre
.ends

.subckt channel_millimetre a v b aout vout bout
x1 a v b a1 v1 b1 channel_section
x2 a1 v1 b1 a2 v2 b2 channel_section
x3 a2 v2 b2 a3 v3 b3 channel_section
x4 a3 v3 b3 a4 v4 b4 channel_section
x5 a4 v4 b4 aout vout bout channel_section
.ends

* values are per millimetre, times the section length in millimetres
.subckt channel_section a v b aout vout bout length=0.2

* outer inductance and coupling
la a an {215p*length}
lv v vn {215p*length}
lb b bn {215p*length}
kav la lv 0.12
kvb lv lb 0.12
kab la lb 0.03

* conductor loss
xa an aout channel_conductor length={length}
xv vn vout channel_conductor length={length}
xb bn bout channel_conductor length={length}

* capacitance
* the outer lines take their own outer neighbours' coupling as ground capacitance, so every
* line has 130 fF/mm and 50 ohm at 6 GHz
ca aout 0 {122f*length}
cv vout 0 {114f*length}
cb bout 0 {122f*length}
cav aout vout {8f*length}
cvb vout bout {8f*length}

* dielectric loss
xda aout channel_dielectric length={length}
xdv vout channel_dielectric length={length}
xdb bout channel_dielectric length={length}
.ends

* each r-l pair adds its resistance above its corner (0.5, 1.5, 4.5, 13.5 and 40.5 GHz), and the
* steps follow the square root of the corner, so r grows about as sqrt(f) from 0.6 ohm/mm at dc
.subckt channel_conductor in out length=0.2
r0 in n0 {0.6*length}
r1 n0 n1 {1.69*length}
l1 n0 n1 {538p*length}
r2 n1 n2 {1.24*length}
l2 n1 n2 {131p*length}
r3 n2 n3 {2.14*length}
l3 n2 n3 {75.7p*length}
r4 n3 n4 {3.71*length}
l4 n3 n4 {43.7p*length}
r5 n4 out {6.42*length}
l5 n4 out {25.2p*length}
.ends

* equal r-c branches with corners a factor of 6 apart (0.5 to 108 GHz) hold the loss tangent
* near 0.02, so g grows about as f
.subckt channel_dielectric node length=0.2
r1 node n1 {106k/length}
c1 n1 0 {3f*length}
r2 node n2 {17.7k/length}
c2 n2 0 {3f*length}
r3 node n3 {2.95k/length}
c3 n3 0 {3f*length}
r4 node n4 {491/length}
c4 n4 0 {3f*length}
.ends

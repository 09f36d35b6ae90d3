.subckt delay_unit a b u vss

* one unit of load on each half
* The capacitor nets float while u is low. A deck that holds the line sets rshunt, because its
* operating point otherwise fails with singular matrices at the capacitors' drains.
Nsa a u ca vss nmos_slvt nfin=3 $ an n switch alone, as rise and fall alternate from unit to unit
Nca vss ca vss vss nmos_slvt nfin=10 $ about 3.5 fins a switch fin for most range per fin of off load
Nsb b u cb vss nmos_slvt nfin=3
Ncb vss cb vss vss nmos_slvt nfin=10

* wire loads, the pin's here because it drives this unit alone
cw_ca ca vss {0.15f*wire}
cw_cb cb vss {0.15f*wire}
cw_u u vss {0.15f*wire}
.ends delay_unit

.subckt delay_stage ina inb outa outb vdd vss

* one inverter on each half
Nan outa ina vss vss nmos_slvt nfin=3 $ slvt and few stages keep the delay at code 0 short, as it drifts
Nap outa ina vdd vdd pmos_slvt nfin=3
Nbn outb inb vss vss nmos_slvt nfin=3
Nbp outb inb vdd vdd pmos_slvt nfin=3

cw_outa outa vss {0.15f*wire}
cw_outb outb vss {0.15f*wire}
.ends delay_stage

* ngspice leaves a subcircuit of more than 100 nodes unconnected without a message, so the line
* has 94 pins and codes 0 to 94
.subckt delay_line ck ckb u1 u2 u3 u4 u5 u6 u7 u8 u9 u10
+ u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22
+ u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34
+ u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46
+ u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58
+ u59 u60 u61 u62 u63 u64 u65 u66 u67 u68 u69 u70
+ u71 u72 u73 u74 u75 u76 u77 u78 u79 u80 u81 u82
+ u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94
+ ckd ckdb vdd vss

* input stages
Na0n a0 ck vss vss nmos_rvt nfin=2 $ one of 18 loads on the clock receiver
Na0p a0 ck vdd vdd pmos_rvt nfin=2
Nb0n b0 ckb vss vss nmos_rvt nfin=2
Nb0p b0 ckb vdd vdd pmos_rvt nfin=2

* loaded stages
* 24 stages of at most four units keep each edge short enough that the clock passes at the last
* code at ss with doubled wire loads. 16 stages of six units lost it there.
xs1 a0 b0 a1 b1 vdd vss delay_stage
xs2 a1 b1 a2 b2 vdd vss delay_stage
xs3 a2 b2 a3 b3 vdd vss delay_stage
xs4 a3 b3 a4 b4 vdd vss delay_stage
xs5 a4 b4 a5 b5 vdd vss delay_stage
xs6 a5 b5 a6 b6 vdd vss delay_stage
xs7 a6 b6 a7 b7 vdd vss delay_stage
xs8 a7 b7 a8 b8 vdd vss delay_stage
xs9 a8 b8 a9 b9 vdd vss delay_stage
xs10 a9 b9 a10 b10 vdd vss delay_stage
xs11 a10 b10 a11 b11 vdd vss delay_stage
xs12 a11 b11 a12 b12 vdd vss delay_stage
xs13 a12 b12 a13 b13 vdd vss delay_stage
xs14 a13 b13 a14 b14 vdd vss delay_stage
xs15 a14 b14 a15 b15 vdd vss delay_stage
xs16 a15 b15 a16 b16 vdd vss delay_stage
xs17 a16 b16 a17 b17 vdd vss delay_stage
xs18 a17 b17 a18 b18 vdd vss delay_stage
xs19 a18 b18 a19 b19 vdd vss delay_stage
xs20 a19 b19 a20 b20 vdd vss delay_stage
xs21 a20 b20 a21 b21 vdd vss delay_stage
xs22 a21 b21 a22 b22 vdd vss delay_stage
xs23 a22 b22 a23 b23 vdd vss delay_stage
xs24 a23 b23 a24 b24 vdd vss delay_stage

* cross-coupling keeps the halves complementary
Nk4an b4 a4 vss vss nmos_rvt nfin=1 $ weak against the 3-fin stages
Nk4ap b4 a4 vdd vdd pmos_rvt nfin=1
Nk4bn a4 b4 vss vss nmos_rvt nfin=1
Nk4bp a4 b4 vdd vdd pmos_rvt nfin=1

Nk8an b8 a8 vss vss nmos_rvt nfin=1
Nk8ap b8 a8 vdd vdd pmos_rvt nfin=1
Nk8bn a8 b8 vss vss nmos_rvt nfin=1
Nk8bp a8 b8 vdd vdd pmos_rvt nfin=1

Nk12an b12 a12 vss vss nmos_rvt nfin=1
Nk12ap b12 a12 vdd vdd pmos_rvt nfin=1
Nk12bn a12 b12 vss vss nmos_rvt nfin=1
Nk12bp a12 b12 vdd vdd pmos_rvt nfin=1

Nk16an b16 a16 vss vss nmos_rvt nfin=1
Nk16ap b16 a16 vdd vdd pmos_rvt nfin=1
Nk16bn a16 b16 vss vss nmos_rvt nfin=1
Nk16bp a16 b16 vdd vdd pmos_rvt nfin=1

Nk20an b20 a20 vss vss nmos_rvt nfin=1
Nk20ap b20 a20 vdd vdd pmos_rvt nfin=1
Nk20bn a20 b20 vss vss nmos_rvt nfin=1
Nk20bp a20 b20 vdd vdd pmos_rvt nfin=1

Nk24an b24 a24 vss vss nmos_rvt nfin=1
Nk24ap b24 a24 vdd vdd pmos_rvt nfin=1
Nk24bn a24 b24 vss vss nmos_rvt nfin=1
Nk24bp a24 b24 vdd vdd pmos_rvt nfin=1

* taper and output, 27 inversions from ck to ckdb
Nayn ay a24 vss vss nmos_rvt nfin=4 $ tapers into the output stage
Nayp ay a24 vdd vdd pmos_rvt nfin=4
Nbyn by b24 vss vss nmos_rvt nfin=4
Nbyp by b24 vdd vdd pmos_rvt nfin=4
Naon ckdb ay vss vss nmos_rvt nfin=12 $ about 10 fF: samplers, divider, deserializers, receiver copy, the detector's logic
Naop ckdb ay vdd vdd pmos_rvt nfin=14 $ 7 p fins to 6 n fins evens rise and fall
Nbon ckd by vss vss nmos_rvt nfin=12
Nbop ckd by vdd vdd pmos_rvt nfin=14

* units
* Each unit has a pin of its own, so a code step switches one unit and an edge in flight lands
* within a step of either code. Unit k sits on stage ((k - 1) mod 24) + 1, so consecutive units
* alternate between odd and even stages. A stage's rising and falling edges differ in drive, and
* units of one parity would move ckd's duty cycle with the code.

* units 1 to 24
xu1 a1 b1 u1 vss delay_unit
xu2 a2 b2 u2 vss delay_unit
xu3 a3 b3 u3 vss delay_unit
xu4 a4 b4 u4 vss delay_unit
xu5 a5 b5 u5 vss delay_unit
xu6 a6 b6 u6 vss delay_unit
xu7 a7 b7 u7 vss delay_unit
xu8 a8 b8 u8 vss delay_unit
xu9 a9 b9 u9 vss delay_unit
xu10 a10 b10 u10 vss delay_unit
xu11 a11 b11 u11 vss delay_unit
xu12 a12 b12 u12 vss delay_unit
xu13 a13 b13 u13 vss delay_unit
xu14 a14 b14 u14 vss delay_unit
xu15 a15 b15 u15 vss delay_unit
xu16 a16 b16 u16 vss delay_unit
xu17 a17 b17 u17 vss delay_unit
xu18 a18 b18 u18 vss delay_unit
xu19 a19 b19 u19 vss delay_unit
xu20 a20 b20 u20 vss delay_unit
xu21 a21 b21 u21 vss delay_unit
xu22 a22 b22 u22 vss delay_unit
xu23 a23 b23 u23 vss delay_unit
xu24 a24 b24 u24 vss delay_unit

* units 25 to 48
xu25 a1 b1 u25 vss delay_unit
xu26 a2 b2 u26 vss delay_unit
xu27 a3 b3 u27 vss delay_unit
xu28 a4 b4 u28 vss delay_unit
xu29 a5 b5 u29 vss delay_unit
xu30 a6 b6 u30 vss delay_unit
xu31 a7 b7 u31 vss delay_unit
xu32 a8 b8 u32 vss delay_unit
xu33 a9 b9 u33 vss delay_unit
xu34 a10 b10 u34 vss delay_unit
xu35 a11 b11 u35 vss delay_unit
xu36 a12 b12 u36 vss delay_unit
xu37 a13 b13 u37 vss delay_unit
xu38 a14 b14 u38 vss delay_unit
xu39 a15 b15 u39 vss delay_unit
xu40 a16 b16 u40 vss delay_unit
xu41 a17 b17 u41 vss delay_unit
xu42 a18 b18 u42 vss delay_unit
xu43 a19 b19 u43 vss delay_unit
xu44 a20 b20 u44 vss delay_unit
xu45 a21 b21 u45 vss delay_unit
xu46 a22 b22 u46 vss delay_unit
xu47 a23 b23 u47 vss delay_unit
xu48 a24 b24 u48 vss delay_unit

* units 49 to 72
xu49 a1 b1 u49 vss delay_unit
xu50 a2 b2 u50 vss delay_unit
xu51 a3 b3 u51 vss delay_unit
xu52 a4 b4 u52 vss delay_unit
xu53 a5 b5 u53 vss delay_unit
xu54 a6 b6 u54 vss delay_unit
xu55 a7 b7 u55 vss delay_unit
xu56 a8 b8 u56 vss delay_unit
xu57 a9 b9 u57 vss delay_unit
xu58 a10 b10 u58 vss delay_unit
xu59 a11 b11 u59 vss delay_unit
xu60 a12 b12 u60 vss delay_unit
xu61 a13 b13 u61 vss delay_unit
xu62 a14 b14 u62 vss delay_unit
xu63 a15 b15 u63 vss delay_unit
xu64 a16 b16 u64 vss delay_unit
xu65 a17 b17 u65 vss delay_unit
xu66 a18 b18 u66 vss delay_unit
xu67 a19 b19 u67 vss delay_unit
xu68 a20 b20 u68 vss delay_unit
xu69 a21 b21 u69 vss delay_unit
xu70 a22 b22 u70 vss delay_unit
xu71 a23 b23 u71 vss delay_unit
xu72 a24 b24 u72 vss delay_unit

* units 73 to 94, none on stages 23 and 24 (a dummy unit would only add load)
xu73 a1 b1 u73 vss delay_unit
xu74 a2 b2 u74 vss delay_unit
xu75 a3 b3 u75 vss delay_unit
xu76 a4 b4 u76 vss delay_unit
xu77 a5 b5 u77 vss delay_unit
xu78 a6 b6 u78 vss delay_unit
xu79 a7 b7 u79 vss delay_unit
xu80 a8 b8 u80 vss delay_unit
xu81 a9 b9 u81 vss delay_unit
xu82 a10 b10 u82 vss delay_unit
xu83 a11 b11 u83 vss delay_unit
xu84 a12 b12 u84 vss delay_unit
xu85 a13 b13 u85 vss delay_unit
xu86 a14 b14 u86 vss delay_unit
xu87 a15 b15 u87 vss delay_unit
xu88 a16 b16 u88 vss delay_unit
xu89 a17 b17 u89 vss delay_unit
xu90 a18 b18 u90 vss delay_unit
xu91 a19 b19 u91 vss delay_unit
xu92 a20 b20 u92 vss delay_unit
xu93 a21 b21 u93 vss delay_unit
xu94 a22 b22 u94 vss delay_unit

* wire loads
cw_a0 a0 vss {0.15f*wire}
cw_b0 b0 vss {0.15f*wire}
cw_ay ay vss {0.15f*wire}
cw_by by vss {0.15f*wire}
cw_ckdb ckdb vss {0.15f*wire}
cw_ckd ckd vss {0.15f*wire}
.ends delay_line

.subckt delay_line ck ckb code0 code1 code2 code3 code4 code5 code6 ckd ckdb vdd vss

* fine bank lines, fn low and fp high while the bank is in
Nd0n fn0 code0 vss vss nmos_rvt nfin=2
Nd0p fn0 code0 vdd vdd pmos_rvt nfin=2
Ne0n fp0 fn0 vss vss nmos_rvt nfin=2
Ne0p fp0 fn0 vdd vdd pmos_rvt nfin=2
Nd1n fn1 code1 vss vss nmos_rvt nfin=2
Nd1p fn1 code1 vdd vdd pmos_rvt nfin=2
Ne1n fp1 fn1 vss vss nmos_rvt nfin=2
Ne1p fp1 fn1 vdd vdd pmos_rvt nfin=2
Nd2n fn2 code2 vss vss nmos_rvt nfin=2
Nd2p fn2 code2 vdd vdd pmos_rvt nfin=2
Ne2n fp2 fn2 vss vss nmos_rvt nfin=2
Ne2p fp2 fn2 vdd vdd pmos_rvt nfin=2
Nd3n fn3 code3 vss vss nmos_rvt nfin=2
Nd3p fn3 code3 vdd vdd pmos_rvt nfin=2
Ne3n fp3 fn3 vss vss nmos_rvt nfin=2
Ne3p fp3 fn3 vdd vdd pmos_rvt nfin=2
Nd4n fn4 code4 vss vss nmos_rvt nfin=4 $ the 16-fin bank settles within a clock period
Nd4p fn4 code4 vdd vdd pmos_rvt nfin=4
Ne4n fp4 fn4 vss vss nmos_rvt nfin=4
Ne4p fp4 fn4 vdd vdd pmos_rvt nfin=4

* coarse group lines, thermometer of code6 code5
* each line carries the sources of 128 load fins, hence the 8-fin drivers
Ng1a gn1 code5 vss vss nmos_rvt nfin=8
Ng1b gn1 code6 vss vss nmos_rvt nfin=8
Ng1c g1s code5 vdd vdd pmos_rvt nfin=16
Ng1d gn1 code6 g1s vdd pmos_rvt nfin=16
Nh1n gp1 gn1 vss vss nmos_rvt nfin=8
Nh1p gp1 gn1 vdd vdd pmos_rvt nfin=8
Ng2n gn2 code6 vss vss nmos_rvt nfin=8
Ng2p gn2 code6 vdd vdd pmos_rvt nfin=8
Nh2n gp2 gn2 vss vss nmos_rvt nfin=8
Nh2p gp2 gn2 vdd vdd pmos_rvt nfin=8
Ng3a gn3 code5 g3s vss nmos_rvt nfin=16
Ng3b g3s code6 vss vss nmos_rvt nfin=16
Ng3c gn3 code5 vdd vdd pmos_rvt nfin=8
Ng3d gn3 code6 vdd vdd pmos_rvt nfin=8
Nh3n gp3 gn3 vss vss nmos_rvt nfin=8
Nh3p gp3 gn3 vdd vdd pmos_rvt nfin=8

* ck half, which ends in ckdb after 19 inversions
Na0n a0 ck vss vss nmos_rvt nfin=2 $ input stage, one of 18 on the clock receiver
Na0p a0 ck vdd vdd pmos_rvt nfin=2
* each load is an slvt gate whose source and drain sit on a bank line. with the line at
* the far rail the channel forms and the gate loads the stage, and at the near rail only
* the overlap is left. every code step adds load, so the delay cannot fall.
* fine pair, banks 1 2 4 8
Na1n a1 a0 vss vss nmos_rvt nfin=2 $ sets the step with 1-fin loads
Na1p a1 a0 vdd vdd pmos_rvt nfin=2
Nf0a1n fn0 a1 fn0 vss nmos_slvt nfin=1 $ slvt so that more of the swing forms a channel
Nf0a1p fp0 a1 fp0 vdd pmos_slvt nfin=1
Nf1a1n fn1 a1 fn1 vss nmos_slvt nfin=2
Nf1a1p fp1 a1 fp1 vdd pmos_slvt nfin=2
Nf2a1n fn2 a1 fn2 vss nmos_slvt nfin=4
Nf2a1p fp2 a1 fp2 vdd pmos_slvt nfin=4
Nf3a1n fn3 a1 fn3 vss nmos_slvt nfin=8
Nf3a1p fp3 a1 fp3 vdd pmos_slvt nfin=8
Na2n a2 a1 vss vss nmos_rvt nfin=2
Na2p a2 a1 vdd vdd pmos_rvt nfin=2
Nf0a2n fn0 a2 fn0 vss nmos_slvt nfin=1
Nf0a2p fp0 a2 fp0 vdd pmos_slvt nfin=1
Nf1a2n fn1 a2 fn1 vss nmos_slvt nfin=2
Nf1a2p fp1 a2 fp1 vdd pmos_slvt nfin=2
Nf2a2n fn2 a2 fn2 vss nmos_slvt nfin=4
Nf2a2p fp2 a2 fp2 vdd pmos_slvt nfin=4
Nf3a2n fn3 a2 fn3 vss nmos_slvt nfin=8
Nf3a2p fp3 a2 fp3 vdd pmos_slvt nfin=8
* fine pair, bank 16
Na3n a3 a2 vss vss nmos_rvt nfin=2
Na3p a3 a2 vdd vdd pmos_rvt nfin=2
Nf4a3n fn4 a3 fn4 vss nmos_slvt nfin=16
Nf4a3p fp4 a3 fp4 vdd pmos_slvt nfin=16
Na4n a4 a3 vss vss nmos_rvt nfin=2
Na4p a4 a3 vdd vdd pmos_rvt nfin=2
Nf4a4n fn4 a4 fn4 vss nmos_slvt nfin=16
Nf4a4p fp4 a4 fp4 vdd pmos_slvt nfin=16
* coarse group 3
Na5n a5 a4 vss vss nmos_rvt nfin=2
Na5p a5 a4 vdd vdd pmos_rvt nfin=2
Ng3a5n gn3 a5 gn3 vss nmos_slvt nfin=16
Ng3a5p gp3 a5 gp3 vdd pmos_slvt nfin=16
Na6n a6 a5 vss vss nmos_rvt nfin=2
Na6p a6 a5 vdd vdd pmos_rvt nfin=2
Ng3a6n gn3 a6 gn3 vss nmos_slvt nfin=16
Ng3a6p gp3 a6 gp3 vdd pmos_slvt nfin=16
Na7n a7 a6 vss vss nmos_rvt nfin=2
Na7p a7 a6 vdd vdd pmos_rvt nfin=2
Ng3a7n gn3 a7 gn3 vss nmos_slvt nfin=16
Ng3a7p gp3 a7 gp3 vdd pmos_slvt nfin=16
Na8n a8 a7 vss vss nmos_rvt nfin=2
Na8p a8 a7 vdd vdd pmos_rvt nfin=2
Ng3a8n gn3 a8 gn3 vss nmos_slvt nfin=16
Ng3a8p gp3 a8 gp3 vdd pmos_slvt nfin=16
* coarse group 2
Na9n a9 a8 vss vss nmos_rvt nfin=2
Na9p a9 a8 vdd vdd pmos_rvt nfin=2
Ng2a9n gn2 a9 gn2 vss nmos_slvt nfin=16
Ng2a9p gp2 a9 gp2 vdd pmos_slvt nfin=16
Na10n a10 a9 vss vss nmos_rvt nfin=2
Na10p a10 a9 vdd vdd pmos_rvt nfin=2
Ng2a10n gn2 a10 gn2 vss nmos_slvt nfin=16
Ng2a10p gp2 a10 gp2 vdd pmos_slvt nfin=16
Na11n a11 a10 vss vss nmos_rvt nfin=2
Na11p a11 a10 vdd vdd pmos_rvt nfin=2
Ng2a11n gn2 a11 gn2 vss nmos_slvt nfin=16
Ng2a11p gp2 a11 gp2 vdd pmos_slvt nfin=16
Na12n a12 a11 vss vss nmos_rvt nfin=2
Na12p a12 a11 vdd vdd pmos_rvt nfin=2
Ng2a12n gn2 a12 gn2 vss nmos_slvt nfin=16
Ng2a12p gp2 a12 gp2 vdd pmos_slvt nfin=16
* coarse group 1
Na13n a13 a12 vss vss nmos_rvt nfin=2
Na13p a13 a12 vdd vdd pmos_rvt nfin=2
Ng1a13n gn1 a13 gn1 vss nmos_slvt nfin=16
Ng1a13p gp1 a13 gp1 vdd pmos_slvt nfin=16
Na14n a14 a13 vss vss nmos_rvt nfin=2
Na14p a14 a13 vdd vdd pmos_rvt nfin=2
Ng1a14n gn1 a14 gn1 vss nmos_slvt nfin=16
Ng1a14p gp1 a14 gp1 vdd pmos_slvt nfin=16
Na15n a15 a14 vss vss nmos_rvt nfin=2
Na15p a15 a14 vdd vdd pmos_rvt nfin=2
Ng1a15n gn1 a15 gn1 vss nmos_slvt nfin=16
Ng1a15p gp1 a15 gp1 vdd pmos_slvt nfin=16
Na16n a16 a15 vss vss nmos_rvt nfin=2
Na16p a16 a15 vdd vdd pmos_rvt nfin=2
Ng1a16n gn1 a16 gn1 vss nmos_slvt nfin=16
Ng1a16p gp1 a16 gp1 vdd pmos_slvt nfin=16
Nayn ay a16 vss vss nmos_rvt nfin=4 $ tapers into the output stage
Nayp ay a16 vdd vdd pmos_rvt nfin=4
Naon ckdb ay vss vss nmos_rvt nfin=12 $ about 10 fF: sampler, divider, deserializer, receiver copy, the detector's logic
Naop ckdb ay vdd vdd pmos_rvt nfin=14 $ 7 p fins to 6 n fins evens rise and fall

* ckb half, ending in ckd
Nb0n b0 ckb vss vss nmos_rvt nfin=2
Nb0p b0 ckb vdd vdd pmos_rvt nfin=2
* fine pair, banks 1 2 4 8
Nb1n b1 b0 vss vss nmos_rvt nfin=2
Nb1p b1 b0 vdd vdd pmos_rvt nfin=2
Nf0b1n fn0 b1 fn0 vss nmos_slvt nfin=1
Nf0b1p fp0 b1 fp0 vdd pmos_slvt nfin=1
Nf1b1n fn1 b1 fn1 vss nmos_slvt nfin=2
Nf1b1p fp1 b1 fp1 vdd pmos_slvt nfin=2
Nf2b1n fn2 b1 fn2 vss nmos_slvt nfin=4
Nf2b1p fp2 b1 fp2 vdd pmos_slvt nfin=4
Nf3b1n fn3 b1 fn3 vss nmos_slvt nfin=8
Nf3b1p fp3 b1 fp3 vdd pmos_slvt nfin=8
Nb2n b2 b1 vss vss nmos_rvt nfin=2
Nb2p b2 b1 vdd vdd pmos_rvt nfin=2
Nf0b2n fn0 b2 fn0 vss nmos_slvt nfin=1
Nf0b2p fp0 b2 fp0 vdd pmos_slvt nfin=1
Nf1b2n fn1 b2 fn1 vss nmos_slvt nfin=2
Nf1b2p fp1 b2 fp1 vdd pmos_slvt nfin=2
Nf2b2n fn2 b2 fn2 vss nmos_slvt nfin=4
Nf2b2p fp2 b2 fp2 vdd pmos_slvt nfin=4
Nf3b2n fn3 b2 fn3 vss nmos_slvt nfin=8
Nf3b2p fp3 b2 fp3 vdd pmos_slvt nfin=8
* fine pair, bank 16
Nb3n b3 b2 vss vss nmos_rvt nfin=2
Nb3p b3 b2 vdd vdd pmos_rvt nfin=2
Nf4b3n fn4 b3 fn4 vss nmos_slvt nfin=16
Nf4b3p fp4 b3 fp4 vdd pmos_slvt nfin=16
Nb4n b4 b3 vss vss nmos_rvt nfin=2
Nb4p b4 b3 vdd vdd pmos_rvt nfin=2
Nf4b4n fn4 b4 fn4 vss nmos_slvt nfin=16
Nf4b4p fp4 b4 fp4 vdd pmos_slvt nfin=16
* coarse group 3
Nb5n b5 b4 vss vss nmos_rvt nfin=2
Nb5p b5 b4 vdd vdd pmos_rvt nfin=2
Ng3b5n gn3 b5 gn3 vss nmos_slvt nfin=16
Ng3b5p gp3 b5 gp3 vdd pmos_slvt nfin=16
Nb6n b6 b5 vss vss nmos_rvt nfin=2
Nb6p b6 b5 vdd vdd pmos_rvt nfin=2
Ng3b6n gn3 b6 gn3 vss nmos_slvt nfin=16
Ng3b6p gp3 b6 gp3 vdd pmos_slvt nfin=16
Nb7n b7 b6 vss vss nmos_rvt nfin=2
Nb7p b7 b6 vdd vdd pmos_rvt nfin=2
Ng3b7n gn3 b7 gn3 vss nmos_slvt nfin=16
Ng3b7p gp3 b7 gp3 vdd pmos_slvt nfin=16
Nb8n b8 b7 vss vss nmos_rvt nfin=2
Nb8p b8 b7 vdd vdd pmos_rvt nfin=2
Ng3b8n gn3 b8 gn3 vss nmos_slvt nfin=16
Ng3b8p gp3 b8 gp3 vdd pmos_slvt nfin=16
* coarse group 2
Nb9n b9 b8 vss vss nmos_rvt nfin=2
Nb9p b9 b8 vdd vdd pmos_rvt nfin=2
Ng2b9n gn2 b9 gn2 vss nmos_slvt nfin=16
Ng2b9p gp2 b9 gp2 vdd pmos_slvt nfin=16
Nb10n b10 b9 vss vss nmos_rvt nfin=2
Nb10p b10 b9 vdd vdd pmos_rvt nfin=2
Ng2b10n gn2 b10 gn2 vss nmos_slvt nfin=16
Ng2b10p gp2 b10 gp2 vdd pmos_slvt nfin=16
Nb11n b11 b10 vss vss nmos_rvt nfin=2
Nb11p b11 b10 vdd vdd pmos_rvt nfin=2
Ng2b11n gn2 b11 gn2 vss nmos_slvt nfin=16
Ng2b11p gp2 b11 gp2 vdd pmos_slvt nfin=16
Nb12n b12 b11 vss vss nmos_rvt nfin=2
Nb12p b12 b11 vdd vdd pmos_rvt nfin=2
Ng2b12n gn2 b12 gn2 vss nmos_slvt nfin=16
Ng2b12p gp2 b12 gp2 vdd pmos_slvt nfin=16
* coarse group 1
Nb13n b13 b12 vss vss nmos_rvt nfin=2
Nb13p b13 b12 vdd vdd pmos_rvt nfin=2
Ng1b13n gn1 b13 gn1 vss nmos_slvt nfin=16
Ng1b13p gp1 b13 gp1 vdd pmos_slvt nfin=16
Nb14n b14 b13 vss vss nmos_rvt nfin=2
Nb14p b14 b13 vdd vdd pmos_rvt nfin=2
Ng1b14n gn1 b14 gn1 vss nmos_slvt nfin=16
Ng1b14p gp1 b14 gp1 vdd pmos_slvt nfin=16
Nb15n b15 b14 vss vss nmos_rvt nfin=2
Nb15p b15 b14 vdd vdd pmos_rvt nfin=2
Ng1b15n gn1 b15 gn1 vss nmos_slvt nfin=16
Ng1b15p gp1 b15 gp1 vdd pmos_slvt nfin=16
Nb16n b16 b15 vss vss nmos_rvt nfin=2
Nb16p b16 b15 vdd vdd pmos_rvt nfin=2
Ng1b16n gn1 b16 gn1 vss nmos_slvt nfin=16
Ng1b16p gp1 b16 gp1 vdd pmos_slvt nfin=16
Nbyn by b16 vss vss nmos_rvt nfin=4
Nbyp by b16 vdd vdd pmos_rvt nfin=4
Nbon ckd by vss vss nmos_rvt nfin=12
Nbop ckd by vdd vdd pmos_rvt nfin=14

* cross-coupling every fourth stage keeps the halves complementary
Nk4an b4 a4 vss vss nmos_rvt nfin=1 $ weak against the 2-fin stage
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

* wire load
cw_fn0 fn0 vss {0.15f*wire}
cw_fp0 fp0 vss {0.15f*wire}
cw_fn1 fn1 vss {0.15f*wire}
cw_fp1 fp1 vss {0.15f*wire}
cw_fn2 fn2 vss {0.15f*wire}
cw_fp2 fp2 vss {0.15f*wire}
cw_fn3 fn3 vss {0.15f*wire}
cw_fp3 fp3 vss {0.15f*wire}
cw_fn4 fn4 vss {0.15f*wire}
cw_fp4 fp4 vss {0.15f*wire}
cw_gn1 gn1 vss {0.15f*wire}
cw_g1s g1s vss {0.15f*wire}
cw_gp1 gp1 vss {0.15f*wire}
cw_gn2 gn2 vss {0.15f*wire}
cw_gp2 gp2 vss {0.15f*wire}
cw_gn3 gn3 vss {0.15f*wire}
cw_g3s g3s vss {0.15f*wire}
cw_gp3 gp3 vss {0.15f*wire}
cw_a0 a0 vss {0.15f*wire}
cw_a1 a1 vss {0.15f*wire}
cw_a2 a2 vss {0.15f*wire}
cw_a3 a3 vss {0.15f*wire}
cw_a4 a4 vss {0.15f*wire}
cw_a5 a5 vss {0.15f*wire}
cw_a6 a6 vss {0.15f*wire}
cw_a7 a7 vss {0.15f*wire}
cw_a8 a8 vss {0.15f*wire}
cw_a9 a9 vss {0.15f*wire}
cw_a10 a10 vss {0.15f*wire}
cw_a11 a11 vss {0.15f*wire}
cw_a12 a12 vss {0.15f*wire}
cw_a13 a13 vss {0.15f*wire}
cw_a14 a14 vss {0.15f*wire}
cw_a15 a15 vss {0.15f*wire}
cw_a16 a16 vss {0.15f*wire}
cw_ay ay vss {0.15f*wire}
cw_ckdb ckdb vss {0.15f*wire}
cw_b0 b0 vss {0.15f*wire}
cw_b1 b1 vss {0.15f*wire}
cw_b2 b2 vss {0.15f*wire}
cw_b3 b3 vss {0.15f*wire}
cw_b4 b4 vss {0.15f*wire}
cw_b5 b5 vss {0.15f*wire}
cw_b6 b6 vss {0.15f*wire}
cw_b7 b7 vss {0.15f*wire}
cw_b8 b8 vss {0.15f*wire}
cw_b9 b9 vss {0.15f*wire}
cw_b10 b10 vss {0.15f*wire}
cw_b11 b11 vss {0.15f*wire}
cw_b12 b12 vss {0.15f*wire}
cw_b13 b13 vss {0.15f*wire}
cw_b14 b14 vss {0.15f*wire}
cw_b15 b15 vss {0.15f*wire}
cw_b16 b16 vss {0.15f*wire}
cw_by by vss {0.15f*wire}
cw_ckd ckd vss {0.15f*wire}
.ends delay_line

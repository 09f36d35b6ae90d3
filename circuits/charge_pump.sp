.subckt charge_pump up dn rst vup vdn vdd vss

* bias enable
* a held rst turns the bias off, as in data mode. The filter keeps the short
* reset of each word below the inverter threshold, so the bias stays up in training
rf rst rstf {20k*rscale}
cf rstf vss {20f*cscale}
Nfp bon rstf vdd vdd pmos_rvt nfin=1
Nfn bon rstf vss vss nmos_rvt nfin=1

* bias
Nbd bias bias vdd vdd pmos_rvt nfin=2
Nbu bias bon vdd vdd pmos_rvt nfin=1
rb bias bsw {18k*rscale}
Nbs bsw bon vss vss nmos_rvt nfin=2

* current source
Nsrc cs bias vdd vdd pmos_rvt nfin=8 $ four times the bias leg

* steering to vup, vdn or the dump
* the switches share cs as their source and the dump switch has a fixed gate, so cs
* always has a path and the current turns where upb and dnb cross that level. A dump
* switch driven from up and dn left cs floating between the pulses, and dn took its charge.
Nuip upb up vdd vdd pmos_rvt nfin=2
Nuin upb up vss vss nmos_rvt nfin=2
Ndip dnb dn vdd vdd pmos_rvt nfin=2
Ndin dnb dn vss vss nmos_rvt nfin=2
Nsu vup upb cs vdd pmos_slvt nfin=8 $ slvt conducts with its source 0.3 V above ground
Nsd vdn dnb cs vdd pmos_slvt nfin=8
Nsi dump vref cs vdd pmos_slvt nfin=8
rd dump vss {1.5k*rscale}

* dump gate level, 3/8 of the supply
rva vdd vref {50k*rscale}
rvb vref vrb {30k*rscale}
Nvb vrb bon vss vss nmos_rvt nfin=1
cv vref vss {20f*cscale}

* capacitors, dn twice up
cu vup vss {40f*cscale}
cd vdn vss {80f*cscale}

* reset
Nrbp rstb rst vdd vdd pmos_rvt nfin=2
Nrbn rstb rst vss vss nmos_rvt nfin=2
Nrdp rstd rstb vdd vdd pmos_rvt nfin=12 $ 120 switch fins in under 10 ps
Nrdn rstd rstb vss vss nmos_rvt nfin=12
Nru vup rstd vss vss nmos_rvt nfin=40 $ 10 ps with 40 fF, so a 50 ps reset leaves under 1%
Nrd vdn rstd vss vss nmos_rvt nfin=80 $ twice the fins on twice the capacitor, so both settle and inject alike

cw_rstf rstf vss {0.15f*wire}
cw_bon bon vss {0.15f*wire}
cw_bias bias vss {0.15f*wire}
cw_bsw bsw vss {0.15f*wire}
cw_cs cs vss {0.15f*wire}
cw_upb upb vss {0.15f*wire}
cw_dnb dnb vss {0.15f*wire}
cw_vref vref vss {0.15f*wire}
cw_vrb vrb vss {0.15f*wire}
cw_dump dump vss {0.15f*wire}
cw_rstb rstb vss {0.15f*wire}
cw_rstd rstd vss {0.15f*wire}
cw_vup vup vss {0.15f*wire}
cw_vdn vdn vss {0.15f*wire}

.ends charge_pump

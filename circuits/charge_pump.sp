.subckt charge_pump up dn rst vup vdn vdd vss

* bias enable
* a held rst turns the dump level off in reset. The filter keeps the short reset of each
* word below the inverter threshold
rf rst rstf {20k*rscale}
cf rstf vss {20f*cscale}
Nfp bon rstf vdd vdd pmos_rvt nfin=1
Nfn bon rstf vss vss nmos_rvt nfin=1

* switched-capacitor bias
* csc is emptied while rst is high and filled from the diode for the rest of the word, so the
* bias leg carries csc * vbias * 750 MHz and the pump current tracks cu over the capacitor
* spread. A resistor-set bias lost half the gain at ss. A held rst leaves the bias off
Nbd bias bias vdd vdd pmos_slvt nfin=8 $ slvt, so vbias stays near 0.44 V at ss
cb bias vss {1p*cscale} $ holds the ripple of each word's charge near 15 mV
Nsct bias shareb sc vdd pmos_slvt nfin=8 $ fills csc to 1% of vbias long before the word ends
Nsce sc dis vss vss nmos_rvt nfin=16 $ empties csc to 1% within 100 ps of rst at ss
csc sc vss {42f*cscale}

* share and discharge never on together
Ndsp1 dis1 rstb vdd vdd pmos_rvt nfin=4 $ drives the 16-fin discharge gate
Ndsp2 dis sharel dis1 vdd pmos_rvt nfin=4
Ndsn1 dis rstb vss vss nmos_rvt nfin=2
Ndsn2 dis sharel vss vss nmos_rvt nfin=2
Nshp1 share1 rst vdd vdd pmos_rvt nfin=1
Nshp2 share dis share1 vdd pmos_rvt nfin=1
Nshn1 share rst vss vss nmos_rvt nfin=1
Nshn2 share dis vss vss nmos_rvt nfin=1
Nsbp shareb share vdd vdd pmos_rvt nfin=1
Nsbn shareb share vss vss nmos_rvt nfin=1
Nslp sharel shareb vdd vdd pmos_rvt nfin=1
Nsln sharel shareb vss vss nmos_rvt nfin=1

* bias filter, smooths the word-rate ripple seen by the current source
rl bias biasf {10k*rscale}
cl biasf vss {100f*cscale}

* current source
Nsrc cs biasf vdd vdd pmos_slvt nfin=64 $ eight times the bias leg

* steering to vup, vdn or the dump
* the switches share cs as their source and the dump switch has a fixed gate, so cs
* always has a path and the current turns where upb and dnb cross that level. A dump
* switch driven from up and dn left cs floating between the pulses, and dn took its charge.
Nuip upb up vdd vdd pmos_rvt nfin=2
Nuin upb up vss vss nmos_rvt nfin=2
Ndip dnb dn vdd vdd pmos_rvt nfin=2
Ndin dnb dn vss vss nmos_rvt nfin=2
Nsu vup upb cs vdd pmos_slvt nfin=12 $ slvt conducts with its source 0.3 V above ground
Nsd vdn dnb cs vdd pmos_slvt nfin=12
Nsi dump vref cs vdd pmos_slvt nfin=12
rd dump vss {1.5k*rscale}

* dump gate level, half the supply, so that vup and vdn reach 0.4 V before the dump conducts
rva vdd vref {40k*rscale}
rvb vref vrb {40k*rscale}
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
cw_sc sc vss {0.15f*wire}
cw_dis dis vss {0.15f*wire}
cw_dis1 dis1 vss {0.15f*wire}
cw_share share vss {0.15f*wire}
cw_share1 share1 vss {0.15f*wire}
cw_shareb shareb vss {0.15f*wire}
cw_sharel sharel vss {0.15f*wire}
cw_biasf biasf vss {0.15f*wire}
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

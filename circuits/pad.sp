.subckt pad pad vdd vss

* clamps
Nesdn pad vss vss vss nmos_rvt nfin=100 $ gate held off, conducts only below vss
Nesdp pad vdd vdd vdd pmos_rvt nfin=100 $ gate held off, conducts only above vdd

* the clamps add 2.3 fF, which makes 150 fF with cpad at tt
cpad pad vss {147.5f*cscale}
cw_pad pad vss {0.15f*wire}

.ends pad

* made-up library in the kit's form: a cell, its parasitic subcircuits and a second cell
.subckt PM_TESTINV%A vss 5 1 2
r1 5 3 10 $w=1e-08
r2 3 1 2.5
r3 3 2 2.5
c1 3 vss 0.1f $X=0.1
c2 1 vss 0.2f
.ends PM_TESTINV%A

.subckt PM_TESTINV%Y vss 4 1 2
r1 4 1 0.03
r2 1 2 0.5
c1 1 vss 0.3f
.ends PM_TESTINV%Y

.subckt TESTINV VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071 $Y=0.162
x_PM_TESTINV%A vss A N_M0_g N_M1_g PM_TESTINV%A
x_PM_TESTINV%Y vss Y N_M0_d N_M1_d PM_TESTINV%Y
cc_1 N_M0_d N_M0_g 0.05f $X=0.1
.ends TESTINV

.subckt SHORTED VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1
r1 A Y 5
.ends SHORTED

.subckt TESTINV2 VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 N_M1_d A VSS VSS nmos_rvt L=2e-08 nfin=3
M2 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
M3 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
M4 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M5 Y VDD VSS VSS nmos_rvt L=2e-08 nfin=3
r1 N_M0_d Y 0.5
r2 N_M1_d Y 0.5
.ends TESTINV2

* A made-up extracted cell netlist in the kit's layout (parasitic sub-circuits, M devices with W=,
* wire resistors, $ comments), written for tests/test_kitcells.py.
.subckt PM_TINYx1_ASAP7_75t_R%Y VSS 3 4 5 6
c1 4 VSS 0.01f
R1 3 4 10.5 $ wire
R2 4 5 3.2
R3 6 5 1.0
.ends

.subckt TINYx1_ASAP7_75t_R VSS VDD A Y
MM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=1 $Y=2
MM1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_TINYx1%Y VSS Y N_M0_d N_M1_d N_Y_9 PM_TINYx1_ASAP7_75t_R%Y
cc_1 N_Y_9 A 0.02f
.ends

.subckt SHORTx1_ASAP7_75t_R VSS A Y
R1 A n1 2.0
R2 n1 Y 2.0
c1 n1 VSS 0.01f
.ends

.subckt BADx1_ASAP7_75t_R VSS A Y
R1 A
.ends

.subckt ORPHANx1_ASAP7_75t_R VSS A Y
x1 A Y VSS NOSUCH_ASAP7_75t_R
.ends

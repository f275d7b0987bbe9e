.subckt tx_slice x pu pd pad vdd vss ngp=1 ngn=1 nsp=1 nsn=1 rp=10k rn=10k

* PULL-UP GATE
* The data device sits at the output for speed, and the stack devices take twice the fins.
Np_gx gp x vdd vdd pmos_slvt l=20n nfin={ngp} delvtrand=0       $ NAND2: x low or pu low turns the switch off
Np_ge gp pu vdd vdd pmos_slvt l=20n nfin={ngp} delvtrand=0
Nn_gx gp x mp vss nmos_slvt l=20n nfin={2*ngp} delvtrand=0
Nn_ge mp pu vss vss nmos_slvt l=20n nfin={2*ngp} delvtrand=0

* PULL-UP SWITCH AND RESISTOR
* The switches take no delvtrand, because 7 mV moves a switch's current by under 1 % (ss, 100 C) and
* its slice's by under 0.2 %.
Nsp sp gp vdd vdd pmos_slvt l=20n nfin={nsp}                    $ 6.68 kohm a fin at |VGS| = vdd, |VDS| = 40 mV (triode point, tt)
Rp sp pad {rp*rfac}

* PULL-DOWN ENABLE
Nn_pe pdb pd vss vss nmos_slvt l=20n nfin=1                     $ static, minimum size
Np_pe pdb pd vdd vdd pmos_slvt l=20n nfin=1

* PULL-DOWN GATE
Np_gf mn pdb vdd vdd pmos_slvt l=20n nfin={2*ngn} delvtrand=0   $ NOR2: x high or pd low turns the switch off
Np_gy gn x mn vdd pmos_slvt l=20n nfin={2*ngn} delvtrand=0
Nn_gy gn x vss vss nmos_slvt l=20n nfin={ngn} delvtrand=0
Nn_gf gn pdb vss vss nmos_slvt l=20n nfin={ngn} delvtrand=0

* PULL-DOWN SWITCH AND RESISTOR
Nsn sn gn vss vss nmos_slvt l=20n nfin={nsn}                    $ 5.03 kohm a fin at VGS = vdd, VDS = 40 mV (triode point, tt)
Rn sn pad {rn*rfac}

* WIRE LOAD
Cw_gp gp vss {cwire*cfac}
Cw_mp mp vss {cwire*cfac}
Cw_sp sp vss {cwire*cfac}
Cw_pdb pdb vss {cwire*cfac}
Cw_mn mn vss {cwire*cfac}
Cw_gn gn vss {cwire*cfac}
Cw_sn sn vss {cwire*cfac}
.ends tx_slice

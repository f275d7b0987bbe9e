tx_cal: one comparison of each phase at the untrimmed code, both chop polarities
.include spice/tx_slice.sp
.include spice/tx_cal.sp
.include build/kitcells/bench.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE RESISTOR
* Rref is the bench's precision resistor, so it is not scaled by rfac.
Rcal rref 0 75

* CODES, SELECT AND CHOP
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpu4 pu4 0 0
Vpu5 pu5 0 {vdd}
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0
Vpd5 pd5 0 {vdd}
Vsel sel 0 0
Vchop chop 0 0

* CLOCK
* One rising edge at 200 ps through a kit inverter; the comparator precharges in the operating point.
Vck cks 0 pulse({vdd} 0 190p 20p 20p 1n 2n)
Xck vss vdd cks clk INVx2_ASAP7_75t_R

Xdut rref pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel chop clk cmp vdd vss tx_cal

.control
set noaskquit
op
let vd = v(vdd)
set vdv = "$&vd"

* PULL-UP PHASE
foreach ch 0 1
  let vc = $ch * $vdv
  alter @vchop[dc] = $&vc
  alter @vsel[dc] = 0
  tran 1p 450p
  let tend = time[length(time)-1]
  if tend lt 449e-12
    echo "ERROR: tx_cal transient stopped early"
    quit 1
  end
  meas tran dec find v(cmp) at=440p
  meas tran vnode find v(rref) at=150p
  meas tran vr find v(xdut.vref) at=150p
  let b = dec gt $vdv/2
  echo "cal_pu_chop{$ch}_cmp = $&b"
  echo "cal_pu_node_v = $&vnode"
  echo "cal_vref_v = $&vr"
end

* PULL-DOWN PHASE
foreach ch 0 1
  let vc = $ch * $vdv
  alter @vchop[dc] = $&vc
  alter @vsel[dc] = $vdv
  tran 1p 450p
  let tend = time[length(time)-1]
  if tend lt 449e-12
    echo "ERROR: tx_cal transient stopped early"
    quit 1
  end
  meas tran dec find v(cmp) at=440p
  meas tran vnode find v(xdut.mid) at=150p
  let b = dec gt $vdv/2
  echo "cal_pd_chop{$ch}_cmp = $&b"
  echo "cal_pd_node_v = $&vnode"
end
.endc
.end

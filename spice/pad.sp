* pad: bond pad and ESD capacitance, 200 fF (scaled by cfac) at each end of every wire, TX and RX.
*   The pad and ESD structure is a lumped capacitance to vss: it is the return-loss budget's largest
*   part (15.8 dB at ss with the 57.5 ohm termination alone; benches/rx_rl.sp adds the MIC gates).
* ports: p    the wire's pad net
*        vdd vss (vdd is unused: kept for the leaf-block port convention)
* No local nets: p is the port itself.
.subckt pad p vdd vss
Cpad p vss {200f*cfac}                                               $ pad + ESD diodes, lumped; +-10 % spread by cfac
.ends pad

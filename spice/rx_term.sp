* rx_term: receive termination, 50 ohm (scaled by rfac) from the pad net p to the termination rail
*   vtt = vdd/2 (a supply). One a wire, after the pad (spice/pad.sp) at the channel's far end.
* ports: p    receive wire (pad net), vtt +- ~100 mV after the channel
*        vtt  termination rail, vdd/2
*        vdd vss (no device uses them; kept for the leaf-block port convention)
* return loss with pad and the MIC gates: benches/rx_rl.sp.
.subckt rx_term p vtt vdd vss
Rt p vtt {50*rfac}                                                   $ matches the 50 ohm microstrip; +-15 % spread by rfac
.ends rx_term

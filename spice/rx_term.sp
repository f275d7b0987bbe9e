.subckt rx_term p vtt vdd vss
Rt p vtt {50*rfac}                                                   $ matches the 50 ohm microstrip
.ends rx_term

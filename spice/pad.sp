* pad: pad and ESD capacitance, 200 fF at each end of every wire.
.subckt pad p vdd vss
Cpad p vss {200f*cfac}
.ends pad

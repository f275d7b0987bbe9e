.subckt pad p vdd vss
Cpad p vss {200f*cfac}                                               $ pad + ESD diodes, lumped; +-10 % spread by cfac
.ends pad

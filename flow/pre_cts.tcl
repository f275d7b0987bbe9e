# repair_clock_inverters would clone the inverter that the RX word clock is defined on, and the tree
# builder then stops (signal 11). No other clock passes an inverter, so the step is left out.
rename repair_clock_inverters ""
proc repair_clock_inverters {} {}

# Times in ps, loads in fF. The flow reads this file on the synthesised netlist and again once the
# clock tree is built (clock_tree_built set), when the core ports' budgets move to the tree's arrival.
source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk_word -period 2000 [get_ports clk_word_i]
create_clock -name ck0 -period 500 [get_ports ck0_i]

# The four RX phases come from one divider through equal buffers, so they share one source latency
# and keep their 125 ps spacing; the spread between them is the clock path's phase error.
create_clock -name p0   -period 500 -waveform {0 250}   [get_ports p0_i]
create_clock -name p90  -period 500 -waveform {125 375} [get_ports p90_i]
create_clock -name p180 -period 500 -waveform {250 500} [get_ports p180_i]
create_clock -name p270 -period 500 -waveform {375 625} [get_ports p270_i]
set rx_phases [get_clocks {p0 p90 p180 p270}]
set_clock_latency -source 0 $rx_phases

# The RX word clock is p0 divided by four in rx_retime. It is defined on the inverter after the
# divider's flop, because a clock defined on the flop's own output stops the tree builder. The net
# is renamed after synthesis, so a second reading keeps the clock that the first one made.
if {[llength [get_clocks -quiet rx_word_clk]] == 0} {
  set word_clock_pin [get_pins -of_objects [get_nets rx_word_clk] -filter "direction == output"]
  if {[llength $word_clock_pin] != 1} {
    error "RX word clock: expected one driver of net rx_word_clk"
  }
  create_generated_clock -name rx_word_clk -source [get_ports p0_i] -divide_by 4 $word_clock_pin
}
set rx_clocks [get_clocks {p0 p90 p180 p270 rx_word_clk}]

# Jitter and phase error: 10 ps for setup everywhere, 5 ps for hold. On-chip variation: 5 % on
# every cell and net delay, early and late.
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK CROSSINGS
# word -> ck0 in tx_gear: word_q is taken two ck0 cycles after its synchronised toggle, half a word
# after it was written, so the data may take half a word.
set_max_delay -ignore_clock_latency 1000 -from [get_clocks clk_word] -to [get_clocks ck0]

# RX word clock -> core word clock in rx_fifo: Gray pointer through two flops, memory read at least
# one word after it was written.
set_max_delay -ignore_clock_latency 2000 -from $rx_clocks -to [get_clocks clk_word]

# core -> RX: the RX-domain reset, asserted asynchronously and released through two flops on p0.
set_max_delay -ignore_clock_latency 500 -from [get_clocks clk_word] -to $rx_clocks

# p0 -> RX word clock in rx_retime and rx_fifo: raw_o, and the RX reset that starts the divider,
# change only on the p0 edge two cycles before the word clock rises, so they hold for two p0 cycles
# after it.
set_multicycle_path -hold -start 2 -from [get_clocks p0] -to [get_clocks rx_word_clk]

# No hold relation exists between unrelated clocks.
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks ck0]
set_false_path -hold -from [get_clocks ck0] -to [get_clocks clk_word]
set_false_path -hold -from $rx_clocks -to [get_clocks {clk_word ck0}]
set_false_path -hold -from [get_clocks {clk_word ck0}] -to $rx_clocks
set_false_path -from [get_clocks ck0] -to $rx_clocks
set_false_path -from $rx_clocks -to [get_clocks ck0]

# SAMPLER OUTPUTS
# Sampler 4k+j is clocked by phase j. rx_sa's clock-to-q is 53.3 ps at ss with 1 mV in, and 24.3 ps
# at ff with 100 mV; the retimer is laid out for up to 130 ps, the range its cocotb case draws from.
foreach {phase j} {p0 0 p90 1 p180 2 p270 3} {
  for {set k 0} {$k < 5} {incr k} {
    set q [get_ports "sampler_q_i[[expr {4 * $k + $j}]]"]
    set_input_delay -max 130 -clock $phase $q
    set_input_delay -min 24 -clock $phase $q
  }
}

# CORE AND ANALOG CONTROL
# The core's registers on the same word-clock tree drive these inputs, so their budgets count from
# the mean clock arrival at our registers once the tree is built. The asynchronous ones (rst_ni,
# rx_pwr_ok_i, cal_cmp_i) each enter through two flops and are bounded the same way.
set core_inputs [get_ports {rst_ni rx_pwr_ok_i cal_cmp_i tx_word_i* reg_addr_i* reg_wdata_i* reg_we_i}]
set core_clock [at_mean_arrival clk_word]
set_input_delay {*}$core_clock -max 400 $core_inputs
set_input_delay {*}$core_clock -min 20 $core_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

set core_outputs [get_ports {rx_word_o* rx_valid_o reg_rdata_o* tx_pu_o* tx_pd_o* cal_pu_o* cal_pd_o* cal_sel_o cal_chop_o cal_clk_o lb_en_o trim_o* dly_code_o* ck_div_rst_o}]
set_output_delay -max 400 -clock clk_word $core_outputs
set_output_delay -min 0 -clock clk_word $core_outputs

# TX nibbles: tx_mux4 captures them on ck180, and its launch-to-valid budget is 200 ps after ck0.
set tx_nibbles [get_ports {tx_leg_a_o* tx_leg_b_o*}]
set_output_delay -max 300 -clock ck0 $tx_nibbles
set_output_delay -min 0 -clock ck0 $tx_nibbles
set_load 2 [all_outputs]

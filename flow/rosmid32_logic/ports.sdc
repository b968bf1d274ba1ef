set input_max [expr {0.3 * $clk_period}]
set output_budget 1.5
set loop_budget 0.8
set access_limit 4.0

# rise of each bank's RDONE after RCLK at the pin, {min max} in ns, from the model bench's
# block runs at ff and ss
set rdone_rise {0.91 2.29}

# The output select register is clocked by RDONE0 or RDONE1 through one gate, so each
# return is a clock derived from RCLK on its input of that gate. The ports themselves stay
# data, because they also clear the read pulse registers, and a clock there would be timed
# as data from its waveform's edges. The path from RCLK runs through the bank outside the
# block, so the latency is given as source latency, and OpenSTA's warning that the clocks
# have no path from their master is expected.
set select_clock [get_full_name [get_pins ctrl.SEL*/CLK]]
foreach port {RDONE0 RDONE1} {
  set reach($port) [lmap pin [get_fanout -from [get_ports $port] -flat -trace_arcs all] {get_full_name $pin}]
  if {[llength $select_clock] != 1 || $select_clock ni $reach($port)} {
    error "$port does not reach the clock pin of the output select register"
  }
}
set join_inputs {}
foreach port {RDONE0 RDONE1} other {RDONE1 RDONE0} {
  foreach name $reach($port) {
    set pin [get_pins -quiet $name]
    if {[llength $pin] == 0 || [get_property $pin direction] ne "input" || $name in $reach($other)} {
      continue
    }
    foreach output [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == output"] {
      if {[get_full_name $output] in $reach($other)} {
        dict set join_inputs $port $pin
      }
    }
  }
}
foreach port {RDONE0 RDONE1} {
  if {![dict exists $join_inputs $port]} {
    error "no gate joins RDONE0 and RDONE1 ahead of the output select register"
  }
  create_generated_clock -name $port -source [get_ports RCLK] -master_clock $read_clock \
    -divide_by 1 [dict get $join_inputs $port]
  set_clock_latency -source -early [lindex $rdone_rise 0] [get_clocks $port]
  set_clock_latency -source -late [lindex $rdone_rise 1] [get_clocks $port]
}

# one bank reads at a time
set_clock_groups -logically_exclusive -group RDONE0 -group RDONE1

# returns, margins and derates shared with rf_ctrl
source $::env(CTRL_COMMON_SDC)

# data inputs
set write_inputs [get_ports {WEN WADDR[*] WDATA[*] BIST_EN}]
set read_inputs [get_ports {REN RADDR[*]}]
set_input_delay -clock $write_clock -max $input_max $write_inputs
set_input_delay -clock $write_clock -min 0 $write_inputs
set_input_delay -clock $read_clock -max $input_max $read_inputs
set_input_delay -clock $read_clock -min 0 $read_inputs

# returns from the banks, as in rf_ctrl
foreach bank {0 1} {
  foreach {port clock delay} [list WDONE $write_clock $wdone_delay RELEASE $write_clock $release_delay \
                                   RDONE $read_clock $rdone_delay RWLD $read_clock $rwld_delay] {
    set_input_delay -clock $clock -min [lindex $delay 0] [get_ports $port$bank]
    set_input_delay -clock $clock -max [lindex $delay 1] [get_ports $port$bank]
  }
}

# DOUT of either bank changes between rosmid's access at ff (1.06 ns) and its access at ss
# (2.81 ns) with bank 1's longer wire to the multiplexer (0.10 ns)
set dout_delay {1.06 2.91}
set douts [get_ports {DOUT0[*] DOUT1[*]}]
set_input_delay -clock $read_clock -min [lindex $dout_delay 0] $douts
set_input_delay -clock $read_clock -max [lindex $dout_delay 1] $douts

set_input_delay -clock $write_clock -max $input_max [get_ports RST_N]
set_input_delay -clock $write_clock -min 0 [get_ports RST_N]
if {$read_clock ne $write_clock} {
  set_input_delay -clock $read_clock -max $input_max -add_delay [get_ports RST_N]
  set_input_delay -clock $read_clock -min 0 -add_delay [get_ports RST_N]
}

# The select register takes the bank bit that RCLK launched in the same read, so setup is
# checked against the RDONE edge that follows that RCLK edge, and hold against the one before.
set select_data {}
set select_clears [lmap pin [all_registers -clock RDONE0 -async_pins] {get_full_name $pin}]
foreach pin [all_registers -clock RDONE0 -data_pins] {
  if {[get_full_name $pin] ni $select_clears} {
    lappend select_data $pin
  }
}
set_multicycle_path -setup 0 -from [get_clocks $read_clock] -to $select_data

# No read runs while RST_N is low, so the first RDONE edge after its release belongs to a
# later RCLK edge. Removal of the select register's clear against the RDONE edge of the same
# cycle is therefore a false path, and its recovery stays timed.
set_false_path -hold -from [get_ports RST_N] -to [get_pins $select_clears]

# outputs into the banks and to the pins
set_load 0.030 [get_ports {WPULSE0 WPULSE1 RPULSE0 RPULSE1 WE0 WE1 PRE_N0 PRE_N1}]
set_load 0.010 [get_ports {WA[*] WD[*] RA[*]}]
set_load 0.023 [get_ports {RDATA[*] BIST_DONE BIST_FAIL}]

set write_outputs [get_ports {WA[*] WD[*] WPULSE0 WPULSE1 BIST_DONE BIST_FAIL}]
set read_outputs [get_ports {RA[*] RPULSE0 RPULSE1}]
set_output_delay -clock $write_clock -max [expr {$clk_period - $output_budget}] $write_outputs
set_output_delay -clock $read_clock -max [expr {$clk_period - $output_budget}] $read_outputs
set_output_delay -clock $write_clock -max [expr {$clk_period - [lindex $release_delay 1] - $loop_budget}] [get_ports {WE0 WE1}]
set_output_delay -clock $read_clock -max [expr {$clk_period - [lindex $rwld_delay 1] - $loop_budget}] [get_ports {PRE_N0 PRE_N1}]
set_output_delay -clock $read_clock -max [expr {$clk_period - $access_limit}] [get_ports {RDATA[*]}]
set_output_delay -clock $write_clock -min 0 [get_ports {WA[*] WD[*] WPULSE0 WPULSE1 WE0 WE1 BIST_DONE BIST_FAIL}]
set_output_delay -clock $read_clock -min 0 [get_ports {RA[*] RPULSE0 RPULSE1 PRE_N0 PRE_N1 RDATA[*]}]

set clk_period 6.0
set input_max [expr {0.3 * $clk_period}]
set output_budget 1.5
set loop_budget 0.8

# clocks
create_clock -name WCLK -period $clk_period [get_ports WCLK]
create_clock -name RCLK -period $clk_period [get_ports RCLK]
set_clock_groups -asynchronous -group WCLK -group RCLK

# returns, margins and derates shared with the 32-word controller
source $::env(CTRL_COMMON_SDC)

# data inputs
set write_inputs [get_ports {WEN WADDR[*] WDATA[*]}]
set read_inputs [get_ports {REN RADDR[*]}]
set_input_delay -clock WCLK -max $input_max $write_inputs
set_input_delay -clock WCLK -min 0 $write_inputs
set_input_delay -clock RCLK -max $input_max $read_inputs
set_input_delay -clock RCLK -min 0 $read_inputs

# returns from the array, on both edges. The fall of WDONE and RDONE ends the
# clear of a busy register, and that edge is the one that recovery and removal time.
foreach {port clock delay} [list WDONE WCLK $wdone_delay RELEASE WCLK $release_delay \
                                 RDONE RCLK $rdone_delay RWLD RCLK $rwld_delay] {
  set_input_delay -clock $clock -min [lindex $delay 0] [get_ports $port]
  set_input_delay -clock $clock -max [lindex $delay 1] [get_ports $port]
}

# RST_N is released in step with either clock outside the macro, so its rise
# is given against both to time recovery and removal at every register.
set_input_delay -clock WCLK -max $input_max [get_ports RST_N]
set_input_delay -clock WCLK -min 0 [get_ports RST_N]
set_input_delay -clock RCLK -max $input_max -add_delay [get_ports RST_N]
set_input_delay -clock RCLK -min 0 -add_delay [get_ports RST_N]

# outputs into the array
set_load 0.030 [get_ports {WPULSE RPULSE WE PRE_N}]
set_load 0.010 [get_ports {WA[*] WD[*] RA[*]}]

# every output must settle within output_budget of its clock edge at the pin.
# WE and PRE_N also follow RELEASE and RWLD, so their budget ends loop_budget
# after the latest return instead.
set write_outputs [get_ports {WA[*] WD[*] WPULSE}]
set read_outputs [get_ports {RA[*] RPULSE}]
set_output_delay -clock WCLK -max [expr {$clk_period - $output_budget}] $write_outputs
set_output_delay -clock RCLK -max [expr {$clk_period - $output_budget}] $read_outputs
set_output_delay -clock WCLK -max [expr {$clk_period - [lindex $release_delay 1] - $loop_budget}] [get_ports WE]
set_output_delay -clock RCLK -max [expr {$clk_period - [lindex $rwld_delay 1] - $loop_budget}] [get_ports PRE_N]
set_output_delay -clock WCLK -min 0 [get_ports {WA[*] WD[*] WPULSE WE}]
set_output_delay -clock RCLK -min 0 [get_ports {RA[*] RPULSE PRE_N}]

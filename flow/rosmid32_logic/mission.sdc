set clk_period 5.0

# clocks, asynchronous at the pins
create_clock -name WCLK -period $clk_period [get_ports WCLK]
create_clock -name RCLK -period $clk_period [get_ports RCLK]
set write_clock WCLK
set read_clock RCLK

source $::env(LOGIC_PORTS_SDC)

set_clock_groups -asynchronous -group WCLK -group {RCLK RDONE0 RDONE1}

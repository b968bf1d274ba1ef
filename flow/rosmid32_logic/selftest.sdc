set clk_period 5.0

# one clock at both pins, as the march requires
create_clock -name CLK -period $clk_period [get_ports {WCLK RCLK}]
set write_clock CLK
set read_clock CLK

source $::env(LOGIC_PORTS_SDC)

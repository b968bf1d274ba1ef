# constraint modes that the ctrl_flow bench times on the routed block
set sdc_variables {CTRL_COMMON_SDC}

dict set modes mission {
  sdc constraint.sdc
  clocks {WCLK RCLK}
  clears {WDONE RDONE RELEASE RST_N}
  pins {WCLK {WEN WADDR[*] WDATA[*]} RCLK {REN RADDR[*]}}
}

# constraint modes that the ctrl_flow bench times on the routed block
set sdc_variables {CTRL_COMMON_SDC LOGIC_PORTS_SDC}

dict set modes mission {
  sdc mission.sdc
  clocks {WCLK RCLK RDONE0 RDONE1}
  joined {RDONE0 RDONE1}
  clears {WDONE0 WDONE1 RDONE0 RDONE1 RELEASE0 RELEASE1 RST_N}
  timed {@RCLK @RDONE0 @RCLK @RDONE1 @RDONE0 RDATA[0] DOUT1[0] RDATA[0]}
  pins {WCLK {WEN WADDR[*] WDATA[*] BIST_EN} RCLK {REN RADDR[*]}}
}

# The march needs the paths from the self-test registers into the read port and from the
# banks' outputs into the compare register, which the asynchronous clocks leave out.
dict set modes selftest {
  sdc selftest.sdc
  clocks {CLK RDONE0 RDONE1}
  joined {RDONE0 RDONE1}
  clears {WDONE0 WDONE1 RDONE0 RDONE1 RELEASE0 RELEASE1 RST_N}
  timed {@WCLK @RCLK @RCLK @RDONE0 @RCLK @RDONE1 @RDONE0 @WCLK DOUT0[0] @WCLK DOUT1[15] @WCLK}
}

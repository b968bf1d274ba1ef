* read block of one row: read side of rf_ctrl, read decoder, two data columns, replica and strobe load
* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* pins through kit buffers
v_rst_n src_rst_n 0 PWL(0 0 0.25n 0 0.3n {vdd})
v_rclk src_rclk 0 PWL(0 0 0.75n 0 0.8n {vdd})
xdrv_rst_n rst_n src_rst_n vdrv 0 sg13g2_buf_2
xdrv_rclk rclk src_rclk vdrv 0 sg13g2_buf_4
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo

* one bank's headers and decoupling, gates held on as with SLEEP low
xhr0 vdd vddr low low rf_header
xhr1 vdd vddr low low rf_header
xhr2 vdd vddr low low rf_header
xhw0 vdd vddw low low rf_header
xhw1 vdd vddw low low rf_header
xhl0 vdd vddl low low rf_header
xhl1 vdd vddl low low rf_header
xhl2 vdd vddl low low rf_header
xhl3 vdd vddl low low rf_header
xcr vddr 0 vddr vddr sg13_lv_pmos w=120u l=10u ng=12
xcw vddw 0 vddw vddw sg13_lv_pmos w=80u l=10u ng=8
xcl vddl 0 vddl vddl sg13_lv_pmos w=200u l=10u ng=20

* read side of rf_ctrl, as synthesised
xrbusy rpulse rclk high rbusy_reset_n vddl 0 sg13g2_dfrbpq_1
xrclear rbusy_reset_n rdone rst_n vddl 0 sg13g2_nor2b_1
xprecharge pre_n rpulse rwld vddl 0 sg13g2_or2_1
xra0 ra0 rclk high rst_n vddl 0 sg13g2_dfrbpq_1
xra1 ra1 rclk high rst_n vddl 0 sg13g2_dfrbpq_1
xra2 ra2 rclk high rst_n vddl 0 sg13g2_dfrbpq_1
xra3 ra3 rclk high rst_n vddl 0 sg13g2_dfrbpq_1

* read decoder and its dummy row
xrdec ra3 ra2 ra1 ra0 rpulse rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwld low vddr 0 rf_decoder
xrdummy rwld 0 rf_decoder_rdummy

* data columns
* Column one reads a 1 from row 15 and column zero a 0. Both stand for the column beside the
* replica, which the wordline reaches last and STROBE first. Row 15 follows the reset address
* 0 with all four address bits switching. The other rows hold 0 in column one, so no leakage
* helps its discharge, and 1 in column zero, so all their leakage pulls on its bitline.
* Column one is the drawn rf_column with its own wires. Column zero is built from the blocks,
* to keep the run short, with the drawn column's wire figures.
xone low low low low low low low low low low low low low low low low rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 low low pre_n strobe rst_n low dout_one wbl_one wblb_one rbl_one vdd vddr vddw 0 rf_column
xdout_one dout_load_one dout_one vdrv 0 sg13g2_inv_1
xcdout_one dout_one 0 cparasitic c=20f
xz0 wbl_zero wblb_zero low rbl_zero rwl0 vdd 0 rf_cell
xz1 wbl_zero wblb_zero low rbl_zero rwl1 vdd 0 rf_cell
xz2 wbl_zero wblb_zero low rbl_zero rwl2 vdd 0 rf_cell
xz3 wbl_zero wblb_zero low rbl_zero rwl3 vdd 0 rf_cell
xz4 wbl_zero wblb_zero low rbl_zero rwl4 vdd 0 rf_cell
xz5 wbl_zero wblb_zero low rbl_zero rwl5 vdd 0 rf_cell
xz6 wbl_zero wblb_zero low rbl_zero rwl6 vdd 0 rf_cell
xz7 wbl_zero wblb_zero low rbl_zero rwl7 vdd 0 rf_cell
xz8 wbl_zero wblb_zero low rbl_zero rwl8 vdd 0 rf_cell
xz9 wbl_zero wblb_zero low rbl_zero rwl9 vdd 0 rf_cell
xz10 wbl_zero wblb_zero low rbl_zero rwl10 vdd 0 rf_cell
xz11 wbl_zero wblb_zero low rbl_zero rwl11 vdd 0 rf_cell
xz12 wbl_zero wblb_zero low rbl_zero rwl12 vdd 0 rf_cell
xz13 wbl_zero wblb_zero low rbl_zero rwl13 vdd 0 rf_cell
xz14 wbl_zero wblb_zero low rbl_zero rwl14 vdd 0 rf_cell
xz15 wbl_zero wblb_zero low rbl_zero rwl15 vdd 0 rf_cell
xzpre rbl_zero pre_n vddr 0 rf_precharge
xzdrv low low wbl_zero wblb_zero vddw 0 rf_wdriver
xzsns rbl_zero strobe rst_n low dout_zero vddr 0 rf_sense
xcwbl_zero wbl_zero 0 cparasitic c=18f
xcwblb_zero wblb_zero 0 cparasitic c=7.5f
xcrbl_zero rbl_zero 0 cparasitic c=16f
xdout_zero dout_load_zero dout_zero vdrv 0 sg13g2_inv_1
xcdout_zero dout_zero 0 cparasitic c=20f

* replica
xrep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_n rdone strobe vddr 0 rf_replica

* the other 14 columns as loads on RWL15, PRE_N and STROBE
* Each read select gate has its channel held at VSS, the heaviest a cell can load the row.
xrsload0 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload1 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload2 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload3 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload4 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload5 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload6 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload7 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload8 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload9 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload10 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload11 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload12 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload13 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xpreload0 vdd pre_n vddr 0 rf_precharge
xpreload1 vdd pre_n vddr 0 rf_precharge
xpreload2 vdd pre_n vddr 0 rf_precharge
xpreload3 vdd pre_n vddr 0 rf_precharge
xpreload4 vdd pre_n vddr 0 rf_precharge
xpreload5 vdd pre_n vddr 0 rf_precharge
xpreload6 vdd pre_n vddr 0 rf_precharge
xpreload7 vdd pre_n vddr 0 rf_precharge
xpreload8 vdd pre_n vddr 0 rf_precharge
xpreload9 vdd pre_n vddr 0 rf_precharge
xpreload10 vdd pre_n vddr 0 rf_precharge
xpreload11 vdd pre_n vddr 0 rf_precharge
xpreload12 vdd pre_n vddr 0 rf_precharge
xpreload13 vdd pre_n vddr 0 rf_precharge
* A register clock input is an inverter of inv_1 size driving a second one (2.61 fF on CLK
* in the slow Liberty against 2.70 fF on the inv_1 input), so each load is that pair.
xclkload0 clkneg0 strobe vddr 0 sg13g2_inv_1
xclkpos0 clkpos0 clkneg0 vddr 0 sg13g2_inv_1
xclkload1 clkneg1 strobe vddr 0 sg13g2_inv_1
xclkpos1 clkpos1 clkneg1 vddr 0 sg13g2_inv_1
xclkload2 clkneg2 strobe vddr 0 sg13g2_inv_1
xclkpos2 clkpos2 clkneg2 vddr 0 sg13g2_inv_1
xclkload3 clkneg3 strobe vddr 0 sg13g2_inv_1
xclkpos3 clkpos3 clkneg3 vddr 0 sg13g2_inv_1
xclkload4 clkneg4 strobe vddr 0 sg13g2_inv_1
xclkpos4 clkpos4 clkneg4 vddr 0 sg13g2_inv_1
xclkload5 clkneg5 strobe vddr 0 sg13g2_inv_1
xclkpos5 clkpos5 clkneg5 vddr 0 sg13g2_inv_1
xclkload6 clkneg6 strobe vddr 0 sg13g2_inv_1
xclkpos6 clkpos6 clkneg6 vddr 0 sg13g2_inv_1
xclkload7 clkneg7 strobe vddr 0 sg13g2_inv_1
xclkpos7 clkpos7 clkneg7 vddr 0 sg13g2_inv_1
xclkload8 clkneg8 strobe vddr 0 sg13g2_inv_1
xclkpos8 clkpos8 clkneg8 vddr 0 sg13g2_inv_1
xclkload9 clkneg9 strobe vddr 0 sg13g2_inv_1
xclkpos9 clkpos9 clkneg9 vddr 0 sg13g2_inv_1
xclkload10 clkneg10 strobe vddr 0 sg13g2_inv_1
xclkpos10 clkpos10 clkneg10 vddr 0 sg13g2_inv_1
xclkload11 clkneg11 strobe vddr 0 sg13g2_inv_1
xclkpos11 clkpos11 clkneg11 vddr 0 sg13g2_inv_1
xclkload12 clkneg12 strobe vddr 0 sg13g2_inv_1
xclkpos12 clkpos12 clkneg12 vddr 0 sg13g2_inv_1
xclkload13 clkneg13 strobe vddr 0 sg13g2_inv_1
xclkpos13 clkpos13 clkneg13 vddr 0 sg13g2_inv_1

* wires of the other 15 columns
* The drawn column brings its own bitlines and its 5 um share of every line across the array,
* so the shares of the other 15 are added at the drawn column's figures.
xcrwl15 rwl15 0 cparasitic c=18f
xcpre pre_n 0 cparasitic c=15f
xcstrobe strobe 0 cparasitic c=15f

* stored data
* The operating point is solved with one node of each latch held low and then released, so
* every cell starts settled in the state that a completed write leaves under the hold bias.
.ic v(xone.xc15.qb)=0 v(xz15.q)=0 v(xone.xc0.q)=0 v(xz0.qb)=0 v(xone.xc1.q)=0 v(xz1.qb)=0 v(xone.xc2.q)=0 v(xz2.qb)=0
.ic v(xone.xc3.q)=0 v(xz3.qb)=0 v(xone.xc4.q)=0 v(xz4.qb)=0 v(xone.xc5.q)=0 v(xz5.qb)=0 v(xone.xc6.q)=0 v(xz6.qb)=0
.ic v(xone.xc7.q)=0 v(xz7.qb)=0 v(xone.xc8.q)=0 v(xz8.qb)=0 v(xone.xc9.q)=0 v(xz9.qb)=0 v(xone.xc10.q)=0 v(xz10.qb)=0
.ic v(xone.xc11.q)=0 v(xz11.qb)=0 v(xone.xc12.q)=0 v(xz12.qb)=0 v(xone.xc13.q)=0 v(xz13.qb)=0 v(xone.xc14.q)=0 v(xz14.qb)=0

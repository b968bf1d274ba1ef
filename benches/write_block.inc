* write block of one row: write side of rf_ctrl, write decoder, delay line, one drawn column and the row's load

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* pins through kit buffers
v_rst_n src_rst_n 0 PWL(0 0 0.25n 0 0.3n {vdd})
v_wclk src_wclk 0 PWL(0 0 0.75n 0 0.8n {vdd} 3.75n {vdd} 3.8n 0)
xdrv_rst_n rst_n src_rst_n vdrv 0 sg13g2_buf_2
xdrv_wclk wclk src_wclk vdrv 0 sg13g2_buf_4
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

* write side of rf_ctrl, as synthesised
xwbusy wpulse wclk high wbusy_reset_n vddl 0 sg13g2_dfrbpq_1
xwclear wbusy_reset_n wdone rst_n vddl 0 sg13g2_nor2b_1
xenable we wpulse release vddl 0 sg13g2_or2_1
xwregclear wreg_reset_n wpulse release rst_n vddl 0 sg13g2_or3_1
xwa0 wa0 wclk high wreg_reset_n vddl 0 sg13g2_dfrbpq_1
xwa1 wa1 wclk high wreg_reset_n vddl 0 sg13g2_dfrbpq_1
xwa2 wa2 wclk high wreg_reset_n vddl 0 sg13g2_dfrbpq_1
xwa3 wa3 wclk high wreg_reset_n vddl 0 sg13g2_dfrbpq_1
xwd wd wclk high wreg_reset_n vddl 0 sg13g2_dfrbpq_1

* write decoder, its dummy row and the delay line
xwdec wa3 wa2 wa1 wa0 wpulse wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwld low vddr 0 rf_decoder
xwdummy wwld 0 rf_decoder_wdummy
xwdl wpulse wdone release vddr 0 rf_wdelay

* the drawn column writes a 1 into row 15, which holds 0 like every other row
xone wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 low low low low low low low low low low low low low low low low wd we low low rst_n low dout_one wbl_one wblb_one rbl_one vdd vddr vddw 0 rf_column
xdout_one dout_load_one dout_one vdrv 0 sg13g2_inv_1
xcdout_one dout_one 0 cparasitic c=20f

* the other 15 columns as loads on WWL15 and WE
* Each pass gate has its channel held at VSS, the heaviest a cell can load the row.
xpgload 0 wwl15 0 0 sg13_lv_nmos w=4.50u l=0.20u $ thirty pass gates of 0.15 um
xweload0 low we wbl_load0 wblb_load0 vddw 0 rf_wdriver
xweload1 low we wbl_load1 wblb_load1 vddw 0 rf_wdriver
xweload2 low we wbl_load2 wblb_load2 vddw 0 rf_wdriver
xweload3 low we wbl_load3 wblb_load3 vddw 0 rf_wdriver
xweload4 low we wbl_load4 wblb_load4 vddw 0 rf_wdriver
xweload5 low we wbl_load5 wblb_load5 vddw 0 rf_wdriver
xweload6 low we wbl_load6 wblb_load6 vddw 0 rf_wdriver
xweload7 low we wbl_load7 wblb_load7 vddw 0 rf_wdriver
xweload8 low we wbl_load8 wblb_load8 vddw 0 rf_wdriver
xweload9 low we wbl_load9 wblb_load9 vddw 0 rf_wdriver
xweload10 low we wbl_load10 wblb_load10 vddw 0 rf_wdriver
xweload11 low we wbl_load11 wblb_load11 vddw 0 rf_wdriver
xweload12 low we wbl_load12 wblb_load12 vddw 0 rf_wdriver
xweload13 low we wbl_load13 wblb_load13 vddw 0 rf_wdriver
xweload14 low we wbl_load14 wblb_load14 vddw 0 rf_wdriver
xcwwl15 wwl15 0 cparasitic c=22.5f
xcwe we 0 cparasitic c=15f

* stored data
.ic v(xone.xc0.q)=0 v(xone.xc1.q)=0 v(xone.xc2.q)=0 v(xone.xc3.q)=0 v(xone.xc4.q)=0 v(xone.xc5.q)=0 v(xone.xc6.q)=0 v(xone.xc7.q)=0
.ic v(xone.xc8.q)=0 v(xone.xc9.q)=0 v(xone.xc10.q)=0 v(xone.xc11.q)=0 v(xone.xc12.q)=0 v(xone.xc13.q)=0 v(xone.xc14.q)=0 v(xone.xc15.q)=0

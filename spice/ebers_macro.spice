* EBERS macro, 16 words by 16 bits

.subckt ebers_macro clk rst_n ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 lv_mode
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss

* controller, the routed standard cells with their own clock tree
xcontrol clk rst_n ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rwl rbl_done
+ addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ wl_en pre_n_control read_q sa_iso_control we_en_control vdd vss ebers_ctrl

xdriver pre_n_control read_q rbl_done sa_iso_control we_en_control pre_n sae sa_iso we_en vdd vss ebers_control_driver

xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss ebers_decoder

xreplica rwl pre_n lv_mode rbl_done vdd vss ebers_replica

* columns
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q0 we_en sae sa_iso rst_n dout0 vdd vss ebers_column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q1 we_en sae sa_iso rst_n dout1 vdd vss ebers_column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q2 we_en sae sa_iso rst_n dout2 vdd vss ebers_column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q3 we_en sae sa_iso rst_n dout3 vdd vss ebers_column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q4 we_en sae sa_iso rst_n dout4 vdd vss ebers_column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q5 we_en sae sa_iso rst_n dout5 vdd vss ebers_column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q6 we_en sae sa_iso rst_n dout6 vdd vss ebers_column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q7 we_en sae sa_iso rst_n dout7 vdd vss ebers_column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q8 we_en sae sa_iso rst_n dout8 vdd vss ebers_column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q9 we_en sae sa_iso rst_n dout9 vdd vss ebers_column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q10 we_en sae sa_iso rst_n dout10 vdd vss ebers_column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q11 we_en sae sa_iso rst_n dout11 vdd vss ebers_column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q12 we_en sae sa_iso rst_n dout12 vdd vss ebers_column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q13 we_en sae sa_iso rst_n dout13 vdd vss ebers_column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q14 we_en sae sa_iso rst_n dout14 vdd vss ebers_column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n din_q15 we_en sae sa_iso rst_n dout15 vdd vss ebers_column

* wire loads outside the drawn columns
* The wordlines are drawn in the columns. The column controls cross 16
* columns and reach back to the control driver, about 60 um of met1 at
* 0.19 fF/um, the kit's figure for a line between two neighbours.
cwire_pre_n  pre_n  vss 12f
cwire_sae    sae    vss 12f
cwire_sa_iso sa_iso vss 12f
cwire_we_en  we_en  vss 12f
cwire_rst_n  rst_n  vss 12f
* rbl_done runs back from the replica's foot to the control driver and the controller
cwire_rbl_done rbl_done vss 16f
* rwl runs from the dummy row's far end down past the replica to the controller, about 100 um
cwire_rwl rwl vss 19f
* addr_q and wl_en run from the controller's left edge to the decoder's predecode, about 40 um
cwire_addr_q0 addr_q0 vss 8f
cwire_addr_q1 addr_q1 vss 8f
cwire_addr_q2 addr_q2 vss 8f
cwire_addr_q3 addr_q3 vss 8f
cwire_wl_en wl_en vss 8f
* din_q runs from the controller to each write driver, 40 um on average
cwire_din_q0 din_q0 vss 8f
cwire_din_q1 din_q1 vss 8f
cwire_din_q2 din_q2 vss 8f
cwire_din_q3 din_q3 vss 8f
cwire_din_q4 din_q4 vss 8f
cwire_din_q5 din_q5 vss 8f
cwire_din_q6 din_q6 vss 8f
cwire_din_q7 din_q7 vss 8f
cwire_din_q8 din_q8 vss 8f
cwire_din_q9 din_q9 vss 8f
cwire_din_q10 din_q10 vss 8f
cwire_din_q11 din_q11 vss 8f
cwire_din_q12 din_q12 vss 8f
cwire_din_q13 din_q13 vss 8f
cwire_din_q14 din_q14 vss 8f
cwire_din_q15 din_q15 vss 8f
* dout runs straight down on met4 past the control drivers and the controller to
* its pin, about 50 um at 0.1 fF/um, the figure of an isolated line
cwire_dout0 dout0 vss 5f
cwire_dout1 dout1 vss 5f
cwire_dout2 dout2 vss 5f
cwire_dout3 dout3 vss 5f
cwire_dout4 dout4 vss 5f
cwire_dout5 dout5 vss 5f
cwire_dout6 dout6 vss 5f
cwire_dout7 dout7 vss 5f
cwire_dout8 dout8 vss 5f
cwire_dout9 dout9 vss 5f
cwire_dout10 dout10 vss 5f
cwire_dout11 dout11 vss 5f
cwire_dout12 dout12 vss 5f
cwire_dout13 dout13 vss 5f
cwire_dout14 dout14 vss 5f
cwire_dout15 dout15 vss 5f

.ends ebers_macro

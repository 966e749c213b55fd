* devnap macro

* CORE
* Everything but the wake sequencer, so that the sequence bench can run the
* sequencer's RTL in its place.
* vddc feeds the cell rail and vddp the periphery, both through the header.
.subckt devnap_core vdd vddc vddp vss clk cs we addr4 addr3 addr2 addr1 addr0
+ din7 din6 din5 din4 din3 din2 din1 din0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ hdr_en iso_n ready cut test vcell_test

* ISOLATION
* Always on. It drives the sixteen wordline NORs and the eight DOUT gates.
xiso iso iso_n vdd vss sg13g2_inv_4

xheader hdr_en cut test vdd vddc vddp vcell vperi pd vcell_test vss devnap_header

* ESTIMATED WIRE LOADS
* the periphery's share of VPERI, with the pull-down enable run along the columns
cvperi vperi vss 300f
cpd pd vss 20f

xcontrol clk cs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 ready
+ la1 la2 la3 la4 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ wlp pre_n rsel0_n rsel1_n wsel0 wsel1 wen sae iso_n vperi vss devnap_control

xrowdec la1 la2 la3 la4 wlp iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vperi vcell vss devnap_rowdec

xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell vss devnap_array

* BITS
* Bit b sits in columns 2b and 2b+1.
xcolumn0 bl0 blb0 bl1 blb1 sain0 sainb0 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld0 pd vperi vss devnap_column
xsense0 sain0 sainb0 sae iso dout0 vperi vdd vss devnap_senseamp
xcolumn1 bl2 blb2 bl3 blb3 sain1 sainb1 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld1 pd vperi vss devnap_column
xsense1 sain1 sainb1 sae iso dout1 vperi vdd vss devnap_senseamp
xcolumn2 bl4 blb4 bl5 blb5 sain2 sainb2 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld2 pd vperi vss devnap_column
xsense2 sain2 sainb2 sae iso dout2 vperi vdd vss devnap_senseamp
xcolumn3 bl6 blb6 bl7 blb7 sain3 sainb3 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld3 pd vperi vss devnap_column
xsense3 sain3 sainb3 sae iso dout3 vperi vdd vss devnap_senseamp
xcolumn4 bl8 blb8 bl9 blb9 sain4 sainb4 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld4 pd vperi vss devnap_column
xsense4 sain4 sainb4 sae iso dout4 vperi vdd vss devnap_senseamp
xcolumn5 bl10 blb10 bl11 blb11 sain5 sainb5 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld5 pd vperi vss devnap_column
xsense5 sain5 sainb5 sae iso dout5 vperi vdd vss devnap_senseamp
xcolumn6 bl12 blb12 bl13 blb13 sain6 sainb6 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld6 pd vperi vss devnap_column
xsense6 sain6 sainb6 sae iso dout6 vperi vdd vss devnap_senseamp
xcolumn7 bl14 blb14 bl15 blb15 sain7 sainb7 pre_n rsel0_n rsel1_n wsel0 wsel1 wen ld7 pd vperi vss devnap_column
xsense7 sain7 sainb7 sae iso dout7 vperi vdd vss devnap_senseamp
.ends devnap_core

* MACRO
.subckt devnap vdd vss clk rst_n sleep settle1 settle0 ready cs we addr4 addr3 addr2 addr1 addr0
+ din7 din6 din5 din4 din3 din2 din1 din0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ sd test_en vcell_test
xsequencer clk rst_n sleep settle1 settle0 sd test_en hdr_en iso_n ready cut test vdd vss devnap_sequencer
xcore vdd vdd vdd vss clk cs we addr4 addr3 addr2 addr1 addr0
+ din7 din6 din5 din4 din3 din2 din1 din0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ hdr_en iso_n ready cut test vcell_test devnap_core
.ends devnap

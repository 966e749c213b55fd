devnap sequence: a pattern kept asleep on the clamp rail, woken and read, then put to sleep and woken again

.include $ROOT/cells/devnap.spice
.include $ROOT/benches/devnap_sequencer_cosim.spice
.include $ROOT/benches/host.inc
.include $ROOT/benches/stimulus/sequence.inc

* MACRO WITH THE SEQUENCER RTL
.subckt devnap_rtl vdd vss clk_d rst_n_d sleep_d settle1_d settle0_d sd_d test_en_d ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk vcell_test
xsequencer clk_d rst_n_d sleep_d settle1_d settle0_d sd_d test_en_d hdr_en iso_n ready cut test vdd vss
+ devnap_sequencer_cosim
xcore vdd vdd vdd vss clk cs we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 hdr_en iso_n ready cut test vcell_test devnap_core
.ends devnap_rtl

* DIGITAL SOURCES
* The co-simulated sequencer takes CLK, RST_N, SLEEP and SETTLE from a digital
* source whose events start the same edges that the PWL sources draw for the
* macro pins. DAC bridges on those pins stopped the run with 'timestep too small'
* at a falling clock edge.
ahost [clk_d rst_n_d sleep_d settle1_d settle0_d sd_d test_en_d] host_events
.model host_events d_source(input_file="$ROOT/benches/stimulus/sequence.src")

vvdd vdd 0 {vdd}
xdut vdd 0 clk_d rst_n_d sleep_d settle1_d settle0_d sd_d test_en_d ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk 0 devnap_rtl

* TOLERANCE
* At 1.08 V and -20 C (ss and sf) and ngspice's default reltol of 1e-3, two of the
* four runs stopped with 'timestep too small' 2 ns into the first wake, and at 5e-4
* one let VCELL drift 17 mV off its sleeping level, which 2.5e-4 holds. At tt the
* default stopped at E1 of the second wake, after the 2 ms sleep, on the host clock
* buffer's inner node, as the sleep bench's wake from shutdown did. Every corner
* therefore runs at 2.5e-4, which costs about 1.4 times the default.

* The run starts from the operating point of the sleeping macro holding the
* checkerboard, which also sets the settled levels of VCELL, VPERI and the
* bitlines. The clock stops in sleep, so the steps there grow to TMAX. The bench's
* post runs this deck once more with the other node of each cell held, so that the
* inverse starts from its own operating point (benches/inverse_run.py).
.tran 50p {t_end} 0 20u

.save v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.hdr_en) v(xdut.xcore.vcell) v(xdut.xcore.vperi) v(xdut.xcore.pd) v(xdut.xcore.iso) v(xdut.xcore.sae) i(vvdd)
.save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3)
.save v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
.save v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
.save v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
.save v(xdut.xcore.sain0) v(xdut.xcore.sain1) v(xdut.xcore.sain2) v(xdut.xcore.sain3)
.save v(xdut.xcore.sain4) v(xdut.xcore.sain5) v(xdut.xcore.sain6) v(xdut.xcore.sain7)
.save v(xdut.xcore.sainb0) v(xdut.xcore.sainb1) v(xdut.xcore.sainb2) v(xdut.xcore.sainb3)
.save v(xdut.xcore.sainb4) v(xdut.xcore.sainb5) v(xdut.xcore.sainb6) v(xdut.xcore.sainb7)
.save v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3)
.save v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7)
.save v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11)
.save v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
.save v(xdut.xcore.blb0) v(xdut.xcore.blb1) v(xdut.xcore.blb2) v(xdut.xcore.blb3)
.save v(xdut.xcore.blb4) v(xdut.xcore.blb5) v(xdut.xcore.blb6) v(xdut.xcore.blb7)
.save v(xdut.xcore.blb8) v(xdut.xcore.blb9) v(xdut.xcore.blb10) v(xdut.xcore.blb11)
.save v(xdut.xcore.blb12) v(xdut.xcore.blb13) v(xdut.xcore.blb14) v(xdut.xcore.blb15)
* storage nodes of every cell, for the retention check
.save v(xdut.xcore.xarray.xcell_0_0_q) v(xdut.xcore.xarray.xcell_0_0_qb) v(xdut.xcore.xarray.xcell_0_1_q) v(xdut.xcore.xarray.xcell_0_1_qb) v(xdut.xcore.xarray.xcell_0_2_q) v(xdut.xcore.xarray.xcell_0_2_qb) v(xdut.xcore.xarray.xcell_0_3_q) v(xdut.xcore.xarray.xcell_0_3_qb)
.save v(xdut.xcore.xarray.xcell_0_4_q) v(xdut.xcore.xarray.xcell_0_4_qb) v(xdut.xcore.xarray.xcell_0_5_q) v(xdut.xcore.xarray.xcell_0_5_qb) v(xdut.xcore.xarray.xcell_0_6_q) v(xdut.xcore.xarray.xcell_0_6_qb) v(xdut.xcore.xarray.xcell_0_7_q) v(xdut.xcore.xarray.xcell_0_7_qb)
.save v(xdut.xcore.xarray.xcell_0_8_q) v(xdut.xcore.xarray.xcell_0_8_qb) v(xdut.xcore.xarray.xcell_0_9_q) v(xdut.xcore.xarray.xcell_0_9_qb) v(xdut.xcore.xarray.xcell_0_10_q) v(xdut.xcore.xarray.xcell_0_10_qb) v(xdut.xcore.xarray.xcell_0_11_q) v(xdut.xcore.xarray.xcell_0_11_qb)
.save v(xdut.xcore.xarray.xcell_0_12_q) v(xdut.xcore.xarray.xcell_0_12_qb) v(xdut.xcore.xarray.xcell_0_13_q) v(xdut.xcore.xarray.xcell_0_13_qb) v(xdut.xcore.xarray.xcell_0_14_q) v(xdut.xcore.xarray.xcell_0_14_qb) v(xdut.xcore.xarray.xcell_0_15_q) v(xdut.xcore.xarray.xcell_0_15_qb)
.save v(xdut.xcore.xarray.xcell_1_0_q) v(xdut.xcore.xarray.xcell_1_0_qb) v(xdut.xcore.xarray.xcell_1_1_q) v(xdut.xcore.xarray.xcell_1_1_qb) v(xdut.xcore.xarray.xcell_1_2_q) v(xdut.xcore.xarray.xcell_1_2_qb) v(xdut.xcore.xarray.xcell_1_3_q) v(xdut.xcore.xarray.xcell_1_3_qb)
.save v(xdut.xcore.xarray.xcell_1_4_q) v(xdut.xcore.xarray.xcell_1_4_qb) v(xdut.xcore.xarray.xcell_1_5_q) v(xdut.xcore.xarray.xcell_1_5_qb) v(xdut.xcore.xarray.xcell_1_6_q) v(xdut.xcore.xarray.xcell_1_6_qb) v(xdut.xcore.xarray.xcell_1_7_q) v(xdut.xcore.xarray.xcell_1_7_qb)
.save v(xdut.xcore.xarray.xcell_1_8_q) v(xdut.xcore.xarray.xcell_1_8_qb) v(xdut.xcore.xarray.xcell_1_9_q) v(xdut.xcore.xarray.xcell_1_9_qb) v(xdut.xcore.xarray.xcell_1_10_q) v(xdut.xcore.xarray.xcell_1_10_qb) v(xdut.xcore.xarray.xcell_1_11_q) v(xdut.xcore.xarray.xcell_1_11_qb)
.save v(xdut.xcore.xarray.xcell_1_12_q) v(xdut.xcore.xarray.xcell_1_12_qb) v(xdut.xcore.xarray.xcell_1_13_q) v(xdut.xcore.xarray.xcell_1_13_qb) v(xdut.xcore.xarray.xcell_1_14_q) v(xdut.xcore.xarray.xcell_1_14_qb) v(xdut.xcore.xarray.xcell_1_15_q) v(xdut.xcore.xarray.xcell_1_15_qb)
.save v(xdut.xcore.xarray.xcell_2_0_q) v(xdut.xcore.xarray.xcell_2_0_qb) v(xdut.xcore.xarray.xcell_2_1_q) v(xdut.xcore.xarray.xcell_2_1_qb) v(xdut.xcore.xarray.xcell_2_2_q) v(xdut.xcore.xarray.xcell_2_2_qb) v(xdut.xcore.xarray.xcell_2_3_q) v(xdut.xcore.xarray.xcell_2_3_qb)
.save v(xdut.xcore.xarray.xcell_2_4_q) v(xdut.xcore.xarray.xcell_2_4_qb) v(xdut.xcore.xarray.xcell_2_5_q) v(xdut.xcore.xarray.xcell_2_5_qb) v(xdut.xcore.xarray.xcell_2_6_q) v(xdut.xcore.xarray.xcell_2_6_qb) v(xdut.xcore.xarray.xcell_2_7_q) v(xdut.xcore.xarray.xcell_2_7_qb)
.save v(xdut.xcore.xarray.xcell_2_8_q) v(xdut.xcore.xarray.xcell_2_8_qb) v(xdut.xcore.xarray.xcell_2_9_q) v(xdut.xcore.xarray.xcell_2_9_qb) v(xdut.xcore.xarray.xcell_2_10_q) v(xdut.xcore.xarray.xcell_2_10_qb) v(xdut.xcore.xarray.xcell_2_11_q) v(xdut.xcore.xarray.xcell_2_11_qb)
.save v(xdut.xcore.xarray.xcell_2_12_q) v(xdut.xcore.xarray.xcell_2_12_qb) v(xdut.xcore.xarray.xcell_2_13_q) v(xdut.xcore.xarray.xcell_2_13_qb) v(xdut.xcore.xarray.xcell_2_14_q) v(xdut.xcore.xarray.xcell_2_14_qb) v(xdut.xcore.xarray.xcell_2_15_q) v(xdut.xcore.xarray.xcell_2_15_qb)
.save v(xdut.xcore.xarray.xcell_3_0_q) v(xdut.xcore.xarray.xcell_3_0_qb) v(xdut.xcore.xarray.xcell_3_1_q) v(xdut.xcore.xarray.xcell_3_1_qb) v(xdut.xcore.xarray.xcell_3_2_q) v(xdut.xcore.xarray.xcell_3_2_qb) v(xdut.xcore.xarray.xcell_3_3_q) v(xdut.xcore.xarray.xcell_3_3_qb)
.save v(xdut.xcore.xarray.xcell_3_4_q) v(xdut.xcore.xarray.xcell_3_4_qb) v(xdut.xcore.xarray.xcell_3_5_q) v(xdut.xcore.xarray.xcell_3_5_qb) v(xdut.xcore.xarray.xcell_3_6_q) v(xdut.xcore.xarray.xcell_3_6_qb) v(xdut.xcore.xarray.xcell_3_7_q) v(xdut.xcore.xarray.xcell_3_7_qb)
.save v(xdut.xcore.xarray.xcell_3_8_q) v(xdut.xcore.xarray.xcell_3_8_qb) v(xdut.xcore.xarray.xcell_3_9_q) v(xdut.xcore.xarray.xcell_3_9_qb) v(xdut.xcore.xarray.xcell_3_10_q) v(xdut.xcore.xarray.xcell_3_10_qb) v(xdut.xcore.xarray.xcell_3_11_q) v(xdut.xcore.xarray.xcell_3_11_qb)
.save v(xdut.xcore.xarray.xcell_3_12_q) v(xdut.xcore.xarray.xcell_3_12_qb) v(xdut.xcore.xarray.xcell_3_13_q) v(xdut.xcore.xarray.xcell_3_13_qb) v(xdut.xcore.xarray.xcell_3_14_q) v(xdut.xcore.xarray.xcell_3_14_qb) v(xdut.xcore.xarray.xcell_3_15_q) v(xdut.xcore.xarray.xcell_3_15_qb)
.save v(xdut.xcore.xarray.xcell_4_0_q) v(xdut.xcore.xarray.xcell_4_0_qb) v(xdut.xcore.xarray.xcell_4_1_q) v(xdut.xcore.xarray.xcell_4_1_qb) v(xdut.xcore.xarray.xcell_4_2_q) v(xdut.xcore.xarray.xcell_4_2_qb) v(xdut.xcore.xarray.xcell_4_3_q) v(xdut.xcore.xarray.xcell_4_3_qb)
.save v(xdut.xcore.xarray.xcell_4_4_q) v(xdut.xcore.xarray.xcell_4_4_qb) v(xdut.xcore.xarray.xcell_4_5_q) v(xdut.xcore.xarray.xcell_4_5_qb) v(xdut.xcore.xarray.xcell_4_6_q) v(xdut.xcore.xarray.xcell_4_6_qb) v(xdut.xcore.xarray.xcell_4_7_q) v(xdut.xcore.xarray.xcell_4_7_qb)
.save v(xdut.xcore.xarray.xcell_4_8_q) v(xdut.xcore.xarray.xcell_4_8_qb) v(xdut.xcore.xarray.xcell_4_9_q) v(xdut.xcore.xarray.xcell_4_9_qb) v(xdut.xcore.xarray.xcell_4_10_q) v(xdut.xcore.xarray.xcell_4_10_qb) v(xdut.xcore.xarray.xcell_4_11_q) v(xdut.xcore.xarray.xcell_4_11_qb)
.save v(xdut.xcore.xarray.xcell_4_12_q) v(xdut.xcore.xarray.xcell_4_12_qb) v(xdut.xcore.xarray.xcell_4_13_q) v(xdut.xcore.xarray.xcell_4_13_qb) v(xdut.xcore.xarray.xcell_4_14_q) v(xdut.xcore.xarray.xcell_4_14_qb) v(xdut.xcore.xarray.xcell_4_15_q) v(xdut.xcore.xarray.xcell_4_15_qb)
.save v(xdut.xcore.xarray.xcell_5_0_q) v(xdut.xcore.xarray.xcell_5_0_qb) v(xdut.xcore.xarray.xcell_5_1_q) v(xdut.xcore.xarray.xcell_5_1_qb) v(xdut.xcore.xarray.xcell_5_2_q) v(xdut.xcore.xarray.xcell_5_2_qb) v(xdut.xcore.xarray.xcell_5_3_q) v(xdut.xcore.xarray.xcell_5_3_qb)
.save v(xdut.xcore.xarray.xcell_5_4_q) v(xdut.xcore.xarray.xcell_5_4_qb) v(xdut.xcore.xarray.xcell_5_5_q) v(xdut.xcore.xarray.xcell_5_5_qb) v(xdut.xcore.xarray.xcell_5_6_q) v(xdut.xcore.xarray.xcell_5_6_qb) v(xdut.xcore.xarray.xcell_5_7_q) v(xdut.xcore.xarray.xcell_5_7_qb)
.save v(xdut.xcore.xarray.xcell_5_8_q) v(xdut.xcore.xarray.xcell_5_8_qb) v(xdut.xcore.xarray.xcell_5_9_q) v(xdut.xcore.xarray.xcell_5_9_qb) v(xdut.xcore.xarray.xcell_5_10_q) v(xdut.xcore.xarray.xcell_5_10_qb) v(xdut.xcore.xarray.xcell_5_11_q) v(xdut.xcore.xarray.xcell_5_11_qb)
.save v(xdut.xcore.xarray.xcell_5_12_q) v(xdut.xcore.xarray.xcell_5_12_qb) v(xdut.xcore.xarray.xcell_5_13_q) v(xdut.xcore.xarray.xcell_5_13_qb) v(xdut.xcore.xarray.xcell_5_14_q) v(xdut.xcore.xarray.xcell_5_14_qb) v(xdut.xcore.xarray.xcell_5_15_q) v(xdut.xcore.xarray.xcell_5_15_qb)
.save v(xdut.xcore.xarray.xcell_6_0_q) v(xdut.xcore.xarray.xcell_6_0_qb) v(xdut.xcore.xarray.xcell_6_1_q) v(xdut.xcore.xarray.xcell_6_1_qb) v(xdut.xcore.xarray.xcell_6_2_q) v(xdut.xcore.xarray.xcell_6_2_qb) v(xdut.xcore.xarray.xcell_6_3_q) v(xdut.xcore.xarray.xcell_6_3_qb)
.save v(xdut.xcore.xarray.xcell_6_4_q) v(xdut.xcore.xarray.xcell_6_4_qb) v(xdut.xcore.xarray.xcell_6_5_q) v(xdut.xcore.xarray.xcell_6_5_qb) v(xdut.xcore.xarray.xcell_6_6_q) v(xdut.xcore.xarray.xcell_6_6_qb) v(xdut.xcore.xarray.xcell_6_7_q) v(xdut.xcore.xarray.xcell_6_7_qb)
.save v(xdut.xcore.xarray.xcell_6_8_q) v(xdut.xcore.xarray.xcell_6_8_qb) v(xdut.xcore.xarray.xcell_6_9_q) v(xdut.xcore.xarray.xcell_6_9_qb) v(xdut.xcore.xarray.xcell_6_10_q) v(xdut.xcore.xarray.xcell_6_10_qb) v(xdut.xcore.xarray.xcell_6_11_q) v(xdut.xcore.xarray.xcell_6_11_qb)
.save v(xdut.xcore.xarray.xcell_6_12_q) v(xdut.xcore.xarray.xcell_6_12_qb) v(xdut.xcore.xarray.xcell_6_13_q) v(xdut.xcore.xarray.xcell_6_13_qb) v(xdut.xcore.xarray.xcell_6_14_q) v(xdut.xcore.xarray.xcell_6_14_qb) v(xdut.xcore.xarray.xcell_6_15_q) v(xdut.xcore.xarray.xcell_6_15_qb)
.save v(xdut.xcore.xarray.xcell_7_0_q) v(xdut.xcore.xarray.xcell_7_0_qb) v(xdut.xcore.xarray.xcell_7_1_q) v(xdut.xcore.xarray.xcell_7_1_qb) v(xdut.xcore.xarray.xcell_7_2_q) v(xdut.xcore.xarray.xcell_7_2_qb) v(xdut.xcore.xarray.xcell_7_3_q) v(xdut.xcore.xarray.xcell_7_3_qb)
.save v(xdut.xcore.xarray.xcell_7_4_q) v(xdut.xcore.xarray.xcell_7_4_qb) v(xdut.xcore.xarray.xcell_7_5_q) v(xdut.xcore.xarray.xcell_7_5_qb) v(xdut.xcore.xarray.xcell_7_6_q) v(xdut.xcore.xarray.xcell_7_6_qb) v(xdut.xcore.xarray.xcell_7_7_q) v(xdut.xcore.xarray.xcell_7_7_qb)
.save v(xdut.xcore.xarray.xcell_7_8_q) v(xdut.xcore.xarray.xcell_7_8_qb) v(xdut.xcore.xarray.xcell_7_9_q) v(xdut.xcore.xarray.xcell_7_9_qb) v(xdut.xcore.xarray.xcell_7_10_q) v(xdut.xcore.xarray.xcell_7_10_qb) v(xdut.xcore.xarray.xcell_7_11_q) v(xdut.xcore.xarray.xcell_7_11_qb)
.save v(xdut.xcore.xarray.xcell_7_12_q) v(xdut.xcore.xarray.xcell_7_12_qb) v(xdut.xcore.xarray.xcell_7_13_q) v(xdut.xcore.xarray.xcell_7_13_qb) v(xdut.xcore.xarray.xcell_7_14_q) v(xdut.xcore.xarray.xcell_7_14_qb) v(xdut.xcore.xarray.xcell_7_15_q) v(xdut.xcore.xarray.xcell_7_15_qb)
.save v(xdut.xcore.xarray.xcell_8_0_q) v(xdut.xcore.xarray.xcell_8_0_qb) v(xdut.xcore.xarray.xcell_8_1_q) v(xdut.xcore.xarray.xcell_8_1_qb) v(xdut.xcore.xarray.xcell_8_2_q) v(xdut.xcore.xarray.xcell_8_2_qb) v(xdut.xcore.xarray.xcell_8_3_q) v(xdut.xcore.xarray.xcell_8_3_qb)
.save v(xdut.xcore.xarray.xcell_8_4_q) v(xdut.xcore.xarray.xcell_8_4_qb) v(xdut.xcore.xarray.xcell_8_5_q) v(xdut.xcore.xarray.xcell_8_5_qb) v(xdut.xcore.xarray.xcell_8_6_q) v(xdut.xcore.xarray.xcell_8_6_qb) v(xdut.xcore.xarray.xcell_8_7_q) v(xdut.xcore.xarray.xcell_8_7_qb)
.save v(xdut.xcore.xarray.xcell_8_8_q) v(xdut.xcore.xarray.xcell_8_8_qb) v(xdut.xcore.xarray.xcell_8_9_q) v(xdut.xcore.xarray.xcell_8_9_qb) v(xdut.xcore.xarray.xcell_8_10_q) v(xdut.xcore.xarray.xcell_8_10_qb) v(xdut.xcore.xarray.xcell_8_11_q) v(xdut.xcore.xarray.xcell_8_11_qb)
.save v(xdut.xcore.xarray.xcell_8_12_q) v(xdut.xcore.xarray.xcell_8_12_qb) v(xdut.xcore.xarray.xcell_8_13_q) v(xdut.xcore.xarray.xcell_8_13_qb) v(xdut.xcore.xarray.xcell_8_14_q) v(xdut.xcore.xarray.xcell_8_14_qb) v(xdut.xcore.xarray.xcell_8_15_q) v(xdut.xcore.xarray.xcell_8_15_qb)
.save v(xdut.xcore.xarray.xcell_9_0_q) v(xdut.xcore.xarray.xcell_9_0_qb) v(xdut.xcore.xarray.xcell_9_1_q) v(xdut.xcore.xarray.xcell_9_1_qb) v(xdut.xcore.xarray.xcell_9_2_q) v(xdut.xcore.xarray.xcell_9_2_qb) v(xdut.xcore.xarray.xcell_9_3_q) v(xdut.xcore.xarray.xcell_9_3_qb)
.save v(xdut.xcore.xarray.xcell_9_4_q) v(xdut.xcore.xarray.xcell_9_4_qb) v(xdut.xcore.xarray.xcell_9_5_q) v(xdut.xcore.xarray.xcell_9_5_qb) v(xdut.xcore.xarray.xcell_9_6_q) v(xdut.xcore.xarray.xcell_9_6_qb) v(xdut.xcore.xarray.xcell_9_7_q) v(xdut.xcore.xarray.xcell_9_7_qb)
.save v(xdut.xcore.xarray.xcell_9_8_q) v(xdut.xcore.xarray.xcell_9_8_qb) v(xdut.xcore.xarray.xcell_9_9_q) v(xdut.xcore.xarray.xcell_9_9_qb) v(xdut.xcore.xarray.xcell_9_10_q) v(xdut.xcore.xarray.xcell_9_10_qb) v(xdut.xcore.xarray.xcell_9_11_q) v(xdut.xcore.xarray.xcell_9_11_qb)
.save v(xdut.xcore.xarray.xcell_9_12_q) v(xdut.xcore.xarray.xcell_9_12_qb) v(xdut.xcore.xarray.xcell_9_13_q) v(xdut.xcore.xarray.xcell_9_13_qb) v(xdut.xcore.xarray.xcell_9_14_q) v(xdut.xcore.xarray.xcell_9_14_qb) v(xdut.xcore.xarray.xcell_9_15_q) v(xdut.xcore.xarray.xcell_9_15_qb)
.save v(xdut.xcore.xarray.xcell_10_0_q) v(xdut.xcore.xarray.xcell_10_0_qb) v(xdut.xcore.xarray.xcell_10_1_q) v(xdut.xcore.xarray.xcell_10_1_qb) v(xdut.xcore.xarray.xcell_10_2_q) v(xdut.xcore.xarray.xcell_10_2_qb) v(xdut.xcore.xarray.xcell_10_3_q) v(xdut.xcore.xarray.xcell_10_3_qb)
.save v(xdut.xcore.xarray.xcell_10_4_q) v(xdut.xcore.xarray.xcell_10_4_qb) v(xdut.xcore.xarray.xcell_10_5_q) v(xdut.xcore.xarray.xcell_10_5_qb) v(xdut.xcore.xarray.xcell_10_6_q) v(xdut.xcore.xarray.xcell_10_6_qb) v(xdut.xcore.xarray.xcell_10_7_q) v(xdut.xcore.xarray.xcell_10_7_qb)
.save v(xdut.xcore.xarray.xcell_10_8_q) v(xdut.xcore.xarray.xcell_10_8_qb) v(xdut.xcore.xarray.xcell_10_9_q) v(xdut.xcore.xarray.xcell_10_9_qb) v(xdut.xcore.xarray.xcell_10_10_q) v(xdut.xcore.xarray.xcell_10_10_qb) v(xdut.xcore.xarray.xcell_10_11_q) v(xdut.xcore.xarray.xcell_10_11_qb)
.save v(xdut.xcore.xarray.xcell_10_12_q) v(xdut.xcore.xarray.xcell_10_12_qb) v(xdut.xcore.xarray.xcell_10_13_q) v(xdut.xcore.xarray.xcell_10_13_qb) v(xdut.xcore.xarray.xcell_10_14_q) v(xdut.xcore.xarray.xcell_10_14_qb) v(xdut.xcore.xarray.xcell_10_15_q) v(xdut.xcore.xarray.xcell_10_15_qb)
.save v(xdut.xcore.xarray.xcell_11_0_q) v(xdut.xcore.xarray.xcell_11_0_qb) v(xdut.xcore.xarray.xcell_11_1_q) v(xdut.xcore.xarray.xcell_11_1_qb) v(xdut.xcore.xarray.xcell_11_2_q) v(xdut.xcore.xarray.xcell_11_2_qb) v(xdut.xcore.xarray.xcell_11_3_q) v(xdut.xcore.xarray.xcell_11_3_qb)
.save v(xdut.xcore.xarray.xcell_11_4_q) v(xdut.xcore.xarray.xcell_11_4_qb) v(xdut.xcore.xarray.xcell_11_5_q) v(xdut.xcore.xarray.xcell_11_5_qb) v(xdut.xcore.xarray.xcell_11_6_q) v(xdut.xcore.xarray.xcell_11_6_qb) v(xdut.xcore.xarray.xcell_11_7_q) v(xdut.xcore.xarray.xcell_11_7_qb)
.save v(xdut.xcore.xarray.xcell_11_8_q) v(xdut.xcore.xarray.xcell_11_8_qb) v(xdut.xcore.xarray.xcell_11_9_q) v(xdut.xcore.xarray.xcell_11_9_qb) v(xdut.xcore.xarray.xcell_11_10_q) v(xdut.xcore.xarray.xcell_11_10_qb) v(xdut.xcore.xarray.xcell_11_11_q) v(xdut.xcore.xarray.xcell_11_11_qb)
.save v(xdut.xcore.xarray.xcell_11_12_q) v(xdut.xcore.xarray.xcell_11_12_qb) v(xdut.xcore.xarray.xcell_11_13_q) v(xdut.xcore.xarray.xcell_11_13_qb) v(xdut.xcore.xarray.xcell_11_14_q) v(xdut.xcore.xarray.xcell_11_14_qb) v(xdut.xcore.xarray.xcell_11_15_q) v(xdut.xcore.xarray.xcell_11_15_qb)
.save v(xdut.xcore.xarray.xcell_12_0_q) v(xdut.xcore.xarray.xcell_12_0_qb) v(xdut.xcore.xarray.xcell_12_1_q) v(xdut.xcore.xarray.xcell_12_1_qb) v(xdut.xcore.xarray.xcell_12_2_q) v(xdut.xcore.xarray.xcell_12_2_qb) v(xdut.xcore.xarray.xcell_12_3_q) v(xdut.xcore.xarray.xcell_12_3_qb)
.save v(xdut.xcore.xarray.xcell_12_4_q) v(xdut.xcore.xarray.xcell_12_4_qb) v(xdut.xcore.xarray.xcell_12_5_q) v(xdut.xcore.xarray.xcell_12_5_qb) v(xdut.xcore.xarray.xcell_12_6_q) v(xdut.xcore.xarray.xcell_12_6_qb) v(xdut.xcore.xarray.xcell_12_7_q) v(xdut.xcore.xarray.xcell_12_7_qb)
.save v(xdut.xcore.xarray.xcell_12_8_q) v(xdut.xcore.xarray.xcell_12_8_qb) v(xdut.xcore.xarray.xcell_12_9_q) v(xdut.xcore.xarray.xcell_12_9_qb) v(xdut.xcore.xarray.xcell_12_10_q) v(xdut.xcore.xarray.xcell_12_10_qb) v(xdut.xcore.xarray.xcell_12_11_q) v(xdut.xcore.xarray.xcell_12_11_qb)
.save v(xdut.xcore.xarray.xcell_12_12_q) v(xdut.xcore.xarray.xcell_12_12_qb) v(xdut.xcore.xarray.xcell_12_13_q) v(xdut.xcore.xarray.xcell_12_13_qb) v(xdut.xcore.xarray.xcell_12_14_q) v(xdut.xcore.xarray.xcell_12_14_qb) v(xdut.xcore.xarray.xcell_12_15_q) v(xdut.xcore.xarray.xcell_12_15_qb)
.save v(xdut.xcore.xarray.xcell_13_0_q) v(xdut.xcore.xarray.xcell_13_0_qb) v(xdut.xcore.xarray.xcell_13_1_q) v(xdut.xcore.xarray.xcell_13_1_qb) v(xdut.xcore.xarray.xcell_13_2_q) v(xdut.xcore.xarray.xcell_13_2_qb) v(xdut.xcore.xarray.xcell_13_3_q) v(xdut.xcore.xarray.xcell_13_3_qb)
.save v(xdut.xcore.xarray.xcell_13_4_q) v(xdut.xcore.xarray.xcell_13_4_qb) v(xdut.xcore.xarray.xcell_13_5_q) v(xdut.xcore.xarray.xcell_13_5_qb) v(xdut.xcore.xarray.xcell_13_6_q) v(xdut.xcore.xarray.xcell_13_6_qb) v(xdut.xcore.xarray.xcell_13_7_q) v(xdut.xcore.xarray.xcell_13_7_qb)
.save v(xdut.xcore.xarray.xcell_13_8_q) v(xdut.xcore.xarray.xcell_13_8_qb) v(xdut.xcore.xarray.xcell_13_9_q) v(xdut.xcore.xarray.xcell_13_9_qb) v(xdut.xcore.xarray.xcell_13_10_q) v(xdut.xcore.xarray.xcell_13_10_qb) v(xdut.xcore.xarray.xcell_13_11_q) v(xdut.xcore.xarray.xcell_13_11_qb)
.save v(xdut.xcore.xarray.xcell_13_12_q) v(xdut.xcore.xarray.xcell_13_12_qb) v(xdut.xcore.xarray.xcell_13_13_q) v(xdut.xcore.xarray.xcell_13_13_qb) v(xdut.xcore.xarray.xcell_13_14_q) v(xdut.xcore.xarray.xcell_13_14_qb) v(xdut.xcore.xarray.xcell_13_15_q) v(xdut.xcore.xarray.xcell_13_15_qb)
.save v(xdut.xcore.xarray.xcell_14_0_q) v(xdut.xcore.xarray.xcell_14_0_qb) v(xdut.xcore.xarray.xcell_14_1_q) v(xdut.xcore.xarray.xcell_14_1_qb) v(xdut.xcore.xarray.xcell_14_2_q) v(xdut.xcore.xarray.xcell_14_2_qb) v(xdut.xcore.xarray.xcell_14_3_q) v(xdut.xcore.xarray.xcell_14_3_qb)
.save v(xdut.xcore.xarray.xcell_14_4_q) v(xdut.xcore.xarray.xcell_14_4_qb) v(xdut.xcore.xarray.xcell_14_5_q) v(xdut.xcore.xarray.xcell_14_5_qb) v(xdut.xcore.xarray.xcell_14_6_q) v(xdut.xcore.xarray.xcell_14_6_qb) v(xdut.xcore.xarray.xcell_14_7_q) v(xdut.xcore.xarray.xcell_14_7_qb)
.save v(xdut.xcore.xarray.xcell_14_8_q) v(xdut.xcore.xarray.xcell_14_8_qb) v(xdut.xcore.xarray.xcell_14_9_q) v(xdut.xcore.xarray.xcell_14_9_qb) v(xdut.xcore.xarray.xcell_14_10_q) v(xdut.xcore.xarray.xcell_14_10_qb) v(xdut.xcore.xarray.xcell_14_11_q) v(xdut.xcore.xarray.xcell_14_11_qb)
.save v(xdut.xcore.xarray.xcell_14_12_q) v(xdut.xcore.xarray.xcell_14_12_qb) v(xdut.xcore.xarray.xcell_14_13_q) v(xdut.xcore.xarray.xcell_14_13_qb) v(xdut.xcore.xarray.xcell_14_14_q) v(xdut.xcore.xarray.xcell_14_14_qb) v(xdut.xcore.xarray.xcell_14_15_q) v(xdut.xcore.xarray.xcell_14_15_qb)
.save v(xdut.xcore.xarray.xcell_15_0_q) v(xdut.xcore.xarray.xcell_15_0_qb) v(xdut.xcore.xarray.xcell_15_1_q) v(xdut.xcore.xarray.xcell_15_1_qb) v(xdut.xcore.xarray.xcell_15_2_q) v(xdut.xcore.xarray.xcell_15_2_qb) v(xdut.xcore.xarray.xcell_15_3_q) v(xdut.xcore.xarray.xcell_15_3_qb)
.save v(xdut.xcore.xarray.xcell_15_4_q) v(xdut.xcore.xarray.xcell_15_4_qb) v(xdut.xcore.xarray.xcell_15_5_q) v(xdut.xcore.xarray.xcell_15_5_qb) v(xdut.xcore.xarray.xcell_15_6_q) v(xdut.xcore.xarray.xcell_15_6_qb) v(xdut.xcore.xarray.xcell_15_7_q) v(xdut.xcore.xarray.xcell_15_7_qb)
.save v(xdut.xcore.xarray.xcell_15_8_q) v(xdut.xcore.xarray.xcell_15_8_qb) v(xdut.xcore.xarray.xcell_15_9_q) v(xdut.xcore.xarray.xcell_15_9_qb) v(xdut.xcore.xarray.xcell_15_10_q) v(xdut.xcore.xarray.xcell_15_10_qb) v(xdut.xcore.xarray.xcell_15_11_q) v(xdut.xcore.xarray.xcell_15_11_qb)
.save v(xdut.xcore.xarray.xcell_15_12_q) v(xdut.xcore.xarray.xcell_15_12_qb) v(xdut.xcore.xarray.xcell_15_13_q) v(xdut.xcore.xarray.xcell_15_13_qb) v(xdut.xcore.xarray.xcell_15_14_q) v(xdut.xcore.xarray.xcell_15_14_qb) v(xdut.xcore.xarray.xcell_15_15_q) v(xdut.xcore.xarray.xcell_15_15_qb)

.control
set wr_singlescale
set wr_vecnames
option reltol=2.5e-4
run

* WAVEFORMS FOR THE READ-BACK AND RAIL CHECKS
let clk = v(clk)
let sleep = v(sleep)
let sae = v(xdut.xcore.sae)
let hdr_en = v(xdut.hdr_en)
let vcell = v(xdut.xcore.vcell)
let vperi = v(xdut.xcore.vperi)
let pd = v(xdut.xcore.pd)
let iso = v(xdut.xcore.iso)
let idd = -i(vvdd)
let index = 0
while index < 8
  let dout{$&index} = v(dout{$&index})
  let sain{$&index} = v(xdut.xcore.sain{$&index})
  let sainb{$&index} = v(xdut.xcore.sainb{$&index})
  let index = index + 1
end
let index = 0
while index < 16
  let wl{$&index} = v(xdut.xcore.wl{$&index})
  let bl{$&index} = v(xdut.xcore.bl{$&index})
  let blb{$&index} = v(xdut.xcore.blb{$&index})
  let index = index + 1
end
wrdata waves.dat clk sleep sae hdr_en vcell vperi pd iso idd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sain0 sain1 sain2 sain3 sain4 sain5 sain6 sain7
+ sainb0 sainb1 sainb2 sainb3 sainb4 sainb5 sainb6 sainb7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
shell cp $ROOT/benches/stimulus/sequence.json schedule.json

* STORAGE NODES
* q - qb of every cell at each check time, one line a cell. A failed measure
* would keep the last value, so each starts from 99 V, which the check refuses.
echo "check row column q_minus_qb" > cells.dat
let check = 0
while check < checks
  let at = t_check{$&check}
  let row = 0
  while row < 16
    let column = 0
    while column < 16
      let stored = v(xdut.xcore.xarray.xcell_{$&row}_{$&column}_q) - v(xdut.xcore.xarray.xcell_{$&row}_{$&column}_qb)
      let held = 99
      meas tran held find stored at=$&at > /dev/null
      echo "$&check $&row $&column $&held" >> cells.dat
      let column = column + 1
    end
    let row = row + 1
  end
  let check = check + 1
end

let points = length(time)
echo "sequence: whole macro (array and header as signoff supplies them), sequencer RTL through d_cosim, $&points time points"
.endc
.end

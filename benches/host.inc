* BENCH HOST

* HOST SUPPLY
* The host logic has its own source, so that the macro's VDD current is the macro's alone.
vhost vdd_host 0 {vdd}

* CLOCK AND RESET
* The clock arrives as from the last buffer of a clock tree, with the wire and the
* other sinks of its branch. A lone sg13g2_buf_8 on the pin fell in about 25 ps and
* drove it 105 mV past VDD at ss. An sg13g2_buf_4 into the same branch was 0.26 ns
* late at ss, after the inputs that the next edge takes, so the macro latched them
* one cycle early.
xclock_buffer clk clk_source vdd_host 0 sg13g2_buf_8
cclock_branch clk 0 100f
xreset_buffer rst_n rst_source vdd_host 0 sg13g2_buf_2

* INPUT DRIVERS
* Each source moves 0.1 ns after a rising edge of the bench clock, the fast-corner
* clock-to-output delay of sg13g2_dfrbpq_1, so hold at the macro pins is tested as
* hard as a host flip-flop would test it. The kit buffer gives the real edge and
* output impedance.
xdrv_cs cs cs_source vdd_host 0 sg13g2_buf_1
xdrv_we we we_source vdd_host 0 sg13g2_buf_1
xdrv_a0 a0 a0_source vdd_host 0 sg13g2_buf_1
xdrv_a1 a1 a1_source vdd_host 0 sg13g2_buf_1
xdrv_a2 a2 a2_source vdd_host 0 sg13g2_buf_1
xdrv_a3 a3 a3_source vdd_host 0 sg13g2_buf_1
xdrv_a4 a4 a4_source vdd_host 0 sg13g2_buf_1
xdrv_d0 d0 d0_source vdd_host 0 sg13g2_buf_1
xdrv_d1 d1 d1_source vdd_host 0 sg13g2_buf_1
xdrv_d2 d2 d2_source vdd_host 0 sg13g2_buf_1
xdrv_d3 d3 d3_source vdd_host 0 sg13g2_buf_1
xdrv_d4 d4 d4_source vdd_host 0 sg13g2_buf_1
xdrv_d5 d5 d5_source vdd_host 0 sg13g2_buf_1
xdrv_d6 d6 d6_source vdd_host 0 sg13g2_buf_1
xdrv_d7 d7 d7_source vdd_host 0 sg13g2_buf_1
xdrv_sleep sleep sleep_source vdd_host 0 sg13g2_buf_1

* SETTLE = 2, so N_s = 2
xsettle1 settle1 vdd_host 0 sg13g2_tiehi
xsettle0 settle0 vdd_host 0 sg13g2_tielo

* MODES
* SD follows the stimulus, which holds it low but in the sleep bench's shutdown.
* The rail-test bench drives the header's mode inputs itself.
xdrv_sd sd sd_source vdd_host 0 sg13g2_buf_1
xtest_en test_en vdd_host 0 sg13g2_tielo

* DOUT LOADS
xload0 load0 dout0 vdd_host 0 sg13g2_inv_1
xload1 load1 dout1 vdd_host 0 sg13g2_inv_1
xload2 load2 dout2 vdd_host 0 sg13g2_inv_1
xload3 load3 dout3 vdd_host 0 sg13g2_inv_1
xload4 load4 dout4 vdd_host 0 sg13g2_inv_1
xload5 load5 dout5 vdd_host 0 sg13g2_inv_1
xload6 load6 dout6 vdd_host 0 sg13g2_inv_1
xload7 load7 dout7 vdd_host 0 sg13g2_inv_1

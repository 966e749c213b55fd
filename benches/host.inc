* BENCH HOST

* HOST SUPPLY
* The host logic has its own source, so that the macro's VDD current is the macro's alone.
vhost vdd_host 0 {vdd}

* CLOCK AND RESET
xclock_buffer clk clk_source vdd_host 0 sg13g2_buf_8
xreset_buffer rst_n rst_source vdd_host 0 sg13g2_buf_2

* INPUT FLIP-FLOPS
* Clocked by the bench clock, so every input moves just after a rising edge.
xff_cs cs clk cs_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_we we clk we_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_a0 a0 clk a0_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_a1 a1 clk a1_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_a2 a2 clk a2_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_a3 a3 clk a3_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_a4 a4 clk a4_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d0 d0 clk d0_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d1 d1 clk d1_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d2 d2 clk d2_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d3 d3 clk d3_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d4 d4 clk d4_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d5 d5 clk d5_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d6 d6 clk d6_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_d7 d7 clk d7_next rst_n vdd_host 0 sg13g2_dfrbpq_1
xff_sleep sleep clk sleep_next rst_n vdd_host 0 sg13g2_dfrbpq_1

* SETTLE = 1, so N_s = 2
xsettle1 settle1 vdd_host 0 sg13g2_tielo
xsettle0 settle0 vdd_host 0 sg13g2_tiehi

* DOUT LOADS
xload0 load0 dout0 vdd_host 0 sg13g2_inv_1
xload1 load1 dout1 vdd_host 0 sg13g2_inv_1
xload2 load2 dout2 vdd_host 0 sg13g2_inv_1
xload3 load3 dout3 vdd_host 0 sg13g2_inv_1
xload4 load4 dout4 vdd_host 0 sg13g2_inv_1
xload5 load5 dout5 vdd_host 0 sg13g2_inv_1
xload6 load6 dout6 vdd_host 0 sg13g2_inv_1
xload7 load7 dout7 vdd_host 0 sg13g2_inv_1

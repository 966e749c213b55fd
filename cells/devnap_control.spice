* devnap access control

.subckt devnap_control clk cs we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 ready
+ la1 la2 la3 la4 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ wlp pre_n rsel0_n rsel1_n wsel0 wsel1 wen sae iso_n vperi vss

* CLOCK BUFFERS
* one tree for the sixteen latch gates, one for the pulse logic
xclkl clk_l clk vperi vss sg13g2_buf_8
xclkp clk_p clk vperi vss sg13g2_buf_2

* INPUT LATCHES
* Transparent while CLK is low, closed from its rising edge. READY is sampled
* with the inputs, so an access counts only at an edge where READY was high.
* ISO_N holds them reset while VPERI ramps. A wake starts at a rising edge, so
* without the reset they would power up closed, with no defined state.
xlcs lcs cs clk_l iso_n vperi vss sg13g2_dllrq_1
xlwe lwe we clk_l iso_n vperi vss sg13g2_dllrq_1
xlrdy lready ready clk_l iso_n vperi vss sg13g2_dllrq_1
xla0 la0 a0 clk_l iso_n vperi vss sg13g2_dllrq_1
xla1 la1 a1 clk_l iso_n vperi vss sg13g2_dllrq_1
xla2 la2 a2 clk_l iso_n vperi vss sg13g2_dllrq_1
xla3 la3 a3 clk_l iso_n vperi vss sg13g2_dllrq_1
xla4 la4 a4 clk_l iso_n vperi vss sg13g2_dllrq_1
xld0 ld0 d0 clk_l iso_n vperi vss sg13g2_dllrq_1
xld1 ld1 d1 clk_l iso_n vperi vss sg13g2_dllrq_1
xld2 ld2 d2 clk_l iso_n vperi vss sg13g2_dllrq_1
xld3 ld3 d3 clk_l iso_n vperi vss sg13g2_dllrq_1
xld4 ld4 d4 clk_l iso_n vperi vss sg13g2_dllrq_1
xld5 ld5 d5 clk_l iso_n vperi vss sg13g2_dllrq_1
xld6 ld6 d6 clk_l iso_n vperi vss sg13g2_dllrq_1
xld7 ld7 d7 clk_l iso_n vperi vss sg13g2_dllrq_1

* ACCESS DECODE
xact act lcs lready vperi vss sg13g2_and2_1
xrd rd lwe act vperi vss sg13g2_nor2b_1
xwr wr act lwe vperi vss sg13g2_and2_1

* SELF-TIMED DELAYS
* Kit delay cells track the decoder and cell over process and supply. The
* read tap is sense enable and ends the pulse, the write tap is longer.
xdly1 tap1 clk_p vperi vss sg13g2_dlygate4sd3_1
xdly2 tap2 tap1 vperi vss sg13g2_dlygate4sd3_1
xdly3 tap_read tap2 vperi vss sg13g2_dlygate4sd3_1
xdly4 tap4 tap_read vperi vss sg13g2_dlygate4sd3_1
xdly5 tap_write tap4 vperi vss sg13g2_dlygate4sd3_1
xend pulse_end tap_read tap_write lwe vperi vss sg13g2_mux2_1
xendb pulse_end_b pulse_end vperi vss sg13g2_inv_1

* WORDLINE PULSE
* Every term is gated by the buffered clock, so nothing fires once the
* latches open at the falling edge.
xwlp wlp_i clk_p act pulse_end_b vperi vss sg13g2_and3_1
xwlpb wlp wlp_i vperi vss sg13g2_buf_4

* SENSE ENABLE
xsae sae_i tap_read rd clk_p vperi vss sg13g2_and3_1
xsaeb sae sae_i vperi vss sg13g2_buf_8

* PRECHARGE
* Held off for one delay cell after the pulse, so the sense amplifiers
* resolve before their inputs are restored.
xwlpd wlp_d wlp_i vperi vss sg13g2_dlygate4sd3_1
xpre pre_i wlp_i wlp_d vperi vss sg13g2_or2_1
xpreb pre_n pre_i vperi vss sg13g2_buf_8

* COLUMN SELECTS
xrdp rdp wlp_i rd vperi vss sg13g2_and2_1
xrs0 rsel0_i la0 rdp vperi vss sg13g2_nand2b_1
xrs1 rsel1_i la0 rdp vperi vss sg13g2_nand2_1
xrs0b rsel0_n rsel0_i vperi vss sg13g2_buf_4
xrs1b rsel1_n rsel1_i vperi vss sg13g2_buf_4
xwen wen_i wlp_i wr vperi vss sg13g2_and2_1
xws0 wsel0_i la0 wen_i vperi vss sg13g2_nor2b_1
xws1 wsel1_i wen_i la0 vperi vss sg13g2_and2_1
xwenb wen wen_i vperi vss sg13g2_buf_4
xws0b wsel0 wsel0_i vperi vss sg13g2_buf_4
xws1b wsel1 wsel1_i vperi vss sg13g2_buf_4
.ends devnap_control

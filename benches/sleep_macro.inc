* MACRO WITH ONE SOURCE A DOMAIN
* All four are the macro's VDD. vvddc feeds the cell rail through the header and
* the clamp, vvddp the periphery through its switch, and vvdd and vvseq the
* always-on gates and the sequencer.
.subckt devnap_domains vdd vddc vddp vseq vss clk rst_n sleep settle1 settle0 sd test_en ready cs we
+ a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcell_test
xsequencer clk rst_n sleep settle1 settle0 sd test_en hdr_en iso_n ready cut test vseq vss devnap_sequencer
xcore vdd vddc vddp vss clk cs we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 hdr_en iso_n ready cut test vcell_test devnap_core
.ends devnap_domains

vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvseq vseq 0 {vdd}
xdut vdd vddc vddp vseq 0 clk rst_n sleep settle1 settle0 sd test_en ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 0 devnap_domains

* TOLERANCE
* At ngspice's default reltol the wake from shutdown stops with a time step too
* small 1 ns after its first edge, on the host clock buffer, with gear or
* trapezoidal integration and with the smaller TMAX of 0.2 us alike; at 2.5e-4 it
* runs through. Both sleep decks keep it, so their sleeps are the same run.
.option reltol=2.5e-4

.csparam retention_from={t_retention_from} retention_to={t_retention_to}
.csparam shutdown_from={t_shutdown_from} shutdown_to={t_shutdown_to}
.csparam wake_from={t_fall0} wake_to={t_fall0 + 80n}

.save v(xdut.xcore.vcell) v(xdut.xcore.vperi) v(xdut.hdr_en) i(vvdd) i(vvddc) i(vvddp) i(vvseq)
.save v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3)
.save v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7)
.save v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11)
.save v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
.save v(xdut.xcore.blb0) v(xdut.xcore.blb1) v(xdut.xcore.blb2) v(xdut.xcore.blb3)
.save v(xdut.xcore.blb4) v(xdut.xcore.blb5) v(xdut.xcore.blb6) v(xdut.xcore.blb7)
.save v(xdut.xcore.blb8) v(xdut.xcore.blb9) v(xdut.xcore.blb10) v(xdut.xcore.blb11)
.save v(xdut.xcore.blb12) v(xdut.xcore.blb13) v(xdut.xcore.blb14) v(xdut.xcore.blb15)


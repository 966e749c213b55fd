devnap sleep: supply current asleep and shut down, clock stopped, and the wake from shutdown

.include $ROOT/cells/devnap.spice
.include $ROOT/build/devnap_sequencer.spice
.include $ROOT/benches/host.inc
.include $ROOT/benches/stimulus/sleep.inc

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
* At ngspice's default reltol the run stops with a time step too small 1 ns after
* the edge that ends the shutdown, on the host clock buffer, with gear or
* trapezoidal integration and with the smaller TMAX of 0.2 us alike; at 2.5e-4 it
* runs through. The windows lie in the sleep, where the steps grow to TMAX.
.option reltol=2.5e-4

.csparam t_stop={t_end}
.csparam retention_from={t_retention_from} retention_to={t_retention_to}
.csparam shutdown_from={t_shutdown_from} shutdown_to={t_shutdown_to}
.csparam wake_from={t_fall0} wake_to={t_fall0 + 80n}

* The run starts from the operating point of the sleeping macro holding the
* checkerboard, so the retention window opens on settled rails.
.tran 50p {t_end} 0 2u

.save v(xdut.xcore.vcell) v(xdut.xcore.vperi) v(xdut.hdr_en) i(vvdd) i(vvddc) i(vvddp) i(vvseq)
.save v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3)
.save v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7)
.save v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11)
.save v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
.save v(xdut.xcore.blb0) v(xdut.xcore.blb1) v(xdut.xcore.blb2) v(xdut.xcore.blb3)
.save v(xdut.xcore.blb4) v(xdut.xcore.blb5) v(xdut.xcore.blb6) v(xdut.xcore.blb7)
.save v(xdut.xcore.blb8) v(xdut.xcore.blb9) v(xdut.xcore.blb10) v(xdut.xcore.blb11)
.save v(xdut.xcore.blb12) v(xdut.xcore.blb13) v(xdut.xcore.blb14) v(xdut.xcore.blb15)

.control
set wr_singlescale
set wr_vecnames
run

* RUN LENGTH
* A run that stopped early prints no figure from the windows it never reached.
let finish = time[length(time) - 1]
if finish < t_stop - 1e-12
  echo "sleep: the run stopped at $&finish s, before its end at $&t_stop s"
  quit 1
end

* RETENTION CURRENTS
meas tran i_array avg i(vvddc) from=$&retention_from to=$&retention_to
meas tran i_peri avg i(vvddp) from=$&retention_from to=$&retention_to
meas tran i_on avg i(vvdd) from=$&retention_from to=$&retention_to
meas tran i_seq avg i(vvseq) from=$&retention_from to=$&retention_to
let array_ua = -1e6 * i_array
let vperi_ua = -1e6 * i_peri
let always_on_ua = -1e6 * (i_on + i_seq)
let idd_ua = array_ua + vperi_ua + always_on_ua
print idd_ua array_ua vperi_ua always_on_ua

* SHUTDOWN CURRENTS
meas tran s_array avg i(vvddc) from=$&shutdown_from to=$&shutdown_to
meas tran s_peri avg i(vvddp) from=$&shutdown_from to=$&shutdown_to
meas tran s_on avg i(vvdd) from=$&shutdown_from to=$&shutdown_to
meas tran s_seq avg i(vvseq) from=$&shutdown_from to=$&shutdown_to
let shutdown_array_ua = -1e6 * s_array
let shutdown_vperi_ua = -1e6 * s_peri
let shutdown_always_on_ua = -1e6 * (s_on + s_seq)
let shutdown_ua = shutdown_array_ua + shutdown_vperi_ua + shutdown_always_on_ua
print shutdown_ua shutdown_array_ua shutdown_vperi_ua shutdown_always_on_ua

* WAKE FROM SHUTDOWN
* The peak of all four sources together, from SLEEP release to the first access.
let idd_total = -(i(vvdd) + i(vvddc) + i(vvddp) + i(vvseq))
meas tran inrush max idd_total from=$&wake_from to=$&wake_to
let shutdown_inrush_ma = 1e3 * inrush
print shutdown_inrush_ma

* RAIL CAPACITANCE AND C DV/DT
* The charge that the cell feed moves in the wake from shutdown, over the rail's
* rise. It holds the cells' power-up charge too, so the capacitance and the
* C dV/dt taken from it are upper bounds.
meas tran q_wake integ i(vvddc) from=$&wake_from to=$&wake_to
meas tran vcell_before find v(xdut.xcore.vcell) at=$&wake_from
meas tran vcell_after find v(xdut.xcore.vcell) at=$&wake_to
meas tran vcell_retention_start find v(xdut.xcore.vcell) at=$&retention_from
meas tran vcell_retention_end find v(xdut.xcore.vcell) at=$&retention_to
meas tran vcell_shutdown_start find v(xdut.xcore.vcell) at=$&shutdown_from
meas tran vcell_shutdown_end find v(xdut.xcore.vcell) at=$&shutdown_to
let vcell_cap_pf = 1e12 * (-q_wake) / (vcell_after - vcell_before)
let cdvdt_na = 1e9 * 1e-12 * vcell_cap_pf * (vcell_retention_end - vcell_retention_start) / (retention_to - retention_from)
let shutdown_cdvdt_na = 1e9 * 1e-12 * vcell_cap_pf * (vcell_shutdown_end - vcell_shutdown_start) / (shutdown_to - shutdown_from)
let shutdown_vcell_v = vcell_shutdown_end
print vcell_cap_pf cdvdt_na shutdown_cdvdt_na shutdown_vcell_v

* WAVEFORMS FOR THE RAIL CHECK
let vcell = v(xdut.xcore.vcell)
let vperi = v(xdut.xcore.vperi)
let index = 0
while index < 16
  let bl{$&index} = v(xdut.xcore.bl{$&index})
  let blb{$&index} = v(xdut.xcore.blb{$&index})
  let index = index + 1
end
wrdata waves.dat vcell vperi
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
shell cp $ROOT/benches/stimulus/sleep.json schedule.json

let points = length(time)
echo "sleep: whole macro (array and header as signoff supplies them), sequencer as kit cells, one source a domain, asleep from the operating point, then shut down and woken, $&points time points"
.endc
.end

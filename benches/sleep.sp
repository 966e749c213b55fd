devnap sleep: supply current asleep on the clamp and shut down, clock stopped

.include $ROOT/cells/devnap.spice
.include $ROOT/build/devnap_sequencer.spice
.include $ROOT/benches/host.inc
.include $ROOT/benches/stimulus/sleep.inc
.include $ROOT/benches/sleep_macro.inc

* The run starts from the operating point of the sleeping macro holding the
* checkerboard, so the retention window opens on settled rails. It ends with the
* shutdown window, 10 ns past it so that its last measure finds a point; the wake
* from shutdown is a deck of its own.
.csparam t_stop={t_shutdown_to + 10n}
.tran 50p {t_shutdown_to + 10n} 0 2u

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

* RAIL DRIFT
* VCELL's slope over each window. The shutdown wake deck gives the rail's
* capacitance, which turns it into a C dV/dt.
meas tran vcell_retention_start find v(xdut.xcore.vcell) at=$&retention_from
meas tran vcell_retention_end find v(xdut.xcore.vcell) at=$&retention_to
meas tran vcell_shutdown_start find v(xdut.xcore.vcell) at=$&shutdown_from
meas tran vcell_shutdown_end find v(xdut.xcore.vcell) at=$&shutdown_to
let retention_slope_mv_us = 1e-3 * (vcell_retention_end - vcell_retention_start) / (retention_to - retention_from)
let shutdown_slope_mv_us = 1e-3 * (vcell_shutdown_end - vcell_shutdown_start) / (shutdown_to - shutdown_from)
let shutdown_vcell_v = vcell_shutdown_end
let shutdown_drift_mv = 1e3 * abs(vcell_shutdown_end - vcell_shutdown_start)
print retention_slope_mv_us shutdown_slope_mv_us shutdown_vcell_v shutdown_drift_mv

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
echo "sleep: whole macro (array and header as signoff supplies them), sequencer as kit cells, one source a domain, asleep from the operating point, then shut down, $&points time points"
.endc
.end

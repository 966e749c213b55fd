devnap shutdown wake: the sleep deck's sleep and shutdown, then the wake from shutdown

.include $ROOT/cells/devnap.spice
.include $ROOT/build/devnap_sequencer.spice
.include $ROOT/benches/host.inc
.include $ROOT/benches/stimulus/sleep.inc
.include $ROOT/benches/sleep_macro.inc

.csparam t_stop={t_end}
.tran 50p {t_end} 0 2u

.control
set wr_singlescale
set wr_vecnames
run

* RUN LENGTH
* A run that stopped early prints no figure from the windows it never reached.
let finish = time[length(time) - 1]
if finish < t_stop - 1e-12
  echo "shutdown_wake: the run stopped at $&finish s, before its end at $&t_stop s"
  quit 1
end

* WAKE FROM SHUTDOWN
* The peak of all four sources together, from SLEEP release to the first access.
let idd_total = -(i(vvdd) + i(vvddc) + i(vvddp) + i(vvseq))
meas tran inrush max idd_total from=$&wake_from to=$&wake_to
let shutdown_inrush_ma = 1e3 * inrush
print shutdown_inrush_ma

* RAIL CAPACITANCE
* The charge that the cell feed moves in the wake from shutdown, over the rail's
* rise. It holds the cells' power-up charge too, so the capacitance is an upper
* bound.
meas tran q_wake integ i(vvddc) from=$&wake_from to=$&wake_to
meas tran vcell_before find v(xdut.xcore.vcell) at=$&wake_from
meas tran vcell_after find v(xdut.xcore.vcell) at=$&wake_to
let vcell_cap_pf = 1e12 * (-q_wake) / (vcell_after - vcell_before)
print vcell_before vcell_after vcell_cap_pf

let points = length(time)
echo "shutdown_wake: whole macro as in the sleep deck, asleep from the operating point, shut down and woken, $&points time points"
.endc
.end

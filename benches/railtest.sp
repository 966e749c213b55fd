devnap rail test: the sleeping checkerboard held through VCELL_TEST at 0.5 V, then at 50 mV

.include $ROOT/cells/devnap_header.spice
.include $ROOT/cells/devnap_array.spice
.include $ROOT/cells/devnap_bitcell.spice
.include $ROOT/cells/devnap_column.spice
.include $ROOT/cells/devnap_rowdec.spice
.include $ROOT/benches/railtest.inc
.include $ROOT/benches/railtest_checkerboard.ic

* TIMING
* TEST_EN rises at t_test. Each hold starts with a ramp from VDD to its level and
* ends with a ramp back, and the cells are read at VDD, settle after it. At 0.5 V
* every storage node follows the rail within a 1 us ramp, so the 5 us edges of the
* drv bench would only add time points. At 50 mV the high storage nodes float
* above the rail: after a 5 us hold the weakest cell still held 85 mV at tt and
* 244 mV at ss and every cell came back with its bit, so that hold lasts 300 us,
* long enough for cells to lose their bits at every corner. The rise from 50 mV
* takes 5 us: with 1 us the run at tt stopped with 'timestep too small' as the rail
* passed the floating high storage nodes.
.param t_test=0.2u ramp=1u hold=5u hold1=300u settle=0.5u rise1=5u
.param level0=0.5 level1=0.05
.param t_down0=0.5u
.param t_check0={t_down0 + 2*ramp + hold + settle}
.param t_down1={t_check0}
.param t_check1={t_down1 + ramp + hold1 + rise1 + settle}
.csparam t_test={t_test} t_check0={t_check0} t_check1={t_check1} level0={level0} level1={level1}
.csparam hold0_from={t_down0 + ramp} hold0_to={t_down0 + ramp + hold}
.csparam hold1_from={t_down1 + ramp} hold1_to={t_down1 + ramp + hold1}

* TEST_EN
* The sequencer raises CUT and TEST together while HDR_EN is low.
vcut cut_source 0 pwl(0 0 {t_test} 0 {t_test + 0.1n} {vdd})
vtest test_source 0 pwl(0 0 {t_test} 0 {t_test + 0.1n} {vdd})

* TESTER CHANNEL
vtester tester 0 pwl(0 {vdd} {t_down0} {vdd}
+ {t_down0 + ramp} {level0} {t_down0 + ramp + hold} {level0} {t_down0 + 2*ramp + hold} {vdd}
+ {t_down1} {vdd} {t_down1 + ramp} {level1} {t_down1 + ramp + hold1} {level1} {t_down1 + ramp + hold1 + rise1} {vdd}
+ )

* SHUNT
* The configuration's rshunt of 1e12 puts 1 pS on every node, which at -20 C is as
* large as the leakage that holds a floating storage node. With it the screen at
* ss stopped with 'timestep too small' as the rail rose from 0.15 V. At 1e16 the
* shunt is out of the way and every run here finishes.
.option rshunt=1e16

* The run starts from the operating point of the sleeping array on the clamp.
* TMAX is 0.5 us at reltol 2.5e-4. At the default reltol the rise from 50 mV
* stopped with 'timestep too small' at tt or ss, with TMAX 0.1 us and 0.5 us alike.
.option reltol=2.5e-4
.tran 1n {t_check1 + 0.1u} 0 0.5u

.control
save v(vcell) v(vcell_test) v(pd) v(wl0) v(bl0)
let row = 0
while row < 16
  let column = 0
  while column < 16
    save v(xarray.xcell_{$&row}_{$&column}_q) v(xarray.xcell_{$&row}_{$&column}_qb)
    let column = column + 1
  end
  let row = row + 1
end
run

* A run that stopped early prints no figure.
let points = length(time)
let finish = time[points - 1]
if finish lt t_check1
  echo "railtest: error, the run ended at $&finish s, before the last check"
  quit 1
end

* CLAMP LEVEL
* VCELL just before TEST_EN rises, which is the operating point's clamp level.
let before = t_test - 1n
meas tran clamp_v find v(vcell) at=$&before > /dev/null

* PORT GAP IN THE 0.5 V HOLD
let gap = abs(v(vcell) - v(vcell_test))
meas tran gap_max max gap from=$&hold0_from to=$&hold0_to > /dev/null
let port_gap_mv = 1e3 * gap_max

* RAIL IN THE 50 MV HOLD
* VCELL's highest level there. The gap itself is a few uV, under the solver's
* voltage tolerance, so the level is printed instead.
meas tran floor_max max v(vcell) from=$&hold1_from to=$&hold1_to > /dev/null
let floor_vcell_mv = 1e3 * floor_max
print clamp_v port_gap_mv floor_vcell_mv

* STORAGE NODES
* q - qb of every cell at the end of each hold and at its check. A failed measure
* would keep the last value, so each starts from 99 V, which benches/railtest.py
* refuses.
echo "check level_v pattern" > checks.dat
echo "0 $&level0 checkerboard" >> checks.dat
echo "1 $&level1 checkerboard" >> checks.dat
echo "check row column q_minus_qb" > cells.dat
echo "check row column q_minus_qb" > holds.dat
let check = 0
while check < 2
  if check eq 0
    let at = t_check0
    let held_end = hold0_to
  else
    let at = t_check1
    let held_end = hold1_to
  end
  let row = 0
  while row < 16
    let column = 0
    while column < 16
      let stored = v(xarray.xcell_{$&row}_{$&column}_q) - v(xarray.xcell_{$&row}_{$&column}_qb)
      let split = 99
      meas tran split find stored at=$&held_end > /dev/null
      echo "$&check $&row $&column $&split" >> holds.dat
      let held = 99
      meas tran held find stored at=$&at > /dev/null
      echo "$&check $&row $&column $&held" >> cells.dat
      let column = column + 1
    end
    let row = row + 1
  end
  let check = check + 1
end

echo "railtest: header and array as signoff supplies them, eight schematic columns and sixteen wordline drivers' last stages, asleep; TEST_EN at 0.2 us, holds at 0.5 V and 50 mV, $&points time points to $&finish s"
rusage time
.endc
.end

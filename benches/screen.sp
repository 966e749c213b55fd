devnap rail-test screen: VCELL_TEST stepped down from 0.5 V in 25 mV steps until a cell is lost

.include $ROOT/cells/devnap_header.spice
.include $ROOT/cells/devnap_array.spice
.include $ROOT/cells/devnap_bitcell.spice
.include $ROOT/cells/devnap_column.spice
.include $ROOT/cells/devnap_rowdec.spice
.include $ROOT/benches/railtest.inc

* PATTERN
* inverse comes from signoff (--at inverse=0,1).
.if (inverse == 1)
.include $ROOT/benches/railtest_inverse.ic
.else
.include $ROOT/benches/railtest_checkerboard.ic
.endif

* STAIRCASE
* Level k is top - k * step. Each level is reached by a 1 us ramp from VDD, held
* for 5 us and left by a 5 us ramp back, and the cells are read at VDD, settle
* after the ramp ends. The rise keeps the 5 us edge of the drv bench because a
* faster rise flipped cells there at the cold corner, and at 1 us the rail-test
* run stopped with 'timestep too small' on the rise from 50 mV.
.param t_test=0.2u fall=1u rise=5u hold=5u settle=0.5u t_first=0.5u
.param top=0.5 step=25m levels=17
.param period={fall + hold + rise + settle}
.csparam t_first={t_first} fall={fall} rise={rise} hold={hold} settle={settle} period={period}
.csparam top={top} step={step} levels={levels} pattern={inverse} vdd_run={vdd}

* TEST_EN
vcut cut_source 0 pwl(0 0 {t_test} 0 {t_test + 0.1n} {vdd})
vtest test_source 0 pwl(0 0 {t_test} 0 {t_test + 0.1n} {vdd})

* TESTER CHANNEL
* The pulse is 1 while the channel sits at the level of its period. The level
* counter only moves while the pulse is 0, so the channel stays continuous.
vdepth depth 0 pulse(0 1 {t_first} {fall} {rise} {hold} {period})
btester tester 0 v = {vdd} - v(depth) * ({vdd} - {top} + {step} * floor((time - {t_first}) / {period}))

* SHUNT
* The configuration's rshunt of 1e12 puts 1 pS on every node, which at -20 C is as
* large as the leakage that holds a floating storage node. With it the screen at
* ss stopped with 'timestep too small' as the rail rose from 0.15 V. At 1e16 the
* shunt is out of the way and every run here finishes.
.option rshunt=1e16

* LEAKAGE TOLERANCES
* As in the drv bench: a floating storage node at -20 C is held by femtoamperes and
* carries about 0.1 fC, below the default ABSTOL and CHGTOL, and with them every run at
* ss stopped with 'timestep too small' as the rail rose from its lowest levels.
.option abstol=1e-15 chgtol=1e-18

* TMAX is 0.1 us, as in the rail-test bench. With 1 us a cell that rose from a
* low level was stepped across its regeneration and left at its metastable point.
.param tmax=0.1u
.tran 1n {t_first + levels*period + 0.1u} 0 {tmax}

.control
save v(vcell) v(vcell_test)
let row = 0
while row < 16
  let column = 0
  while column < 16
    save v(xarray.xcell_{$&row}_{$&column}_q) v(xarray.xcell_{$&row}_{$&column}_qb)
    let column = column + 1
  end
  let row = row + 1
end

if pattern eq 1
  set written = inverse
else
  set written = checkerboard
end
echo "check level_v pattern" > checks.dat
echo "check row column q_minus_qb" > cells.dat
echo "check row column q_minus_qb" > holds.dat

* STAIRCASE WITH AN EARLY END
* The run pauses at each check, and q - qb of every cell is taken at the end of the
* hold and at the check. Once a level has lost a cell, the levels below it cannot
* change the lowest passing level, so the run ends there. A cell counts as held
* with more than half of VDD across it the right way, as in benches/railtest.py.
let check = 0
let lost = 0
while check < levels
  let at = t_first + check * period + fall + hold + rise + settle
  let held_end = t_first + check * period + fall + hold
  stop when time > $&at
  if check eq 0
    run
  else
    resume
  end
  delete all
  let reached = time[length(time) - 1]
  if reached lt at
    echo "screen: error, the run ended at $&reached s, before check $&check"
    quit 1
  end

  let level = top - check * step
  echo "$&check $&level $written" >> checks.dat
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
      let bit = row + column + pattern
      let sign = 2 * (bit - 2 * floor(bit / 2)) - 1
      if sign * held le 0.5 * vdd_run
        let lost = lost + 1
      end
      let column = column + 1
    end
    let row = row + 1
  end
  let check = check + 1
  if lost gt 0
    break
  end
end

let points = length(time)
let finish = time[points - 1]
echo "screen: header and array as signoff supplies them, eight schematic columns and sixteen wordline drivers' last stages, asleep; $written, $&check levels from 0.5 V, $&points time points to $&finish s"
rusage time
.endc
.end

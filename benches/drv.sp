devnap data-retention voltage, 16 cells storing 0 and 16 storing 1

.include $ROOT/cells/devnap_bitcell.spice

* STEP TIMING
* Rail edges of 5 us are used because faster ones flipped cells at the cold corner:
* at ss the worst level fell from 0.38 V with 0.2 us edges to 0.29 V with 5 us edges.
.param step=10m ramp=5u hold=200u
.param period={hold + 2*ramp + 2u}

* BIAS
* Wordlines are held low, as in sleep. Bitlines are held at vdd, while the
* sleeping macro pulls them to vss (signoff/pending, drv_bitline_bias).
vwl wl 0 0
vbl bl 0 {vdd}

* CELL RAIL
* Each period takes the rail down by one more step, holds it, and returns it to
* vdd for 1 us before the next period starts, where the data is checked. The
* level counter only moves while the pulse is low, so the rail stays continuous.
vpulse pulse 0 pulse(0 {step} 1u {ramp} {ramp} {hold} {period})
brail raw 0 v = {vdd} - v(pulse) * (floor(time / {period}) + 1)

* The RC of 1 us rounds the corners of the rail. With sharp corners, runs at fs
* stopped with a time step too small where the rail began to rise from 0.13 V.
rfilter raw source 1k
cfilter source 0 1n

* CELLS
* Cells 0 to 15 are written with 0 (q low) and cells 16 to 31 with 1. Every
* cell has its own 2 kOhm feed: with all 32 cells on one resistive node the
* run stopped with a time step too small when the rail rose from near 0.2 V.
rrail0 source vcell0 2k
xc0 bl bl wl vcell0 0 devnap_bitcell
rrail1 source vcell1 2k
xc1 bl bl wl vcell1 0 devnap_bitcell
rrail2 source vcell2 2k
xc2 bl bl wl vcell2 0 devnap_bitcell
rrail3 source vcell3 2k
xc3 bl bl wl vcell3 0 devnap_bitcell
rrail4 source vcell4 2k
xc4 bl bl wl vcell4 0 devnap_bitcell
rrail5 source vcell5 2k
xc5 bl bl wl vcell5 0 devnap_bitcell
rrail6 source vcell6 2k
xc6 bl bl wl vcell6 0 devnap_bitcell
rrail7 source vcell7 2k
xc7 bl bl wl vcell7 0 devnap_bitcell
rrail8 source vcell8 2k
xc8 bl bl wl vcell8 0 devnap_bitcell
rrail9 source vcell9 2k
xc9 bl bl wl vcell9 0 devnap_bitcell
rrail10 source vcell10 2k
xc10 bl bl wl vcell10 0 devnap_bitcell
rrail11 source vcell11 2k
xc11 bl bl wl vcell11 0 devnap_bitcell
rrail12 source vcell12 2k
xc12 bl bl wl vcell12 0 devnap_bitcell
rrail13 source vcell13 2k
xc13 bl bl wl vcell13 0 devnap_bitcell
rrail14 source vcell14 2k
xc14 bl bl wl vcell14 0 devnap_bitcell
rrail15 source vcell15 2k
xc15 bl bl wl vcell15 0 devnap_bitcell
rrail16 source vcell16 2k
xc16 bl bl wl vcell16 0 devnap_bitcell
rrail17 source vcell17 2k
xc17 bl bl wl vcell17 0 devnap_bitcell
rrail18 source vcell18 2k
xc18 bl bl wl vcell18 0 devnap_bitcell
rrail19 source vcell19 2k
xc19 bl bl wl vcell19 0 devnap_bitcell
rrail20 source vcell20 2k
xc20 bl bl wl vcell20 0 devnap_bitcell
rrail21 source vcell21 2k
xc21 bl bl wl vcell21 0 devnap_bitcell
rrail22 source vcell22 2k
xc22 bl bl wl vcell22 0 devnap_bitcell
rrail23 source vcell23 2k
xc23 bl bl wl vcell23 0 devnap_bitcell
rrail24 source vcell24 2k
xc24 bl bl wl vcell24 0 devnap_bitcell
rrail25 source vcell25 2k
xc25 bl bl wl vcell25 0 devnap_bitcell
rrail26 source vcell26 2k
xc26 bl bl wl vcell26 0 devnap_bitcell
rrail27 source vcell27 2k
xc27 bl bl wl vcell27 0 devnap_bitcell
rrail28 source vcell28 2k
xc28 bl bl wl vcell28 0 devnap_bitcell
rrail29 source vcell29 2k
xc29 bl bl wl vcell29 0 devnap_bitcell
rrail30 source vcell30 2k
xc30 bl bl wl vcell30 0 devnap_bitcell
rrail31 source vcell31 2k
xc31 bl bl wl vcell31 0 devnap_bitcell

.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xc16.q)={vdd} v(xc16.qb)=0
.ic v(xc17.q)={vdd} v(xc17.qb)=0
.ic v(xc18.q)={vdd} v(xc18.qb)=0
.ic v(xc19.q)={vdd} v(xc19.qb)=0
.ic v(xc20.q)={vdd} v(xc20.qb)=0
.ic v(xc21.q)={vdd} v(xc21.qb)=0
.ic v(xc22.q)={vdd} v(xc22.qb)=0
.ic v(xc23.q)={vdd} v(xc23.qb)=0
.ic v(xc24.q)={vdd} v(xc24.qb)=0
.ic v(xc25.q)={vdd} v(xc25.qb)=0
.ic v(xc26.q)={vdd} v(xc26.qb)=0
.ic v(xc27.q)={vdd} v(xc27.qb)=0
.ic v(xc28.q)={vdd} v(xc28.qb)=0
.ic v(xc29.q)={vdd} v(xc29.qb)=0
.ic v(xc30.q)={vdd} v(xc30.qb)=0
.ic v(xc31.q)={vdd} v(xc31.qb)=0

* default tolerance, as the rail staircase was validated with it
.option reltol=1e-3

* LEAKAGE TOLERANCES
* ABSTOL and CHGTOL are set below the current and charge of a storage node. On a
* 0.25 V rail at -20 C a node is held by femtoamperes and carries about 0.1 fC,
* which the defaults (1 pA, 10 fC) let the solver ignore. Storage nodes then
* drifted, cells lost data that they keep, and runs at ss and sf stopped with
* 'timestep too small' as the rail rose again. Tighter values give the same levels.
.option abstol=1e-15 chgtol=1e-18

* SHUNT
* With those tolerances the configuration's 1 pS on every node is no longer hidden.
* On a 0.17 V rail at ss and -20 C it draws 170 fA from a high node, while the
* pull-up passes about 50 fA at a 10 mV drop, and one run at ss still stopped as
* the rail rose from there. At 1e16 the shunt is out of the way.
.option rshunt=1e16

* The crossings configuration keeps the simulator's trapezoidal default, under which
* one run at ss with bcs passives still stopped the same way, so Gear is set here.
.option method=gear

.control
let rail = @vbl[dc]
let timing = @vpulse[pulse]
let period = timing[6]
let step = timing[1]
* The lowest level is 0.12 V. Runs that went on below it sometimes stopped with a
* time step too small as the rail rose again. A cell that keeps its data at every
* level is reported at 0.12 V.
let levels = floor((rail - 0.12) / step + 1e-6)
let tstop = levels * period + 0.5u
let finish = 0
let q0_split_mv = 0
let q1_split_mv = 0
save v(xc0.q) v(xc0.qb)
save v(xc1.q) v(xc1.qb)
save v(xc2.q) v(xc2.qb)
save v(xc3.q) v(xc3.qb)
save v(xc4.q) v(xc4.qb)
save v(xc5.q) v(xc5.qb)
save v(xc6.q) v(xc6.qb)
save v(xc7.q) v(xc7.qb)
save v(xc8.q) v(xc8.qb)
save v(xc9.q) v(xc9.qb)
save v(xc10.q) v(xc10.qb)
save v(xc11.q) v(xc11.qb)
save v(xc12.q) v(xc12.qb)
save v(xc13.q) v(xc13.qb)
save v(xc14.q) v(xc14.qb)
save v(xc15.q) v(xc15.qb)
save v(xc16.q) v(xc16.qb)
save v(xc17.q) v(xc17.qb)
save v(xc18.q) v(xc18.qb)
save v(xc19.q) v(xc19.qb)
save v(xc20.q) v(xc20.qb)
save v(xc21.q) v(xc21.qb)
save v(xc22.q) v(xc22.qb)
save v(xc23.q) v(xc23.qb)
save v(xc24.q) v(xc24.qb)
save v(xc25.q) v(xc25.qb)
save v(xc26.q) v(xc26.qb)
save v(xc27.q) v(xc27.qb)
save v(xc28.q) v(xc28.qb)
save v(xc29.q) v(xc29.qb)
save v(xc30.q) v(xc30.qb)
save v(xc31.q) v(xc31.qb)
tran $&period $&tstop 0 10u
let const.finish = time[length(time) - 1]

* SPLIT ON THE LOWEST LEVEL
* The smallest q - qb of the right sign, at the end of the hold on the lowest
* level. At the cold corners every cell keeps its data there, so the level alone
* does not show the mismatch of a sample.
let low_end = (levels - 1) * period + timing[2] + timing[3] + timing[5]
let gap = abs(time - low_end)
let at_low = gap eq vecmin(gap)
let q0_split = 1
let q1_split = 1
let cell = 0
while cell lt 32
  set number = $&cell
  let held = mean(at_low * (v(xc{$number}.q) - v(xc{$number}.qb))) / mean(at_low)
  if cell lt 16
    if -held lt q0_split
      let q0_split = -held
    end
  else
    if held lt q1_split
      let q1_split = held
    end
  end
  let cell = cell + 1
end
let const.q0_split_mv = 1000 * q0_split
let const.q1_split_mv = 1000 * q1_split
unlet low_end gap at_low q0_split q1_split held cell

* DATA CHECK
* Sample k of the linearized run is the check at full rail after level k. A
* cell keeps its data down to one step above its first failing level.
linearize
let index = vector(length(time))
let weight = (levels + 1 - index) * (index gt 0)
let retention = vector(32)
let cell = 0
while cell lt 32
  set number = $&cell
  let split = v(xc{$number}.q) - v(xc{$number}.qb)
  if cell lt 16
    let lost = split gt 0
  else
    let lost = split lt 0
  end
  let first = levels + 1 - vecmax(lost * weight)
  let retention[cell] = rail - (first - 1) * step
  let cell = cell + 1
end

let kept0 = retention[0,15]
let kept1 = retention[16,31]
let q0_v = vecmax(kept0)
let q1_v = vecmax(kept1)
let worst0 = 0
let worst1 = 16
let cell = 15
while cell ge 0
  if kept0[cell] eq q0_v
    let worst0 = cell
  end
  if kept1[cell] eq q1_v
    let worst1 = cell + 16
  end
  let cell = cell - 1
end

echo drv: 32 cells from $&rail V down in $&levels steps of 10 mV with wordlines at 0 and bitlines at vdd

* A run that stopped early, or checks off the period grid, would compare the
* wrong samples, so no figure is printed then and the run fails.
let samples = length(time)
let last = time[samples - 1]
if finish ge tstop - 1n and samples eq levels + 1 and abs(last - levels * period) lt 1n
  echo drv: cells 0 to 15 storing 0 keep data down to (V) $&kept0
  echo drv: cells 16 to 31 storing 1 keep data down to (V) $&kept1
  echo drv: worst cell storing 0 is cell $&worst0 and storing 1 is cell $&worst1
  print q0_v q1_v
  print q0_split_mv q1_split_mv
else
  echo drv: error the run ended at $&finish s or its checks are off the period grid
end
.endc

.end

devnap sense amplifier input offset and resolution, one column and its sense amplifier

.param dv=0.1

* SUPPLIES
vvdd vdd 0 {vdd}
vvperi vperi 0 {vdd}

* BITLINE SPLIT
* The sources follow the precharge level until precharge ends, then pull one bitline
* down by the split through 2 kOhm. The sense inputs reach all but 2% of the split by
* sense enable (split_mv), and the bitline still takes the latch's kickback on its own
* capacitance. dv > 0 lowers BLB, which reads as 1.
vbls bls 0 pwl(0 {vdd} 0.5n {vdd} 0.8n {vdd-max(-dv,0)})
vblbs blbs 0 pwl(0 {vdd} 0.5n {vdd} 0.8n {vdd-max(dv,0)})
rbl bls bl0 2k
rblb blbs blb0 2k

* BITLINE LOAD
* 14.9 fF of drawn bitline from the array's extraction and 16 access-device drains
cbl0 bl0 0 18f
cblb0 blb0 0 18f
cbl1 bl1 0 18f
cblb1 blb1 0 18f

* CONTROL
* Column 0 is read, column 1 and the write path stay idle. The mux closes 0.25 ns after
* sense enable, while the latch resolves, as the control block closes it a few gates after SAE.
vpre pre_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
vrsel rsel_in 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2.25n 0 2.3n {vdd})
vsae sae_in 0 pwl(0 0 2n 0 2.05n {vdd})
xbpre pre_n pre_in vperi 0 sg13g2_buf_1
xbrsel rsel0_n rsel_in vperi 0 sg13g2_buf_1
xbsae sae sae_in vperi 0 sg13g2_buf_1
vrsel1 rsel1_n 0 {vdd}
vidle idle 0 0

* ISO clears the output latch at the start, so a read of 1 shows as a DOUT edge.
viso iso 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)

* COLUMN AND SENSE AMPLIFIER
xcol bl0 blb0 bl1 blb1 sain sainb pre_n rsel0_n rsel1_n idle idle idle idle idle vperi 0 devnap_column
xsa sain sainb sae iso dout vperi vdd 0 devnap_senseamp
xload dout_n dout vdd 0 sg13g2_inv_1

* The offset search resolves fractions of a millivolt, so it keeps the default
* tolerance rather than the macro benches' looser one.
.option noinit reltol=1e-3
.save v(vperi) v(sae) v(dout) v(sain) v(sainb) v(xsa.set_n) v(xsa.reset_n)

.control
* Every tran opens a new plot, so the search state is kept in shell variables. Each run
* goes on 4 ns past sense enable because a split within microvolts of the offset holds
* the latch near its midpoint for well over a nanosecond at ss and cold.
set lo = -0.1
set hi = 0.1

* DECISION AT BOTH ENDS
* A read that does not resolve, or whose DOUT disagrees with the latch, stops the
* figures with an error line.
alterparam dv = 0.1
reset
tran 20p 6n
let half = v(vperi)[0]/2
let last = length(time)-1
meas tran sae_rise when v(sae)=$&half rise=1
meas tran dout_rise when v(dout)=$&half rise=1
let split = v(sain) - v(sainb)
meas tran split_at_sae find split at=sae_rise
let resolve_ns = (dout_rise - sae_rise)*1e9
let split_mv = split_at_sae*1e3
let latch = v(xsa.set_n)[last] - v(xsa.reset_n)[last]
if abs(latch) lt half
  echo ERROR: sa_offset: the latch did not resolve at +100 mV
end
if latch gt 0
  echo ERROR: sa_offset: a +100 mV split read as 0, the offset is beyond the search
end
if v(dout)[last] lt half
  echo ERROR: sa_offset: DOUT stayed low after a read of 1
end
print resolve_ns split_mv

alterparam dv = -0.1
reset
tran 20p 6n
let half = v(vperi)[0]/2
let last = length(time)-1
let latch = v(xsa.set_n)[last] - v(xsa.reset_n)[last]
if abs(latch) lt half
  echo ERROR: sa_offset: the latch did not resolve at -100 mV
end
if latch lt 0
  echo ERROR: sa_offset: a -100 mV split read as 1, the offset is beyond the search
end
if v(dout)[last] gt half
  echo ERROR: sa_offset: DOUT went high after a read of 0
end

* BISECTION
* 12 steps leave a bracket of 0.05 mV.
repeat 12
  let mid = ($lo + $hi)/2
  alterparam dv = $&mid
  reset
  tran 20p 6n
  let mid = ($lo + $hi)/2
  let half = v(vperi)[0]/2
  let last = length(time)-1
  let latch = v(xsa.set_n)[last] - v(xsa.reset_n)[last]
  let one = latch lt 0
  let high = v(dout)[last] gt half
  if abs(latch) lt half
    echo ERROR: sa_offset: the latch did not resolve at $&mid V
  end
  if one ne high
    echo ERROR: sa_offset: DOUT disagrees with the latch at $&mid V
  end
  echo sa_offset: split $&mid V read as $&one
  if one
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end

let offset_mv = ($lo + $hi)/2*1e3
print offset_mv
.endc

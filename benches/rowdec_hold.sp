devnap row driver hold level: VPERI that keeps every wordline low once ISO falls

.include $ROOT/cells/devnap_rowdec.spice

* SUPPLIES
* VCELL is already back at VDD when ISO falls; VPERI is the rail being swept.
vvcell vcell 0 {vdd}
vvperi vperi 0 0
vhost vdd_host 0 {vdd}

* INPUTS
* ISO low, as after a wake. The latched address and the wordline pulse come from
* the control block's kit cells on VPERI, so they collapse with it; with the pulse
* low every row is unselected, whatever the latches hold.
xiso iso iso_n vdd_host 0 sg13g2_inv_4
viso_n iso_n 0 {vdd}
vlow low 0 0
xa1 a1 low vperi 0 sg13g2_buf_1
xa2 a2 low vperi 0 sg13g2_buf_1
xa3 a3 low vperi 0 sg13g2_buf_1
xa4 a4 low vperi 0 sg13g2_buf_1
xwlp wlp low vperi 0 sg13g2_buf_4

xdut a1 a2 a3 a4 wlp iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vperi vcell 0 devnap_rowdec

.dc vvperi 0 {vdd} 2m

.control
run

* HIGHEST WORDLINE
* Every wordline is unselected, so each follows its own first stage alone.
let highest = v(wl0)
let index = 1
while index < 16
  let wordline = v(wl{$&index})
  let highest = highest * (highest ge wordline) + wordline * (wordline gt highest)
  let index = index + 1
end

* HOLD LEVEL
* The lowest VPERI above which no wordline rises past 100 mV, the wordline
* glitch limit of the march. The sweep runs upward, so the last crossing counts.
let supply = v(vcell)[0]
let peak = vecmax(highest)
if peak < 0.1
  echo "rowdec_hold: every wordline stays under 100 mV at VPERI = 0, no crossing to measure"
  quit 1
end
meas dc hold_v when highest=0.1 fall=last
let hold_pct = 100 * hold_v / supply
let last = highest[length(highest) - 1]
print hold_v hold_pct
let wl_at_vdd_mv = 1e3 * last
print wl_at_vdd_mv

let points = length(highest)
echo "rowdec_hold: schematic row decoder, DC sweep of VPERI in 2 mV steps, $&points points"
.endc
.end

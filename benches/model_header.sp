devnap model bench, header: on-conductance of the VCELL segments, on-resistance of the VPERI switches and pull-down

* model/bench.py puts the corner's models and the extracted header in place of
* $HEADER and $NETLIST.
.include $HEADER
.include $NETLIST

* SUPPLIES AND RAILS
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvcell vcell 0 {vdd}
vvperi vperi 0 0
vhdr_en hdr_en 0 0

xdut hdr_en 0 0 vdd vddc vddp vcell vperi pd 0 0 devnap_header

* GATE OVERRIDES
* Each segment gate is held by a source on the extracted net, so the gates can be
* turned on apart from HDR_EN. At VDD a source agrees with its driver in sleep.
vgate1 xdut.gate1 0 {vdd}
vgate2 xdut.gate2 0 {vdd}
vgate3 xdut.gate3 0 {vdd}
vgate4 xdut.gate4 0 {vdd}

* Every op makes a new plot, so what one op measures for the next is kept in a
* variable, and the levels are csparams, which every plot sees.
.csparam vdd_level={vdd}
.csparam drop={0.1*vdd}
.csparam rail={0.9*vdd}

.control

* VCELL SEGMENTS
* Every segment gate low at once, 10% of VDD across the header. The cell feed's
* current, less the clamp and off-state current with every gate high, gives the
* segments' summed conductance, which model/bench.py divides by their drawn width.
alter vvcell dc = $&rail
op
let feed = -i(vvddc)
set off_cell = $&feed
foreach index 1 2 3 4
  alter vgate$index dc = 0
end
op
let conductance = 1e6*(-i(vvddc) - $off_cell)/drop
echo "g_segments_us = $&conductance"
foreach index 1 2 3 4
  alter vgate$index dc = $&vdd_level
end

* VPERI SWITCHES
* The small switch is on gate 1 and the wide one on gate 3. HDR_EN stays low, so
* the pull-down is on as well and its current is taken apart first.
alter vvperi dc = $&rail
op
let feed = -i(vvddp)
set off_peri = $&feed
alter vgate1 dc = 0
op
let resistance = drop/(-i(vvddp) - $off_peri)
echo "r_peri1_ohm = $&resistance"
alter vgate1 dc = $&vdd_level
alter vgate3 dc = 0
op
let resistance = drop/(-i(vvddp) - $off_peri)
echo "r_peri2_ohm = $&resistance"
alter vgate3 dc = $&vdd_level

* SLEEP PULL-DOWN
alter vvperi dc = $&drop
op
let resistance = drop/(-i(vvperi) - i(vvddp))
echo "r_pull_down_ohm = $&resistance"
echo "model header: extracted header, gates held by sources"
.endc
.end

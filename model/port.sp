devnap model bench, port: on-resistance of the VCELL_TEST switch in rail test

* model/bench.py puts the corner's models and the extracted header in place of
* $HEADER and $NETLIST.
.include $HEADER
.include $NETLIST

* SUPPLIES AND RAILS
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvperi vperi 0 0
vport vcell_test 0 0.5
iload vcell 0 0

* RAIL TEST
* HDR_EN low with CUT and TEST high, as the sequencer drives them.
vhdr_en hdr_en 0 0
vcut cut 0 {vdd}
vtest test 0 {vdd}

xdut hdr_en cut test vdd vddc vddp vcell vperi pd vcell_test 0 devnap_header

* The off segments leak into VCELL, so the resistance is taken from the change in
* VCELL between no load and a 1 uA load, above the array's leakage at the fast
* corner, rather than from a single drop.
.csparam vdd_level={vdd}
.csparam load=1e-6

.control
let top = vdd_level
set top_level = $&top
let index = 0
foreach level 0.1 0.5 $top_level
  alter vport dc = $level
  alter iload dc = 0
  op
  let open = v(vcell)
  set open_v = $&open
  alter iload dc = $&load
  op
  let resistance = ($open_v - v(vcell))/load
  echo "r_port{$&index}_ohm = $&resistance"
  let index = index + 1
end
echo "model port: extracted header, port levels 0.1 V, 0.5 V and VDD"
.endc
.end

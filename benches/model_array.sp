devnap model bench, array and header on VCELL: clamp and array current against VCELL, rail charge, gate delays

* model/bench.py puts the corner's models and the extracted array and header in
* place of $HEADER and $NETLIST, and writes the checkerboard's cell conditions
* into the run folder ($RUN).
.include $HEADER
.include $NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/devnap_rowdec.spice
.include $RUN/cells.ic

* SUPPLIES
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvperi vperi 0 0

* VCELL
* Ten 20 ns steps from VDD down to 55% of VDD for the clamp and leakage currents,
* then a 2 ns ramp from 75% of VDD back to VDD for the rail's charge. The steps
* go down, so that every cell keeps the data that it holds at the operating point.
vvcell vcell 0 pwl(
+ 0 {vdd} 20n {1.0*vdd} 20.2n {0.95*vdd} 40n {0.95*vdd} 40.2n {0.9*vdd}
+ 60n {0.9*vdd} 60.2n {0.85*vdd} 80n {0.85*vdd} 80.2n {0.8*vdd} 100n {0.8*vdd}
+ 100.2n {0.75*vdd} 120n {0.75*vdd} 120.2n {0.7*vdd} 140n {0.7*vdd} 140.2n {0.65*vdd}
+ 160n {0.65*vdd} 160.2n {0.6*vdd} 180n {0.6*vdd} 180.2n {0.55*vdd} 200n {0.55*vdd}
+ 200.2n {0.75*vdd} 215n {0.75*vdd} 217n {vdd} )

* HDR_EN
* Driven through a kit buffer as the sequencer drives it, and raised at 230 ns with
* VCELL held, only for the delays of the pull-down enable and the segment gates.
ven en_in 0 pwl(0 0 230n 0 230.05n {vdd})
xben hdr_en en_in vdd 0 sg13g2_buf_1

* BLOCKS
* Asleep, with every bitline at 0 V. pd carries the 32 bitline pull-downs with
* their wire, as in the header block bench.
cpd pd 0 40f
xheader hdr_en 0 0 vdd vddc vddp vcell vperi pd 0 0 devnap_header
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell 0 devnap_array

* WORDLINE DRIVERS
* The last stage of the row decoder also sits on VCELL, so its leakage belongs to
* the rail. Asleep, ISO is high and the select inputs and VPERI are at 0 V.
xdrv0 0 vdd wl0 vperi vcell 0 devnap_wldrv
xdrv1 0 vdd wl1 vperi vcell 0 devnap_wldrv
xdrv2 0 vdd wl2 vperi vcell 0 devnap_wldrv
xdrv3 0 vdd wl3 vperi vcell 0 devnap_wldrv
xdrv4 0 vdd wl4 vperi vcell 0 devnap_wldrv
xdrv5 0 vdd wl5 vperi vcell 0 devnap_wldrv
xdrv6 0 vdd wl6 vperi vcell 0 devnap_wldrv
xdrv7 0 vdd wl7 vperi vcell 0 devnap_wldrv
xdrv8 0 vdd wl8 vperi vcell 0 devnap_wldrv
xdrv9 0 vdd wl9 vperi vcell 0 devnap_wldrv
xdrv10 0 vdd wl10 vperi vcell 0 devnap_wldrv
xdrv11 0 vdd wl11 vperi vcell 0 devnap_wldrv
xdrv12 0 vdd wl12 vperi vcell 0 devnap_wldrv
xdrv13 0 vdd wl13 vperi vcell 0 devnap_wldrv
xdrv14 0 vdd wl14 vperi vcell 0 devnap_wldrv
xdrv15 0 vdd wl15 vperi vcell 0 devnap_wldrv

.csparam vdd_level={vdd}
.tran 10p 240n 0 0.5n
.save v(vcell) v(hdr_en) v(pd) i(vvcell) i(vvddc)
.save v(xheader.gate1) v(xheader.gate2) v(xheader.gate3) v(xheader.gate4)

.control
run
let clamp = -i(vvddc)
let array = -i(vvcell) - i(vvddc)
let feed = -i(vvcell)

* CURRENTS AGAINST VCELL
* the last 5 ns of each step, one line a step
echo "vcell_v clamp_a array_a" > currents.dat
let index = 0
while index < 10
  let start = 20e-9*index + 15e-9
  let stop = start + 5e-9
  meas tran rail avg v(vcell) from=$&start to=$&stop
  meas tran into avg clamp from=$&start to=$&stop
  meas tran out avg array from=$&start to=$&stop
  echo "$&rail $&into $&out" >> currents.dat
  let index = index + 1
end

* RAIL CHARGE
* from the start of the ramp to 4 ns after its end, as VCELL rises from 75% of VDD
meas tran charge integ feed from=215n to=221n
let rail_cap_pf = 1e12*charge/(0.25*vdd_level)
print rail_cap_pf

* GATE DELAYS
* from HDR_EN at 50%, to pd and each active-low segment gate at 80%, 50% and 20%
let high = 0.8*vdd_level
let half = 0.5*vdd_level
let low = 0.2*vdd_level
meas tran enable when v(hdr_en)=$&half rise=1 from=225n
meas tran pd_half when v(pd)=$&half fall=1 from=225n
let t_pd_ns = 1e9*(pd_half - enable)
print t_pd_ns
foreach gate 1 2 3 4
  meas tran gate_start when v(xheader.gate$gate)=$&high fall=1 from=225n
  meas tran gate_end when v(xheader.gate$gate)=$&low fall=1 from=225n
  let start_ns = 1e9*(gate_start - enable)
  let end_ns = 1e9*(gate_end - enable)
  echo "t_gate{$gate}_start_ns = $&start_ns"
  echo "t_gate{$gate}_end_ns = $&end_ns"
end
echo "model array: extracted array and header asleep on a driven VCELL"
.endc
.end

devnap model bench, read path: clock to DOUT in the critical row with VCELL and VPERI driven at three levels

* model/bench.py puts the corner's models and the extracted array in place of
* $HEADER and $NETLIST, and writes into the run folder ($RUN) the macro core with
* its header taken out and VCELL, VPERI and pd as ports (core_rails.inc), and the
* stimulus (read.inc).
.include $HEADER
.include $NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/devnap_control.spice
.include $ROOT/cells/devnap_rowdec.spice
.include $ROOT/cells/devnap_column.spice
.include $ROOT/cells/devnap_senseamp.spice
.include $ROOT/benches/host.inc
.include $RUN/core_rails.inc
.include $RUN/read.inc

* MACRO CORE
* The rails come from the sources of read.inc. pd, ISO_N and READY come through
* kit buffers on VDD as the header and the sequencer drive them; ISO_N and READY
* rise together, as in the sequencer's ACTIVE state.
vvdd vdd 0 {vdd}
xpd pd pd_source vdd 0 sg13g2_buf_1
xready ready ready_source vdd 0 sg13g2_buf_1
xdut vdd vdd vdd 0 clk cs we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 0 ready ready 0 0 0 vcell vperi pd devnap_core_rails

* The run starts from the operating point with VPERI collapsed and the pull-downs on.
.tran 50p {t_end} 0 2n

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.sae) v(vcell) v(vperi) i(vvperi)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3)
.save v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11)
.save v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.save v(xdut.sain0) v(xdut.sain1) v(xdut.sain2) v(xdut.sain3)
.save v(xdut.sain4) v(xdut.sain5) v(xdut.sain6) v(xdut.sain7)
.save v(xdut.sainb0) v(xdut.sainb1) v(xdut.sainb2) v(xdut.sainb3)
.save v(xdut.sainb4) v(xdut.sainb5) v(xdut.sainb6) v(xdut.sainb7)

.control
set wr_singlescale
set wr_vecnames

* TOLERANCE
* With VPERI driven up from 0 V in 2.5 ns, the run stopped with 'timestep too small'
* about 1 ns into the ramp at the default tolerances, so the ramp and 3 ns after it
* run at reltol 5e-4 and trtol 1.
stop when time > $&t_wake
run
option reltol=5e-4 trtol=1
delete all
stop when time > $&t_ramp_end
resume
option reltol=1e-3 trtol=7
delete all
resume

* PERIPHERY CHARGE
* VPERI's source current from the release of the pull-downs to 3 ns after its ramp
let vperi_feed = -i(vvperi)
meas tran peri_charge integ vperi_feed from=$&t_wake to=$&t_ramp_end
meas tran peri_level find v(vperi) at=$&t_ramp_end
let peri_cap_pf = 1e12*peri_charge/peri_level
print peri_cap_pf

* WAVEFORMS FOR THE READ-BACK CHECK
let clk = v(clk)
let sae = v(xdut.sae)
let vcell = v(vcell)
let vperi = v(vperi)
let index = 0
while index < 8
  let dout{$&index} = v(dout{$&index})
  let sain{$&index} = v(xdut.sain{$&index})
  let sainb{$&index} = v(xdut.sainb{$&index})
  let index = index + 1
end
let index = 0
while index < 16
  let wl{$&index} = v(xdut.wl{$&index})
  let index = index + 1
end
wrdata waves.dat clk sae vcell vperi dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sain0 sain1 sain2 sain3 sain4 sain5 sain6 sain7
+ sainb0 sainb1 sainb2 sainb3 sainb4 sainb5 sainb6 sainb7
echo "model read: macro core with the extracted array, its rails driven"
.endc
.end

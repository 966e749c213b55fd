devnap access: clock to DOUT in the critical row, both data values

* benches/access_view.py runs this deck on the reduced array view. It supplies the
* models, the extracted array and header, and the schematic blocks.
.include $ROOT/cells/devnap.spice
.include $ROOT/build/devnap_sequencer.spice
.include $ROOT/benches/host.inc
.include $ROOT/benches/stimulus/access.inc

* MACRO
vvdd vdd 0 {vdd}
xdut vdd 0 clk rst_n sleep settle1 settle0 ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sd test_en 0 devnap

* The run starts from the operating point of the macro held asleep by reset.
.tran 50p {t_end} 0 2n

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.xcore.sae)
.save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3)
.save v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
.save v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
.save v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
.save v(xdut.xcore.sain0) v(xdut.xcore.sain1) v(xdut.xcore.sain2) v(xdut.xcore.sain3)
.save v(xdut.xcore.sain4) v(xdut.xcore.sain5) v(xdut.xcore.sain6) v(xdut.xcore.sain7)
.save v(xdut.xcore.sainb0) v(xdut.xcore.sainb1) v(xdut.xcore.sainb2) v(xdut.xcore.sainb3)
.save v(xdut.xcore.sainb4) v(xdut.xcore.sainb5) v(xdut.xcore.sainb6) v(xdut.xcore.sainb7)

.control
set wr_singlescale
set wr_vecnames
run

* WAVEFORMS FOR THE READ-BACK CHECK
let clk = v(clk)
let sae = v(xdut.xcore.sae)
let index = 0
while index < 8
  let dout{$&index} = v(dout{$&index})
  let sain{$&index} = v(xdut.xcore.sain{$&index})
  let sainb{$&index} = v(xdut.xcore.sainb{$&index})
  let index = index + 1
end
let index = 0
while index < 16
  let wl{$&index} = v(xdut.xcore.wl{$&index})
  let index = index + 1
end
wrdata waves.dat clk sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sain0 sain1 sain2 sain3 sain4 sain5 sain6 sain7
+ sainb0 sainb1 sainb2 sainb3 sainb4 sainb5 sainb6 sainb7
shell cp $ROOT/benches/stimulus/access.json schedule.json

let points = length(time)
echo "time_points = $&points"
.endc
.end

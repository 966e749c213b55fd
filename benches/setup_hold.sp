devnap setup and hold: a write and a read of both words of the critical row, inputs moved against CLK

* benches/setup_hold.py runs this deck on the reduced array view of the access
* bench, one trial a folder, and adds the trial's stimulus (trial.inc) after it.
.include $ROOT/cells/devnap.spice
.include $ROOT/build/devnap_sequencer.spice
.include $ROOT/benches/host.inc

* MACRO
vvdd vdd 0 {vdd}
xdut vdd 0 clk rst_n sleep settle1 settle0 ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sd test_en 0 devnap

.tran 50p {t_end} 0 2n

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(cs) v(we) v(a0) v(a1) v(a2) v(a3) v(a4)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(xdut.xcore.sae)
.save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3)
.save v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
.save v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
.save v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)

.control
set wr_singlescale
set wr_vecnames
run

* WAVEFORMS
let clk = v(clk)
let sae = v(xdut.xcore.sae)
let index = 0
while index < 8
  let dout{$&index} = v(dout{$&index})
  let d{$&index} = v(d{$&index})
  let index = index + 1
end
let index = 0
while index < 5
  let a{$&index} = v(a{$&index})
  let index = index + 1
end
let cs = v(cs)
let we = v(we)
let index = 0
while index < 16
  let wl{$&index} = v(xdut.xcore.wl{$&index})
  let index = index + 1
end
wrdata waves.dat clk sae cs we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15

let points = length(time)
echo "time_points = $&points"
.endc
.end

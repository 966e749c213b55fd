devnap sequence: checkerboard and inverse kept asleep on the clamp rail, then woken and read

.include $ROOT/cells/devnap.spice
.include $ROOT/benches/devnap_sequencer_cosim.spice
.include $ROOT/benches/host.inc
.include $ROOT/benches/stimulus/sequence.inc

* MACRO WITH THE SEQUENCER RTL
.subckt devnap_rtl vdd vss clk rst_n sleep settle1 settle0 ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
xsequencer clk rst_n sleep settle1 settle0 hdr_en iso_n ready vdd vss devnap_sequencer_cosim
xcore vdd vdd vdd vss clk cs we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 hdr_en iso_n ready devnap_core
.ends devnap_rtl

vvdd vdd 0 {vdd}
xdut vdd 0 clk rst_n sleep settle1 settle0 ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 devnap_rtl

* The run starts from the operating point of the sleeping macro, which sets the
* settled levels of VCELL, VPERI and the bitlines. The clock stops in sleep, so
* the steps there grow to TMAX.
.tran 50p {t_end} 0 5u

.save v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.hdr_en) v(xdut.xcore.vcell) v(xdut.xcore.vperi) v(xdut.xcore.sae)
.save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3)
.save v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
.save v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
.save v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
.save v(xdut.xcore.sain0) v(xdut.xcore.sain1) v(xdut.xcore.sain2) v(xdut.xcore.sain3)
.save v(xdut.xcore.sain4) v(xdut.xcore.sain5) v(xdut.xcore.sain6) v(xdut.xcore.sain7)
.save v(xdut.xcore.sainb0) v(xdut.xcore.sainb1) v(xdut.xcore.sainb2) v(xdut.xcore.sainb3)
.save v(xdut.xcore.sainb4) v(xdut.xcore.sainb5) v(xdut.xcore.sainb6) v(xdut.xcore.sainb7)
.save v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3)
.save v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7)
.save v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11)
.save v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
.save v(xdut.xcore.blb0) v(xdut.xcore.blb1) v(xdut.xcore.blb2) v(xdut.xcore.blb3)
.save v(xdut.xcore.blb4) v(xdut.xcore.blb5) v(xdut.xcore.blb6) v(xdut.xcore.blb7)
.save v(xdut.xcore.blb8) v(xdut.xcore.blb9) v(xdut.xcore.blb10) v(xdut.xcore.blb11)
.save v(xdut.xcore.blb12) v(xdut.xcore.blb13) v(xdut.xcore.blb14) v(xdut.xcore.blb15)

.control
set wr_singlescale
set wr_vecnames
run

* WAVEFORMS FOR THE READ-BACK AND RAIL CHECKS
let clk = v(clk)
let sleep = v(sleep)
let sae = v(xdut.xcore.sae)
let hdr_en = v(xdut.hdr_en)
let vcell = v(xdut.xcore.vcell)
let vperi = v(xdut.xcore.vperi)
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
  let bl{$&index} = v(xdut.xcore.bl{$&index})
  let blb{$&index} = v(xdut.xcore.blb{$&index})
  let index = index + 1
end
wrdata waves.dat clk sleep sae hdr_en vcell vperi dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sain0 sain1 sain2 sain3 sain4 sain5 sain6 sain7
+ sainb0 sainb1 sainb2 sainb3 sainb4 sainb5 sainb6 sainb7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
shell cp $ROOT/benches/stimulus/sequence.json schedule.json

let points = length(time)
echo "sequence: whole macro, schematic, sequencer RTL through d_cosim, $&points time points"
.endc
.end

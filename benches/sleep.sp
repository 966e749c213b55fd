devnap sleep: supply current with the clock stopped and the rails settled

.include $ROOT/cells/devnap.spice
.include $ROOT/build/devnap_sequencer.spice
.include $ROOT/benches/host.inc
.include $ROOT/benches/stimulus/sleep.inc

* MACRO WITH ONE SOURCE A DOMAIN
* All four are the macro's VDD. vvddc feeds the cell rail through the header and
* the clamp, vvddp the periphery through its switch, and vvdd and vvseq the
* always-on gates and the sequencer.
.subckt devnap_domains vdd vddc vddp vseq vss clk rst_n sleep settle1 settle0 sd test_en ready cs we
+ a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vcell_test
xsequencer clk rst_n sleep settle1 settle0 sd test_en hdr_en iso_n ready cut test vseq vss devnap_sequencer
xcore vdd vddc vddp vss clk cs we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 hdr_en iso_n ready cut test vcell_test devnap_core
.ends devnap_domains

vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvseq vseq 0 {vdd}
xdut vdd vddc vddp vseq 0 clk rst_n sleep settle1 settle0 sd test_en ready cs we a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 0 devnap_domains

* INTEGRATION
* Gear's damping put the rail charge of the wake 1.8% low at reltol 1e-3 against a
* run at 1e-4; trapezoidal integration is within 0.1% there, at less CPU.
.option method=trap

.tran 50p {t_end} 0 2u

.save v(xdut.xcore.vcell) v(xdut.xcore.vperi) i(vvdd) i(vvddc) i(vvddp) i(vvseq)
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

* CURRENTS OVER THE LAST 20 US
let finish = time[length(time) - 1]
let window = finish - 20e-6
meas tran i_array avg i(vvddc) from=$&window to=$&finish
meas tran i_peri avg i(vvddp) from=$&window to=$&finish
meas tran i_on avg i(vvdd) from=$&window to=$&finish
meas tran i_seq avg i(vvseq) from=$&window to=$&finish

* RAIL CAPACITANCE
* taken from the charge that the header moves when the macro wakes from reset,
* between HDR_EN rising at the first edge and ISO falling at the third
meas tran q_wake integ i(vvddc) from=9n to=45n
meas tran vcell_before find v(xdut.xcore.vcell) at=9n
meas tran vcell_after find v(xdut.xcore.vcell) at=45n
let vcell = v(xdut.xcore.vcell)
let vcell_end = vcell[length(vcell) - 1]
meas tran vcell_window find v(xdut.xcore.vcell) at=$&window

* SHARES
let array_ua = -1e6 * i_array
let vperi_ua = -1e6 * i_peri
let always_on_ua = -1e6 * (i_on + i_seq)
let idd_ua = array_ua + vperi_ua + always_on_ua
print idd_ua array_ua vperi_ua always_on_ua

* C DV/DT OF VCELL
let vcell_cap_pf = 1e12 * (-q_wake) / (vcell_after - vcell_before)
let cdvdt_na = 1e9 * 1e-12 * vcell_cap_pf * (vcell_end - vcell_window) / 20e-6
print vcell_cap_pf cdvdt_na

* WAVEFORMS FOR THE RAIL CHECK
let vperi = v(xdut.xcore.vperi)
let index = 0
while index < 16
  let bl{$&index} = v(xdut.xcore.bl{$&index})
  let blb{$&index} = v(xdut.xcore.blb{$&index})
  let index = index + 1
end
wrdata waves.dat vcell vperi
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15

let points = length(time)
echo "sleep: whole macro (array and header as signoff supplies them), sequencer as kit cells, one source a domain, $&points time points"
.endc
.end

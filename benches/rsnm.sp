devnap read static noise margin, 16 cells as 32 half-cells

.include $ROOT/cells/devnap_bitcell.spice

* READ BIAS
* Wordline, bitline and cell rail are held at vdd. The sweep drives every
* half-cell's input, and each half-cell is its own instance, so it draws its own mismatch.
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vcell vcell 0 {vdd}
vsweep sweep 0 0

* HALF-CELLS
* Cell k is half-cells 2k (out q, in qb) and 2k+1 (out qb, in q).
xh0 out0 sweep bl wl vcell 0 devnap_halfcell
xh1 out1 sweep bl wl vcell 0 devnap_halfcell
xh2 out2 sweep bl wl vcell 0 devnap_halfcell
xh3 out3 sweep bl wl vcell 0 devnap_halfcell
xh4 out4 sweep bl wl vcell 0 devnap_halfcell
xh5 out5 sweep bl wl vcell 0 devnap_halfcell
xh6 out6 sweep bl wl vcell 0 devnap_halfcell
xh7 out7 sweep bl wl vcell 0 devnap_halfcell
xh8 out8 sweep bl wl vcell 0 devnap_halfcell
xh9 out9 sweep bl wl vcell 0 devnap_halfcell
xh10 out10 sweep bl wl vcell 0 devnap_halfcell
xh11 out11 sweep bl wl vcell 0 devnap_halfcell
xh12 out12 sweep bl wl vcell 0 devnap_halfcell
xh13 out13 sweep bl wl vcell 0 devnap_halfcell
xh14 out14 sweep bl wl vcell 0 devnap_halfcell
xh15 out15 sweep bl wl vcell 0 devnap_halfcell
xh16 out16 sweep bl wl vcell 0 devnap_halfcell
xh17 out17 sweep bl wl vcell 0 devnap_halfcell
xh18 out18 sweep bl wl vcell 0 devnap_halfcell
xh19 out19 sweep bl wl vcell 0 devnap_halfcell
xh20 out20 sweep bl wl vcell 0 devnap_halfcell
xh21 out21 sweep bl wl vcell 0 devnap_halfcell
xh22 out22 sweep bl wl vcell 0 devnap_halfcell
xh23 out23 sweep bl wl vcell 0 devnap_halfcell
xh24 out24 sweep bl wl vcell 0 devnap_halfcell
xh25 out25 sweep bl wl vcell 0 devnap_halfcell
xh26 out26 sweep bl wl vcell 0 devnap_halfcell
xh27 out27 sweep bl wl vcell 0 devnap_halfcell
xh28 out28 sweep bl wl vcell 0 devnap_halfcell
xh29 out29 sweep bl wl vcell 0 devnap_halfcell
xh30 out30 sweep bl wl vcell 0 devnap_halfcell
xh31 out31 sweep bl wl vcell 0 devnap_halfcell

* TRANSFER CURVES
.dc vsweep 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
run
echo rsnm: 32 half-cells swept from 0 to vdd in 2 mV steps with wordline and bitlines at vdd
wrdata rsnm.dat out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31
.endc

.end

devnap header recovery, HDR_EN rising to VCELL within 5% of VDD, from the clamp level into the array's load

.include $ROOT/cells/devnap_header.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}

* HDR_EN
* driven as the sequencer's output drives it, through a kit buffer; low at the
* operating point, so the run starts asleep with VCELL on the clamp
ven en_in 0 pwl(0 0 2n 0 2.05n {vdd})
xben hdr_en en_in vdd 0 sg13g2_buf_1

* LOADS
* VCELL: the schematic macro's wake charge gave 0.69 pF, with 60 fF of estimated wire;
* 0.84 pF puts the drawn array's 213 fF of extracted wiring in place of the estimate.
* 2.4 MOhm draws the array's 0.41 uA at the fast corner's clamp level of 0.98 V, so
* the rail starts lower at the other corners than it would with the cells.
* VPERI: about 10 pC at VDD. PD: the 32 bitline pull-downs with their wire.
cvcell vcell 0 0.84p
rleak vcell 0 2.4meg
cvperi vperi 0 8p
cpd pd 0 40f

xdut hdr_en 0 0 vdd vddc vddp vcell vperi pd 0 0 devnap_header

.tran 10p 40n
.save v(hdr_en) v(vcell) v(vperi) v(vdd) i(vvddc)

.control
run
let half = v(vdd)[0]/2
let settled = 0.95*v(vdd)[0]
meas tran en_rise when v(hdr_en)=$&half rise=1
meas tran vcell_ready when v(vcell)=$&settled rise=1
meas tran clamp_v find v(vcell) at=1.9n
meas tran inrush min i(vvddc) from=2n to=40n
let recovery_ns = (vcell_ready - en_rise)*1e9
let inrush_ma = -1e3*inrush
print recovery_ns inrush_ma
echo "header_block: extracted header, wake from the clamp level into a fixed array load"
.endc
.end

devnap header recovery, HDR_EN rising to VCELL within 5% of VDD, from the clamp level and from shutdown, and the VCELL_TEST switch

.include $ROOT/cells/devnap_header.spice

* SUPPLIES
* Each header has its own, so that the cell feed's current is that header's alone.
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddp vddp 0 {vdd}
vvdd_sd vdd_sd 0 {vdd}
vvddc_sd vddc_sd 0 {vdd}
vvddp_sd vddp_sd 0 {vdd}
vvdd_port vdd_port 0 {vdd}

* MODE INPUTS
* driven as the sequencer's outputs drive them, through kit buffers. HDR_EN is low at
* the operating point, so both wakes start asleep. CUT falls as HDR_EN rises, as it
* does in the sequencer.
ven en_in 0 pwl(0 0 2n 0 2.05n {vdd})
vcut cut_in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vlow low_in 0 0
vhigh high_in 0 {vdd}
xben hdr_en en_in vdd 0 sg13g2_buf_1
xbcut cut low_in vdd 0 sg13g2_buf_1
xbtest test low_in vdd 0 sg13g2_buf_1
xben_sd hdr_en_sd en_in vdd_sd 0 sg13g2_buf_1
xbcut_sd cut_sd cut_in vdd_sd 0 sg13g2_buf_1
xbtest_sd test_sd low_in vdd_sd 0 sg13g2_buf_1

* LOADS
* VCELL: the schematic macro's wake charge gave 0.69 pF, with 60 fF of estimated wire;
* 0.84 pF puts the drawn array's 213 fF of extracted wiring in place of the estimate.
* 1.2 MOhm draws the array's 0.38 uA at the fast corner's clamp level of 0.45 V, so
* the rail starts lower at the other corners than it would with the cells.
* VPERI: about 10 pC at VDD. PD: the 32 bitline pull-downs with their wire.
cvcell vcell 0 0.84p
rleak vcell 0 1.2meg
cvperi vperi 0 8p
cpd pd 0 40f
cvcell_sd vcell_sd 0 0.84p
rleak_sd vcell_sd 0 1.2meg
cvperi_sd vperi_sd 0 8p
cpd_sd pd_sd 0 40f

* RETENTION SLEEP, THEN WAKE
xdut hdr_en cut test vdd vddc vddp vcell vperi pd 0 0 devnap_header

* SHUTDOWN, THEN WAKE
* The clamp is cut and VCELL sits where the array's leakage meets the off segments'.
xdut_sd hdr_en_sd cut_sd test_sd vdd_sd vddc_sd vddp_sd vcell_sd vperi_sd pd_sd 0 0 devnap_header

* RAIL TEST
* Asleep with the clamp cut and the port switch on. VCELL_TEST comes through 50 Ohm
* from the tester, and the array's fast-corner leakage (about 0.6 uA at the clamp level,
* 0.84 uA at 1.32 V) is drawn as a 1 uA sink at every level and corner.
* The second header has its port off and VCELL_TEST at VSS, and a source moves its
* VCELL from the lowest clamp level of any corner to VDD, the awake level, for the
* switch's leakage.
xben_port hdr_en_port low_in vdd_port 0 sg13g2_buf_1
xbcut_port cut_port high_in vdd_port 0 sg13g2_buf_1
xbtest_port test_port high_in vdd_port 0 sg13g2_buf_1
vtester tester 0 {vdd}
rtester tester vcell_test_port 50
iarray vcell_port 0 1u
cvcell_port vcell_port 0 0.84p
cpd_port pd_port 0 40f
xdut_port hdr_en_port cut_port test_port vdd_port vdd_port vdd_port vcell_port vperi_port pd_port
+ vcell_test_port 0 devnap_header

xben_off hdr_en_off low_in vdd_port 0 sg13g2_buf_1
xbcut_off cut_off low_in vdd_port 0 sg13g2_buf_1
xbtest_off test_off low_in vdd_port 0 sg13g2_buf_1
vcell_off vcell_off 0 {vdd}
vtest_off vcell_test_off 0 0
cpd_off pd_off 0 40f
xdut_off hdr_en_off cut_off test_off vdd_port vdd_port vdd_port vcell_off vperi_off pd_off
+ vcell_test_off 0 devnap_header

.csparam vdd_level={vdd}
.tran 10p 40n
.save v(hdr_en) v(vcell) v(vcell_sd) v(vdd) i(vvddc) i(vvddc_sd)
.save v(vcell_port) v(vcell_test_port) i(vtest_off)

.control
run
let half = v(vdd)[0]/2
let settled = 0.95*v(vdd)[0]

* FROM THE CLAMP LEVEL
meas tran en_rise when v(hdr_en)=$&half rise=1
meas tran vcell_ready when v(vcell)=$&settled rise=1
meas tran clamp_v find v(vcell) at=1.9n
meas tran inrush min i(vvddc) from=2n to=40n
let recovery_ns = (vcell_ready - en_rise)*1e9
let inrush_ma = -1e3*inrush
print recovery_ns inrush_ma

* FROM SHUTDOWN
meas tran shutdown_v find v(vcell_sd) at=1.9n
meas tran vcell_sd_ready when v(vcell_sd)=$&settled rise=1
meas tran inrush_sd min i(vvddc_sd) from=2n to=40n
let recovery_shutdown_ns = (vcell_sd_ready - en_rise)*1e9
let inrush_shutdown_ma = -1e3*inrush_sd
print shutdown_v recovery_shutdown_ns inrush_shutdown_ma

* RAIL TEST
* VCELL_TEST from 0.1 V to VDD; the error is VCELL against the port's own pin
dc vtester 0.1 $&vdd_level 0.01
let port_error = abs(v(vcell_port) - v(vcell_test_port))
let port_error_mv = 1e3*vecmax(port_error)
print port_error_mv

* PORT SWITCH OFF
dc vcell_off 0.3 $&vdd_level 0.01
let port_leak = abs(i(vtest_off))
let port_leak_na = 1e9*vecmax(port_leak)
print port_leak_na
echo "header_block: extracted header, wakes from the clamp level and from shutdown into a fixed array load, port switch on and off"
.endc
.end

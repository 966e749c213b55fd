* devnap column, one output bit

.subckt devnap_column bl0 blb0 bl1 blb1 sain sainb pre_n rsel0_n rsel1_n wsel0 wsel1 wen din pd vperi vss

* BITLINE PRECHARGE AND EQUALISE
* 0.5 um restores a bitline written to 0 within 0.2 ns at ss, cold and 1.08 V
xmpre0 bl0 pre_n vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpreb0 blb0 pre_n vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeq0 bl0 pre_n blb0 vperi sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpre1 bl1 pre_n vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpreb1 blb1 pre_n vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeq1 bl1 pre_n blb1 vperi sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SENSE INPUT PRECHARGE
* The mux is off between accesses, so the sense inputs recover from the latch's kickback here.
xmpsa sain pre_n vperi vperi sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpsab sainb pre_n vperi vperi sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmeqsa sain pre_n sainb vperi sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* READ MUX
* small, since every junction here loads the bitline and only a small signal passes
xmrd0 bl0 rsel0_n sain vperi sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmrdb0 blb0 rsel0_n sainb vperi sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmrd1 bl1 rsel1_n sain vperi sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmrdb1 blb1 rsel1_n sainb vperi sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* WRITE MUX
* with the driver stack, about 12 times the cell's pull-up, so the bitline falls to near 0 V
xmwr0 bl0 wsel0 wbl vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmwrb0 blb0 wsel0 wblb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmwr1 bl1 wsel1 wbl vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmwrb1 blb1 wsel1 wblb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* WRITE DRIVER
xmdinp din_n din vperi vperi sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmdinn din_n din vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmwen wbl wen wbl_stack vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmwdata wbl_stack din_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmwenb wblb wen wblb_stack vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmwdatab wblb_stack din vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* WRITE LINE PRECHARGE
* Keeps the write lines high between writes. Left low from the last write, a write line
* would take about 0.2 V off the bitline that must stay high when the next write opens the mux.
xmwpre wbl pre_n vperi vperi sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmwpreb wblb pre_n vperi vperi sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SLEEP PULL-DOWNS
* pd comes from the always-on header driver. It holds every bitline at 0 V in
* sleep, the worst case for a stored 1, and lets go before VPERI returns.
xmpdbl0 bl0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpdblb0 blb0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpdbl1 bl1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpdblb1 blb1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ESTIMATED WIRE
cwbl wbl vss 3f
cwblb wblb vss 3f
csain sain vss 2f
csainb sainb vss 2f
.ends devnap_column

* devnap row decoder and wordline drivers

* GATES
.subckt devnap_rowdec_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends devnap_rowdec_inv

* predecoder, drives four NOR inputs
.subckt devnap_rowdec_nand3 a b c y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpc y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series stack of three, so three times the inverter's NMOS
xmna y a n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmnb n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmnc n2 c vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
.ends devnap_rowdec_nand3

* row select, active high
.subckt devnap_rowdec_nor2 a b y vdd vss
xmpa p1 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmpb y b p1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends devnap_rowdec_nor2

* Wordline driver. The first stage is on VPERI, the last a NOR with ISO on
* VCELL, so ISO holds the wordline low while VPERI is down.
.subckt devnap_wldrv sel iso wl vperi vcell vss
* first stage drives the 4.4 um of the last stage
xmp1 sel_b sel vperi vperi sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn1 sel_b sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series PMOS of 2 um each lift 20 fF of wordline in about 100 ps at typical
xmpiso p1 iso vcell vcell sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmpsel wl sel_b p1 vcell sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmnsel wl sel_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmniso wl iso vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends devnap_wldrv

* DECODER
.subckt devnap_rowdec a1 a2 a3 a4 wlp iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vperi vcell vss

* address complements
xinv1 a1 a1_b vperi vss devnap_rowdec_inv
xinv2 a2 a2_b vperi vss devnap_rowdec_inv
xinv3 a3 a3_b vperi vss devnap_rowdec_inv
xinv4 a4 a4_b vperi vss devnap_rowdec_inv

* predecode of ADDR[2:1], gated by the pulse
xpa0 a2_b a1_b wlp pa_n0 vperi vss devnap_rowdec_nand3
xpa1 a2_b a1 wlp pa_n1 vperi vss devnap_rowdec_nand3
xpa2 a2 a1_b wlp pa_n2 vperi vss devnap_rowdec_nand3
xpa3 a2 a1 wlp pa_n3 vperi vss devnap_rowdec_nand3

* predecode of ADDR[4:3], gated by the pulse
xpb0 a4_b a3_b wlp pb_n0 vperi vss devnap_rowdec_nand3
xpb1 a4_b a3 wlp pb_n1 vperi vss devnap_rowdec_nand3
xpb2 a4 a3_b wlp pb_n2 vperi vss devnap_rowdec_nand3
xpb3 a4 a3 wlp pb_n3 vperi vss devnap_rowdec_nand3

* rows
xrow0 pa_n0 pb_n0 sel0 vperi vss devnap_rowdec_nor2
xrow1 pa_n1 pb_n0 sel1 vperi vss devnap_rowdec_nor2
xrow2 pa_n2 pb_n0 sel2 vperi vss devnap_rowdec_nor2
xrow3 pa_n3 pb_n0 sel3 vperi vss devnap_rowdec_nor2
xrow4 pa_n0 pb_n1 sel4 vperi vss devnap_rowdec_nor2
xrow5 pa_n1 pb_n1 sel5 vperi vss devnap_rowdec_nor2
xrow6 pa_n2 pb_n1 sel6 vperi vss devnap_rowdec_nor2
xrow7 pa_n3 pb_n1 sel7 vperi vss devnap_rowdec_nor2
xrow8 pa_n0 pb_n2 sel8 vperi vss devnap_rowdec_nor2
xrow9 pa_n1 pb_n2 sel9 vperi vss devnap_rowdec_nor2
xrow10 pa_n2 pb_n2 sel10 vperi vss devnap_rowdec_nor2
xrow11 pa_n3 pb_n2 sel11 vperi vss devnap_rowdec_nor2
xrow12 pa_n0 pb_n3 sel12 vperi vss devnap_rowdec_nor2
xrow13 pa_n1 pb_n3 sel13 vperi vss devnap_rowdec_nor2
xrow14 pa_n2 pb_n3 sel14 vperi vss devnap_rowdec_nor2
xrow15 pa_n3 pb_n3 sel15 vperi vss devnap_rowdec_nor2

* drivers
xdrv0 sel0 iso wl0 vperi vcell vss devnap_wldrv
xdrv1 sel1 iso wl1 vperi vcell vss devnap_wldrv
xdrv2 sel2 iso wl2 vperi vcell vss devnap_wldrv
xdrv3 sel3 iso wl3 vperi vcell vss devnap_wldrv
xdrv4 sel4 iso wl4 vperi vcell vss devnap_wldrv
xdrv5 sel5 iso wl5 vperi vcell vss devnap_wldrv
xdrv6 sel6 iso wl6 vperi vcell vss devnap_wldrv
xdrv7 sel7 iso wl7 vperi vcell vss devnap_wldrv
xdrv8 sel8 iso wl8 vperi vcell vss devnap_wldrv
xdrv9 sel9 iso wl9 vperi vcell vss devnap_wldrv
xdrv10 sel10 iso wl10 vperi vcell vss devnap_wldrv
xdrv11 sel11 iso wl11 vperi vcell vss devnap_wldrv
xdrv12 sel12 iso wl12 vperi vcell vss devnap_wldrv
xdrv13 sel13 iso wl13 vperi vcell vss devnap_wldrv
xdrv14 sel14 iso wl14 vperi vcell vss devnap_wldrv
xdrv15 sel15 iso wl15 vperi vcell vss devnap_wldrv
.ends devnap_rowdec

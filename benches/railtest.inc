* RAIL-TEST BLOCKS

* SUPPLY
vvdd vdd 0 {vdd}

* SEQUENCER OUTPUTS
* Kit buffers from PWL sources, as the sequencer's output cells drive these nets.
* HDR_EN and ISO_N stay low, so pd holds VPERI and every bitline at VSS and ISO
* holds every wordline low. The deck draws cut_source and test_source.
vhdr_en hdr_en_source 0 pwl(0 0)
viso_n iso_n_source 0 pwl(0 0)
xbhdr_en hdr_en hdr_en_source vdd 0 sg13g2_buf_1
xbiso_n iso_n iso_n_source vdd 0 sg13g2_buf_1
xbcut cut cut_source vdd 0 sg13g2_buf_1
xbtest test test_source vdd 0 sg13g2_buf_1

* ISOLATION
xiso iso iso_n vdd 0 sg13g2_inv_4

* HEADER
xheader hdr_en cut test vdd vdd vdd vcell vperi pd vcell_test 0 devnap_header

* ESTIMATED WIRE LOADS
* as in the macro core
cvperi vperi 0 300f
cpd pd 0 20f

* ARRAY
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell 0 devnap_array

* COLUMNS
* Their sleep pull-downs hold the bitlines. The control block's outputs and the
* input latches sit on the collapsed VPERI, so their nets are tied to VSS here.
xcolumn0 bl0 blb0 bl1 blb1 sain0 sainb0 0 0 0 0 0 0 0 pd vperi 0 devnap_column
xcolumn1 bl2 blb2 bl3 blb3 sain1 sainb1 0 0 0 0 0 0 0 pd vperi 0 devnap_column
xcolumn2 bl4 blb4 bl5 blb5 sain2 sainb2 0 0 0 0 0 0 0 pd vperi 0 devnap_column
xcolumn3 bl6 blb6 bl7 blb7 sain3 sainb3 0 0 0 0 0 0 0 pd vperi 0 devnap_column
xcolumn4 bl8 blb8 bl9 blb9 sain4 sainb4 0 0 0 0 0 0 0 pd vperi 0 devnap_column
xcolumn5 bl10 blb10 bl11 blb11 sain5 sainb5 0 0 0 0 0 0 0 pd vperi 0 devnap_column
xcolumn6 bl12 blb12 bl13 blb13 sain6 sainb6 0 0 0 0 0 0 0 pd vperi 0 devnap_column
xcolumn7 bl14 blb14 bl15 blb15 sain7 sainb7 0 0 0 0 0 0 0 pd vperi 0 devnap_column

* WORDLINE DRIVERS
* The last stage of each row on VCELL, with ISO high. The row selects come from
* NOR gates on the collapsed VPERI.
xdrv0 0 iso wl0 vperi vcell 0 devnap_wldrv
xdrv1 0 iso wl1 vperi vcell 0 devnap_wldrv
xdrv2 0 iso wl2 vperi vcell 0 devnap_wldrv
xdrv3 0 iso wl3 vperi vcell 0 devnap_wldrv
xdrv4 0 iso wl4 vperi vcell 0 devnap_wldrv
xdrv5 0 iso wl5 vperi vcell 0 devnap_wldrv
xdrv6 0 iso wl6 vperi vcell 0 devnap_wldrv
xdrv7 0 iso wl7 vperi vcell 0 devnap_wldrv
xdrv8 0 iso wl8 vperi vcell 0 devnap_wldrv
xdrv9 0 iso wl9 vperi vcell 0 devnap_wldrv
xdrv10 0 iso wl10 vperi vcell 0 devnap_wldrv
xdrv11 0 iso wl11 vperi vcell 0 devnap_wldrv
xdrv12 0 iso wl12 vperi vcell 0 devnap_wldrv
xdrv13 0 iso wl13 vperi vcell 0 devnap_wldrv
xdrv14 0 iso wl14 vperi vcell 0 devnap_wldrv
xdrv15 0 iso wl15 vperi vcell 0 devnap_wldrv

* TESTER
* A supply channel behind 50 Ohm, with 10 pF of probe and pad at the pin. The deck
* draws the channel's own PWL on tester.
rtester tester vcell_test 50
ctester vcell_test 0 10p

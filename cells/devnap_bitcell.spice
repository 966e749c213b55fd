* devnap 6T bitcell

* HALF-CELL
* One inverter and its access device. The n-well sits on VCELL.
.subckt devnap_halfcell out in bl wl vcell vss
* pull-up, minimum so that the access device wins a write
xmpu out in vcell vcell sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pull-down, 3.5 times the access device's W/L for read stability
xmpd out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* access, L of 0.18 um weakens it against the pull-down and lowers its mismatch
xmpg bl wl out vss sg13_lv_nmos w=0.2u l=0.18u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends devnap_halfcell

* CELL
* Two half-cells, mirrored about the centre in the layout.
.subckt devnap_bitcell bl blb wl vcell vss
xleft q qb bl wl vcell vss devnap_halfcell
xright qb q blb wl vcell vss devnap_halfcell
.ends devnap_bitcell

* header with unequal segments, in no order, for the width reader
.subckt header_case vcell vddc gate1 gate2 gate3 gate4
xmseg3 vcell gate3 vddc vddc sg13_lv_pmos w=3000n l=0.15u ng=2
xmclamp vddc vcell vcell vddc sg13_lv_pmos w=0.5u l=0.5u ng=1
xmseg1 vcell gate1 vddc vddc sg13_lv_pmos w=1.5u l=0.15u ng=1
* xmseg2 vcell gate2 vddc vddc sg13_lv_pmos w=9u l=0.15u ng=1
xmseg2 vcell gate2 vddc vddc sg13_lv_pmos
+ w=0.5u l=0.15u ng=1
xmseg4 vcell gate4 vddc vddc sg13_lv_pmos w=4e-6 l=0.15u ng=4
.ends header_case

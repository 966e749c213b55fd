devnap array read split, the cell at wordline 15 and bitline pair 15 onto its floating bitlines

.include $ROOT/cells/devnap_bitcell.spice
.include $ROOT/cells/devnap_array.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvcell vcell 0 {vdd}

* WORDLINES
* All wordlines are high at the operating point, which writes q low into every
* cell. They fall at 1 ns, and wordline 15 rises again at 4 ns to read.
vrest rest_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vread read_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd})
xbrest wl_rest rest_in vcell 0 sg13g2_buf_4
xbread wl15 read_in vcell 0 sg13g2_buf_4

* IDLE BITLINES
* Pairs 0 to 14 are written through their sources and then held at the precharge level.
vbl bl_rest 0 pwl(0 0 1.5n 0 1.6n {vdd})
vblb blb_rest 0 {vdd}

* READ PAIR
* Pair 15 has a write pull-down on bl15 and a precharge device on each bitline, sized
* as in the column. Precharge lets go at 3.5 ns, so both bitlines float from there on.
vwen wen_in 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
vpre pre_in 0 pwl(0 {vdd} 1.3n {vdd} 1.35n 0 3.5n 0 3.55n {vdd})
vpreb preb_in 0 pwl(0 0 3.5n 0 3.55n {vdd})
xbwen wen wen_in vdd 0 sg13g2_buf_1
xbpre pre_n pre_in vdd 0 sg13g2_buf_1
xbpreb preb_n preb_in vdd 0 sg13g2_buf_1
xmwrite bl15 wen 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmpre bl15 pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpreb blb15 preb_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ARRAY
xdut bl_rest blb_rest bl_rest blb_rest bl_rest blb_rest bl_rest blb_rest
+ bl_rest blb_rest bl_rest blb_rest bl_rest blb_rest bl_rest blb_rest
+ bl_rest blb_rest bl_rest blb_rest bl_rest blb_rest bl_rest blb_rest
+ bl_rest blb_rest bl_rest blb_rest bl_rest blb_rest bl15 blb15
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl15
+ vcell 0 devnap_array

* With all sixteen cells of pair 15 written at once, the operating point can settle
* with the cells and the pair's devices contending, so it starts from the write levels.
.ic v(bl15)=0 v(blb15)={vdd}

.tran 5p 6n
.save v(wl15) v(bl15) v(blb15) v(vdd)

.control
run
let half = v(vdd)[0]/2
let split = v(blb15) - v(bl15)
meas tran wl_rise when v(wl15)=$&half rise=1 from=3n
meas tran split_time when split=0.1 rise=1 from=3.6n
let split_ns = (split_time - wl_rise)*1e9
print split_ns
echo "array_block: extracted array, one cell read onto floating bitlines from its operating point"
.endc
.end

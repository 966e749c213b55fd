* devnap sense amplifier, one output bit

.subckt devnap_senseamp sain sainb sae iso dout vperi vdd vss

* STRONGARM LATCH
xmtail tail sae vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* input pair, 3 um2 each for about 2.7 mV of offset sigma, long enough that the 2 nm length mismatch stays under 1%
xmin inner_set sain tail vss sg13_lv_nmos w=12u l=0.25u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xminb inner_reset sainb tail vss sg13_lv_nmos w=12u l=0.25u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* latch NMOS, 3 um2 each, since their threshold mismatch reaches the input one to one (1.2 to 1 at ff)
xmlatn set_n reset_n inner_set vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlatnb reset_n set_n inner_reset vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* latch PMOS, referred to the input at a quarter to a half
xmlatp set_n reset_n vperi vperi sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmlatpb reset_n set_n vperi vperi sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* PRECHARGE
xmpset set_n sae vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpreset reset_n sae vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpinner inner_set sae vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpinnerb inner_reset sae vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT LATCH
* set_n and reset_n drive the source-side device of each NAND stack, whose gate
* capacitance does not depend on the stored bit. On the drain-side device the load
* followed the last read and shifted the offset by 27 mV toward it.
* q = nand(set_n, qb)
xmqp1 q set_n vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqp2 q qb vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqn1 q qb q_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmqn2 q_stack set_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* qb = nand(reset_n, q)
xmqbp1 qb reset_n vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqbp2 qb q vperi vperi sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqbn1 qb q qb_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmqbn2 qb_stack reset_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* CLEAR
* ISO holds q low while VPERI is down or ramping, so the latch wakes at 0. It overpowers
* the 0.5 um pull-up of the q gate if ISO rises while the latch holds a 1.
xmclear q iso vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* OUTPUT ON VDD
* dout = nor(qb, iso), which blocks qb while VPERI is down
xmdp1 dout_stack iso vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdp2 dout qb dout_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdn1 dout qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmdn2 dout iso vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends devnap_senseamp

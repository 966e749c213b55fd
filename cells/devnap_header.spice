* devnap power header

* The cell feed (vddc) and the periphery feed (vddp) are the macro's VDD. They
* are ports of their own so that a bench can take each domain's current apart.
.subckt devnap_header hdr_en cut test vdd vddc vddp vcell vperi pd vcell_test vss

* PULL-DOWN ENABLE
* pd is high while HDR_EN is low. It drives the VPERI pull-down here and the 32
* bitline pull-downs in the columns, about 40 fF with the wire.
xmpdp pd hdr_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpdn pd hdr_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* SEGMENT GATE DRIVE
* Always-on inverter chain. Each segment gate is active low and turns on one
* inverter pair after the one before, to spread the inrush into VCELL. The first
* gate follows pd through two more inverters, so on a wake the pull-downs let go
* before the first segment and the VPERI switch turn on.
xmdp0 gate1_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmdn0 gate1_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdp1 gate1 gate1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdn1 gate1 gate1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* long-L pairs set the stagger, about 0.5 ns a step at typical
xmdp2 mid2 gate1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn2 mid2 gate1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdp3 gate2 mid2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn3 gate2 mid2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdp4 mid3 gate2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn4 mid3 gate2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdp5 gate3 mid3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn5 gate3 mid3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdp6 mid4 gate3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn6 mid4 gate3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdp7 gate4 mid4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn7 gate4 mid4 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* VCELL SEGMENTS
* 1 + 2 + 3 + 4 um keeps the droop of a write under 30 mV; L above minimum
* cuts their off-state leakage into the clamped rail.
xmseg1 vcell gate1 vddc vddc sg13_lv_pmos w=1u l=0.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmseg2 vcell gate2 vddc vddc sg13_lv_pmos w=2u l=0.15u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmseg3 vcell gate3 vddc vddc sg13_lv_pmos w=3u l=0.15u ng=2 ad=0.57p as=1.02p pd=3.76u ps=6.36u
xmseg4 vcell gate4 vddc vddc sg13_lv_pmos w=4u l=0.15u ng=4 ad=0.76p as=1.36p pd=5.52u ps=9.36u

* RETENTION CLAMP
* Diode-connected PMOS, long and narrow so that it runs above threshold at the
* hot corners. There its drop grows with the square root of the array leakage
* rather than its logarithm, so the rail sits deeper at ff, where the array
* leaks most, than a subthreshold clamp could hold it while fs stays above its
* retention voltage. 6 um puts ff at 0.45 V and fs at 0.39 V over mismatch.
xmclamp clamp vcell vcell vddc sg13_lv_pmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Series cut switch, open in shutdown and rail test. It carries the clamp's
* current at under 3 mV of drop, and its length holds its shutdown
* leakage to a fraction of a nA, where 0.13 um would leak 4 nA at ff.
xmcut vddc cut_g clamp vddc sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* MODE GATE DRIVE
* Always on and static between mode changes, so every stage is sized for leakage
* alone: the narrowest NMOS at minimum length and a long narrow PMOS. The NMOS
* is not lengthened, because longer sg13_lv NMOS leak more.
xmcutp1 cut_b cut vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmcutn1 cut_b cut vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmcutp2 cut_g cut_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmcutn2 cut_g cut_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmtestp1 test_b test vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmtestn1 test_b test vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmtestp2 test_g test_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmtestn2 test_g test_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* VCELL_TEST SWITCH
* A PMOS alone stops passing the rail below its threshold, so a PMOS and an NMOS
* stack share the range. The worst on-resistance falls near mid-rail at ss, where
* both are near threshold. The PMOS well is on VDD, above any level of the port.
* 12 um at 0.35 um carries the upper half of the range and leaks little awake.
xmportp vcell test_b vcell_test vdd sg13_lv_pmos w=12u l=0.35u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* Two 4 um NMOS in series carry the lower half. Off, their middle node rises and
* turns the upper one further off, which about halves the sleep leakage of a single
* device of the same on-resistance. 0.18 um gives more conductance at mid-rail
* for each nA of leakage than the minimum length.
xmportn1 vcell test_g port_mid vss sg13_lv_nmos w=4u l=0.18u ng=1 ad=1.36p as=0.76p pd=8.68u ps=4.38u
xmportn2 port_mid test_g vcell_test vss sg13_lv_nmos w=4u l=0.18u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u

* VPERI SWITCH
* A small first segment charges the collapsed periphery, and the wide one
* follows two gate stages later to hold VPERI under load. Its off-current is
* the largest share of shutdown, so both are 0.18 um long: 49 nA at ff against
* 86 nA at 0.15 um, for 0.6 ns more to 80% of VDD at ss.
xmperi1 vperi gate1 vddp vddp sg13_lv_pmos w=4u l=0.18u ng=4 ad=0.76p as=1.36p pd=5.52u ps=9.36u
xmperi2 vperi gate3 vddp vddp sg13_lv_pmos w=40u l=0.18u ng=20 ad=7.6p as=8.36p pd=48u ps=52u

* SLEEP PULL-DOWNS
* Left floating, VPERI took milliseconds to collapse at the cold corners, so the
* retention window would open on a state that depended on the sleep's length.
* 10 pC of periphery comes down within about a microsecond at every corner.
xmpdperi vperi pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends devnap_header

.subckt tree18 d ck ck625 ck312 ck156 q7 q6 q5 q4 q3 q2 q1 q0 vdd gnd

* local clocks, one inverter on each shared line
xick_n ckb ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one flop clock and the next inverter
xick_p ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xickc_n ckc ckb gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ the input flop's second phase
xickc_p ckc ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xi625a_n c625b ck625 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ two flop phases, a latch and the next inverter
xi625a_p c625b ck625 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi625b_n c625 c625b gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ two flop phases, a latch and the next inverter
xi625b_p c625 c625b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi625c_n c625d c625 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ late falling-edge clock, one flop
xi625c_p c625d c625 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi312a_n c312b ck312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ two flop phases, two latches and the next inverter
xi312a_p c312b ck312 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi312b_n c312 c312b gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ four flop phases, two latches and the next inverter
xi312b_p c312 c312b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi312c_n c312d c312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ late falling-edge clock, two flops
xi312c_p c312d c312 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi156a_n c156b ck156 gnd gnd sg13_lv_nmos w=1u l=0.13u $ eight flop phases, four latches and the next inverter
xi156a_p c156b ck156 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi156b_n c156 c156b gnd gnd sg13_lv_nmos w=1u l=0.13u $ eight flop phases and four latches
xi156b_p c156 c156b vdd vdd sg13_lv_pmos w=2u l=0.13u

* input, taken on ck falling: d changes after ck rises and ck625 toggles after ck rises,
* so this half-cycle stage puts the first 1:2 stage's edges in the middle of its input's bits
xin d ckb ckc r vdd gnd tree_flop

* 1:2 on ck625, both bits released on its rising edge: the older one taken on the falling edge and
* passed on by a latch open while ck625 is high, the newer one taken on the rising edge. The older
* bit's flop runs on the late clock, so the latch is shut before that flop's output moves.
xs1o r c625d c625 e1 vdd gnd tree_flop
xs1n r c625 c625b b1 vdd gnd tree_flop
xl1 e1 c625 c625b b0 vdd gnd tree_latch

* 1:2 on ck312, the same way; s0 to s3 carry bits 0 to 3 of every four
xs2o0 b0 c312d c312 e20 vdd gnd tree_flop
xs2n0 b0 c312 c312b s2 vdd gnd tree_flop
xl20 e20 c312 c312b s0 vdd gnd tree_latch
xs2o1 b1 c312d c312 e21 vdd gnd tree_flop
xs2n1 b1 c312 c312b s3 vdd gnd tree_flop
xl21 e21 c312 c312b s1 vdd gnd tree_latch

* 1:2 on ck156, both bits released on its falling edge, half a period from the logic's capture on
* ck156 rising: the older one taken on the rising edge and passed on by a latch open while ck156 is
* low, the newer one taken on the falling edge
xs3o0 s0 c156 c156b e30 vdd gnd tree_flop
xs3n0 s0 c156b c156 q4 vdd gnd tree_flop
xl30 e30 c156b c156 q0 vdd gnd tree_latch
xs3o1 s1 c156 c156b e31 vdd gnd tree_flop
xs3n1 s1 c156b c156 q5 vdd gnd tree_flop
xl31 e31 c156b c156 q1 vdd gnd tree_latch
xs3o2 s2 c156 c156b e32 vdd gnd tree_flop
xs3n2 s2 c156b c156 q6 vdd gnd tree_flop
xl32 e32 c156b c156 q2 vdd gnd tree_latch
xs3o3 s3 c156 c156b e33 vdd gnd tree_flop
xs3n3 s3 c156b c156 q7 vdd gnd tree_flop
xl33 e33 c156b c156 q3 vdd gnd tree_latch

* wiring
xwckb ckb gnd cparasitic c=1f
xwckc ckc gnd cparasitic c=1f
xwc625b c625b gnd cparasitic c=2f
xwc625 c625 gnd cparasitic c=2f
xwc625d c625d gnd cparasitic c=1f
xwc312b c312b gnd cparasitic c=2f
xwc312 c312 gnd cparasitic c=3f
xwc312d c312d gnd cparasitic c=2f
xwc156b c156b gnd cparasitic c=6f
xwc156 c156 gnd cparasitic c=6f
xwq0 q0 gnd cparasitic c=20f $ estimate: about 100 um to the logic's din pins
xwq1 q1 gnd cparasitic c=20f
xwq2 q2 gnd cparasitic c=20f
xwq3 q3 gnd cparasitic c=20f
xwq4 q4 gnd cparasitic c=20f
xwq5 q5 gnd cparasitic c=20f
xwq6 q6 gnd cparasitic c=20f
xwq7 q7 gnd cparasitic c=20f

.ends tree18

.subckt tree_flop d ck ckb q vdd gnd

* clocked-CMOS master and slave on the tree's shared phases: a clocked inverter drives only while its
* clock pair lets it, so a skew between ck and ckb in either direction opens no path from d to q
* master, driving while ck is low
xm_pd ma d vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_pc m ck ma vdd sg13_lv_pmos w=1u l=0.13u $ clock devices next to the stored node, so d moving behind a shut clock shares no charge with it
xm_nc m ckb mb gnd sg13_lv_nmos w=0.5u l=0.13u
xm_nd mb d gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* slave, driving while ck is high
xs_pd sa m vdd vdd sg13_lv_pmos w=1u l=0.13u
xs_pc s ckb sa vdd sg13_lv_pmos w=1u l=0.13u
xs_nc s ck sb gnd sg13_lv_nmos w=0.5u l=0.13u
xs_nd sb m gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* output
xo1n qb s gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ keeps the stored node's load small
xo1p qb s vdd vdd sg13_lv_pmos w=1u l=0.13u
xo2n q qb gnd gnd sg13_lv_nmos w=1u l=0.13u $ two flop inputs and 10 fF of wire in about 50 ps
xo2p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wiring
xwm m gnd cparasitic c=1f
xws s gnd cparasitic c=1f
xwqb qb gnd cparasitic c=1f
xwq q gnd cparasitic c=10f

.ends tree_flop

.subckt tree_latch d en enb q vdd gnd

* clocked-CMOS latch, open while en is high; x is dynamic while shut, for at most half a ck156 period
xl_pd xa d vdd vdd sg13_lv_pmos w=1u l=0.13u
xl_pc x enb xa vdd sg13_lv_pmos w=1u l=0.13u
xl_nc x en xb gnd sg13_lv_nmos w=0.5u l=0.13u
xl_nd xb d gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* output
xon q x gnd gnd sg13_lv_nmos w=1u l=0.13u $ as the flops' output drivers
xop q x vdd vdd sg13_lv_pmos w=2u l=0.13u

* wiring
xwx x gnd cparasitic c=1f
xwq q gnd cparasitic c=10f

.ends tree_latch

.subckt tree18 d ck ck625 ck312 ck156 q7 q6 q5 q4 q3 q2 q1 q0 vdd gnd

* local clocks, one inverter on each shared line
xick_n ckb ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ the next inverter
xick_p ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xickc_n ckc ckb gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ the input flop's early phase and its late clock's inverter
xickc_p ckc ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xickd_n ckd ckc gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ late falling-edge clock for the input flop: at slow d arrives about 40 ps before ck falls, and a rising d needs its master's pmos open about 50 ps longer
xickd_p ckd ckc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi625a_n c625b ck625 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ two flop phases, a latch and the next inverter
xi625a_p c625b ck625 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi625b_n c625 c625b gnd gnd sg13_lv_nmos w=1u l=0.13u $ two flop phases, a latch and the next inverter, following c625b within about 30 ps, the time a stored node floats
xi625b_p c625 c625b vdd vdd sg13_lv_pmos w=2u l=0.13u
xi625c_n c625d c625 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ late falling-edge clock, one flop; small, since a larger one overshoots c625d by 50 mV on fast c625 edges
xi625c_p c625d c625 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi312a_n c312b ck312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ two flop phases, two latches and the next inverter
xi312a_p c312b ck312 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi312b_n c312 c312b gnd gnd sg13_lv_nmos w=1u l=0.13u $ four flop phases, two latches and the next inverter, following c312b within about 40 ps, as xi625b
xi312b_p c312 c312b vdd vdd sg13_lv_pmos w=2u l=0.13u
xi312c_n c312d c312 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ late falling-edge clock, two flops, small as xi625c
xi312c_p c312d c312 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi156a_n c156b ck156 gnd gnd sg13_lv_nmos w=1u l=0.13u $ eight flop phases, four latches and the next inverter
xi156a_p c156b ck156 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi156b_n c156 c156b gnd gnd sg13_lv_nmos w=2u l=0.13u $ eight flop phases and four latches, following c156b within about 40 ps, as xi625b
xi156b_p c156 c156b vdd vdd sg13_lv_pmos w=4u l=0.13u

* input, taken on ck falling: d changes after ck rises and ck625 toggles after ck rises,
* so this half-cycle stage puts the first 1:2 stage's edges in the middle of its input's bits
xin d ckd ckc r vdd gnd tree_flop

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
xwckd ckd gnd cparasitic c=1f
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

* master, transparent while ck is low
xt1n d ckb m gnd sg13_lv_nmos w=0.3u l=0.13u $ clocked devices small: a stored node floats for the skew between ck and ckb, and their overlap sets its kick
xt1p d ck m vdd sg13_lv_pmos w=0.3u l=0.13u
xm1n mb m gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ gate load holds m within 40 mV of the rails at fast
xm1p mb m vdd vdd sg13_lv_pmos w=3u l=0.13u
xk1n k1 mb gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ keeper, through a tgate so no stack node is left floating
xk1p k1 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xf1n k1 ck m gnd sg13_lv_nmos w=0.15u l=0.13u
xf1p k1 ckb m vdd sg13_lv_pmos w=0.15u l=0.13u

* slave, transparent while ck is high
xt2n mb ck s gnd sg13_lv_nmos w=0.3u l=0.13u
xt2p mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u
xs1n sb s gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ keeper drive only
xs1p sb s vdd vdd sg13_lv_pmos w=1u l=0.13u
xk2n k2 sb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xk2p k2 sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xf2n k2 ckb s gnd sg13_lv_nmos w=0.15u l=0.13u
xf2p k2 ck s vdd sg13_lv_pmos w=0.15u l=0.13u

* output
xqn q s gnd gnd sg13_lv_nmos w=1u l=0.13u $ two stage inputs and 10 fF of wire in about 50 ps, and with xs1 the gate load on s
xqp q s vdd vdd sg13_lv_pmos w=2u l=0.13u

* wiring
xwm m gnd cparasitic c=1f
xwmb mb gnd cparasitic c=1f
xwk1 k1 gnd cparasitic c=1f
xws s gnd cparasitic c=1f
xwsb sb gnd cparasitic c=1f
xwk2 k2 gnd cparasitic c=1f
xwq q gnd cparasitic c=10f

.ends tree_flop

.subckt tree_latch d en enb q vdd gnd

* latch, transparent while en is high
xtn d en x gnd sg13_lv_nmos w=0.3u l=0.13u $ as the flops' tgates
xtp d enb x vdd sg13_lv_pmos w=0.3u l=0.13u
xbn xb x gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ gate load on x, as xm1 in the flop
xbp xb x vdd vdd sg13_lv_pmos w=3u l=0.13u
xkn k xb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xkp k xb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xfn k enb x gnd sg13_lv_nmos w=0.15u l=0.13u
xfp k en x vdd sg13_lv_pmos w=0.15u l=0.13u

* output
xon q xb gnd gnd sg13_lv_nmos w=1u l=0.13u $ as the flops' output drivers
xop q xb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wiring
xwx x gnd cparasitic c=1f
xwxb xb gnd cparasitic c=1f
xwk k gnd cparasitic c=1f
xwq q gnd cparasitic c=10f

.ends tree_latch

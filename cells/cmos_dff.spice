.subckt cmos_dff d ck q vdd gnd

* local clock phases
xckn1 cn ck gnd gnd sg13_lv_nmos w=1u l=0.13u $ wide nmos holds cn low against the kick from a slow ck fall
xckp1 cn ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xckn2 cp cn gnd gnd sg13_lv_nmos w=1u l=0.13u $ cp follows cn within a few ps, so their kicks on the master node cancel
xckp2 cp cn vdd vdd sg13_lv_pmos w=2u l=0.13u

* input buffer
xdn di d gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ isolates d from the master node and the tgate kickback
xdp di d vdd vdd sg13_lv_pmos w=1u l=0.13u
xdc gnd di gnd gnd sg13_lv_nmos w=1u l=0.5u $ gate capacitance: a d edge that meets a ck fall kicked di 50 mV past vdd

* master, transparent while ck is low
xt1n di cn m gnd sg13_lv_nmos w=0.5u l=0.13u
xt1p di cp m vdd sg13_lv_pmos w=0.5u l=0.13u
xm1n mb m gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ its gate load holds m within 45 mV of the rails as the clock phases turn
xm1p mb m vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the slave through its tgate
xk1n k1 mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ keeper, through a tgate so no stack node is left floating
xk1p k1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf1n k1 cp m gnd sg13_lv_nmos w=0.3u l=0.13u
xf1p k1 cn m vdd sg13_lv_pmos w=0.3u l=0.13u

* slave, transparent while ck is high
xt2n mb cp s gnd sg13_lv_nmos w=0.5u l=0.13u
xt2p mb cn s vdd sg13_lv_pmos w=0.5u l=0.13u
xs1n sb s gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xs1p sb s vdd vdd sg13_lv_pmos w=1u l=0.13u
xk2n k2 sb gnd gnd sg13_lv_nmos w=1u l=0.13u
xk2p k2 sb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xf2n k2 cn s gnd sg13_lv_nmos w=0.3u l=0.13u
xf2p k2 ck s vdd sg13_lv_pmos w=0.3u l=0.13u $ on ck, not cp, so s is held before its tgate opens as ck falls
xk2c gnd k2 gnd gnd sg13_lv_nmos w=1u l=0.5u $ gate capacitance: the clock edges through the keeper tgate kicked k2 past vdd as cn fell below ground

* output driver
xqn q sb gnd gnd sg13_lv_nmos w=1u l=0.13u $ next flop input plus 10 fF of wire in about 50 ps
xqp q sb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wiring
xwcn cn gnd cparasitic c=1f
xwcp cp gnd cparasitic c=1f
xwdi di gnd cparasitic c=1f
xwm m gnd cparasitic c=1f
xwmb mb gnd cparasitic c=1f
xwk1 k1 gnd cparasitic c=1f
xws s gnd cparasitic c=1f
xwsb sb gnd cparasitic c=1f
xwk2 k2 gnd cparasitic c=1f
xwire q gnd cparasitic c=10f

.ends cmos_dff

.subckt div8 ck ck625 ck312 ck156 vdd gnd

* ck625, toggling on ck rising
xf625 t625 ck q625 vdd gnd cmos_dff
xt625n t625 q625 gnd gnd sg13_lv_nmos w=1u l=0.13u $ toggle feedback, also the clock of the next stage, so that stage toggles on ck625 falling
xt625p t625 q625 vdd vdd sg13_lv_pmos w=2u l=0.13u

* ck312, toggling on ck625 falling
xf312 t312 t625 q312 vdd gnd cmos_dff
xt312n t312 q312 gnd gnd sg13_lv_nmos w=1u l=0.13u
xt312p t312 q312 vdd vdd sg13_lv_pmos w=2u l=0.13u

* ck156, toggling on ck312 falling
xf156 t156 t312 q156 vdd gnd cmos_dff
xt156n t156 q156 gnd gnd sg13_lv_nmos w=1u l=0.13u
xt156p t156 q156 vdd vdd sg13_lv_pmos w=2u l=0.13u

* output buffers
xb625an b625 q625 gnd gnd sg13_lv_nmos w=1u l=0.13u
xb625ap b625 q625 vdd vdd sg13_lv_pmos w=2u l=0.13u
xb625n ck625 b625 gnd gnd sg13_lv_nmos w=4u l=0.13u $ ten trees' first ck625 inverters (about 30 fF) and 100 fF of wire, edges near 90 ps (20 to 80 %)
xb625p ck625 b625 vdd vdd sg13_lv_pmos w=8u l=0.13u
xb312an b312 q312 gnd gnd sg13_lv_nmos w=1u l=0.13u
xb312ap b312 q312 vdd vdd sg13_lv_pmos w=2u l=0.13u
xb312n ck312 b312 gnd gnd sg13_lv_nmos w=4u l=0.13u $ as ck625
xb312p ck312 b312 vdd vdd sg13_lv_pmos w=8u l=0.13u
xb156an b156 q156 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
xb156ap b156 q156 vdd vdd sg13_lv_pmos w=3u l=0.13u
xb156n ck156 b156 gnd gnd sg13_lv_nmos w=6u l=0.13u $ ten trees (about 60 fF), the logic's clock root buffer (17 fF) and 150 fF of wire
xb156p ck156 b156 vdd vdd sg13_lv_pmos w=12u l=0.13u

* wiring
xwt625 t625 gnd cparasitic c=2f
xwt312 t312 gnd cparasitic c=2f
xwt156 t156 gnd cparasitic c=2f
xwb625 b625 gnd cparasitic c=2f
xwb312 b312 gnd cparasitic c=2f
xwb156 b156 gnd cparasitic c=2f
xw625 ck625 gnd cparasitic c=100f $ estimate: one line along ten trees in a row, about 500 um
xw312 ck312 gnd cparasitic c=100f $ estimate, as ck625
xw156 ck156 gnd cparasitic c=150f $ estimate: the line along the trees and about 250 um more to the logic's clock root

.ends div8

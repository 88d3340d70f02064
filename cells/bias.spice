.subckt bias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd gnd

* reference input
* the nmos diode is sized to its zero-temperature-coefficient point, so the pin voltage, and with it the
* current that the reference source's shunt takes, stays flat from -20 to 85 C
xmin iref iref gnd gnd sg13_lv_nmos w=2u l=2u m=8 $ about 10 uA a finger, pin near 0.43 V
xmnthr vbp_thr iref gnd gnd sg13_lv_nmos w=2u l=2u m=2
xmnptat ptat_mirror iref gnd gnd sg13_lv_nmos w=2u l=2u m=6

* threshold dac unit
* the front end's smallest pulse falls 10 to 16 % from -20 to 85 C, so one ptat unit is taken from the flat
* 20 uA: the unit then falls about 8 % over the range and the threshold follows the pulse
xmpthr vbp_thr vbp vdd vdd sg13_lv_pmos w=1u l=1u
xmthr vbp_thr vbp_thr vdd vdd sg13_lv_pmos w=2.9u l=1u $ 14.5 uA, 5 uA a 1u/1u unit at 27 C
xcthr vdd vbp_thr cap_cmim w=40u l=40u $ 2.4 pF holds the line through a full-scale code step

* ptat input, 60 uA into a diode
xmpd ptat_mirror ptat_mirror vdd vdd sg13_lv_pmos w=12u l=1u
xmpo ptat_in ptat_mirror vdd vdd sg13_lv_pmos w=12u l=1u
xqin ptat_in ptat_in gnd gnd npn13G2 Nx=1

* widlar cell, loop-free so that the bias has one state at every supply level
xrb ptat_in widlar_base gnd rppd w=0.5u l=19u $ 10 kOhm limits the base current while vdd is still low
xqw vbp widlar_base core_emitter gnd npn13G2 Nx=8 $ vt ln(8 x 60 uA / 20 uA) = 83 mV
xrw core_emitter gnd gnd rppd w=0.5u l=8.6u $ 4.1 kOhm: 20 uA ptat over r
xmd vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u $ vbp unit, 1u/1u carries 5 uA
xcp vdd vbp cap_cmim w=20u l=20u

* unit references, 40 pmos units of 5 uA for each 200 uA npn unit
xmfe vbn_fe vbp vdd vdd sg13_lv_pmos w=1u l=1u m=160 $ four units: base current of 40 tails is a few percent
xqfe vbn_fe vbn_fe emitter_fe gnd npn13G2 Nx=4
xrfe emitter_fe gnd gnd rppd w=4u l=2u
xmck vbn_ck vbp vdd vdd sg13_lv_pmos w=1u l=1u m=200 $ five units for 60 tails
xqck vbn_ck vbn_ck emitter_ck gnd npn13G2 Nx=5
xrck emitter_ck gnd gnd rppd w=5u l=2u
xmdig vbn_dig vbp vdd vdd sg13_lv_pmos w=1u l=1u m=400 $ ten units for 200 tails
xqdig vbn_dig vbn_dig emitter_dig gnd npn13G2 Nx=10
xrdig emitter_dig gnd gnd rppd w=10u l=2u

* decoupling
xcfe vbn_fe gnd cap_cmim w=36u l=36u $ 2 pF against tail kickback
xcck vbn_ck gnd cap_cmim w=36u l=36u
xcdig vbn_dig gnd cap_cmim w=50u l=50u

* vref, one unit drop of 0.85 V below vcc
xrv vcc vref gnd rppd w=0.5u l=13.9u $ 8.5 kOhm at 100 uA
xrvc vref collector_v gnd rppd w=0.5u l=5.8u $ 3 kOhm holds the sink below 1.6 V vce at the fast corner
xqv collector_v vbn_fe emitter_v gnd npn13G2 Nx=1
xrv2 emitter_v gnd gnd rppd w=0.5u l=2u $ half a unit
xcv vcc vref cap_cmim w=50u l=50u

* wire
xwfe vbn_fe gnd cparasitic c=50f
xwck vbn_ck gnd cparasitic c=50f
xwdig vbn_dig gnd cparasitic c=100f
xwv vref gnd cparasitic c=20f
.ends bias

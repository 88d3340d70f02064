.subckt bias iref vbn_fe vbn_ck vbn_dig vbp vref vcc vdd gnd

* one tail line: the line is servoed onto the base of a diode-connected unit replica
.subckt bias_line reference line tail vcc vdd gnd pulldown=2 decouple=100u

* error amplifier
xqa amp_mirror reference amp_tail gnd npn13G2 Nx=1
xqb amp_out line amp_tail gnd npn13G2 Nx=1
xmt amp_tail tail gnd gnd sg13_lv_nmos w=4u l=1u $ about 3 uA from the iref line
xmla amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=2u l=1u
xmlb amp_out amp_mirror vdd vdd sg13_lv_pmos w=2u l=1u
xcomp vdd amp_out cap_cmim w=40u l=40u $ 2.4 pF dominant pole, loop crosses over near 5 MHz

* crossing to the vcc domain
xme sense amp_out sense_source vdd sg13_lv_pmos w=10u l=1u m=10 $ wide so amp_out sits near amp_mirror
xrs vdd sense_source gnd rppd w=1u l=5u $ gain after the amplifier about 2
xqsd sense sense gnd gnd npn13G2 Nx=1
xqsc sink_drop sense gnd gnd npn13G2 Nx=1
xrsd follower_base sink_drop gnd rppd w=0.5u l=30u

* the bleed holds the sink below 1.6 V Vce while the loop is still off at power-up
xrbleed sink_drop gnd gnd rppd w=0.5u l=38u

* beta-helper follower
xrp vcc follower_base gnd rppd w=0.5u l=20u $ about 70 uA, of which the sink takes 40 uA at typ
xrc vcc follower_collector gnd rppd w=1u l={5.2u/pulldown} $ 0.3 V drop keeps the follower below 1.6 V Vce
xqh follower_collector follower_base line gnd npn13G2 Nx=1
xqpd line line pulldown_emitter gnd npn13G2 Nx={pulldown} $ follower bias, one unit current each
xrpd pulldown_emitter gnd gnd rppd w={pulldown*1u} l=2u
xdecouple line gnd cap_cmim w={decouple} l={decouple} $ 15 pF
.ends bias_line

* reference input
xmin iref iref gnd gnd sg13_lv_nmos w=4u l=1u m=25 $ holds the pin near 0.29 V

* ptat core
xq1 ptat_sense ptat_base gnd gnd npn13G2 Nx=1
xq2 ptat_base ptat_base ptat_emitter gnd npn13G2 Nx=8
xr2 ptat_emitter gnd gnd rppd w=1u l=10.42u $ 20 uA from VT ln 8
xm1 ptat_sense ptat_gate vdd vdd sg13_lv_pmos w=10u l=1u m=4
xm2 ptat_base ptat_gate vdd vdd sg13_lv_pmos w=10u l=1u m=4
xm3 ptat_gate ptat_gate vdd vdd sg13_lv_pmos w=10u l=1u m=4
xm4 ptat_gate ptat_sense ptat_degenerate gnd sg13_lv_nmos w=2u l=1u
xr3 ptat_degenerate gnd gnd rppd w=0.5u l=29u $ lowers the loop gain and lifts ptat_sense off q1's base
xcptat ptat_sense gnd cap_cmim w=36u l=36u $ 2 pF dominant pole

* iref sinks a few microamps from the diode-connected gate at all times, so the core has no zero-current
* state; the loop sets the core current from q1 and q2 alone, whatever xm4 carries
xm5 ptat_gate iref gnd gnd sg13_lv_nmos w=4u l=1u

* vbe core
xq3 vbe_sense vbe_base gnd gnd npn13G2 Nx=1
xr1 vbe_base gnd gnd rppd w=0.5u l=70u $ 20 uA from the vbe of q3
xm6 vbe_base vbe_gate vdd vdd sg13_lv_pmos w=10u l=1u m=4
xm7 vbe_sense vbe_gate vdd vdd sg13_lv_pmos w=10u l=1u m=4
xm8 vbe_gate vbe_gate vdd vdd sg13_lv_pmos w=10u l=1u m=4
xm9 vbe_gate vbe_sense vbe_degenerate gnd sg13_lv_nmos w=2u l=1u
xr4 vbe_degenerate gnd gnd rppd w=0.5u l=29u
xcvbe vbe_base vbe_sense cap_cmim w=26u l=26u $ 1 pF miller across q3
xm10 vbe_gate iref gnd gnd sg13_lv_nmos w=4u l=1u $ start-up as in the ptat core

* unit references
xm12 reference_fe ptat_gate vdd vdd sg13_lv_pmos w=10u l=1u m=40 $ 200 uA ptat, wide for headroom
xqrfe reference_fe reference_fe reference_fe_emitter gnd npn13G2 Nx=1
xrrfe reference_fe_emitter gnd gnd rppd w=1u l=2u
xm13 reference_flat ptat_gate vdd vdd sg13_lv_pmos w=10.61u l=1u m=12
xm14 reference_flat vbe_gate vdd vdd sg13_lv_pmos w=12.745u l=1u m=21 $ vbe share that cancels the ptat slope
xqrfl reference_flat reference_flat reference_flat_emitter gnd npn13G2 Nx=1
xrrfl reference_flat_emitter gnd gnd rppd w=1u l=2u

* tail lines
xlfe reference_fe vbn_fe iref vcc vdd gnd bias_line pulldown=1 decouple=100u
xlck reference_flat vbn_ck iref vcc vdd gnd bias_line pulldown=1 decouple=100u
xldig reference_flat vbn_dig iref vcc vdd gnd bias_line pulldown=2 decouple=100u

* flat mirror for vref and vbp
xm15 vref_mirror ptat_gate vdd vdd sg13_lv_pmos w=10.686u l=1u m=6
xm16 vref_mirror vbe_gate vdd vdd sg13_lv_pmos w=13.488u l=1u m=10 $ same vbe share as reference_flat
xqvm vref_mirror vref_mirror gnd gnd npn13G2 Nx=5 $ 100 uA

* vbp line
xqvbp vbp vref_mirror gnd gnd npn13G2 Nx=1 $ 20 uA; an npn sink has no drain-voltage error
xm11 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u m=4
xcvbp vdd vbp cap_cmim w=60u l=60u $ 5.4 pF against dac switching

* vref
xqvn replica_drop vref_mirror gnd gnd npn13G2 Nx=5
xrvn vcc vref_replica gnd rppd w=0.5u l=16.06u $ 100 uA flat over R gives 0.85 V
xrvd vref_replica replica_drop gnd rppd w=0.5u l=10u $ 0.4 V drop keeps the sink below 1.6 V Vce
xqvt vref_tail vref_mirror gnd gnd npn13G2 Nx=10
xqv1 vref_collector vref_replica vref_tail gnd npn13G2 Nx=1
xqv2 vref vref vref_tail gnd npn13G2 Nx=1 $ shunt diode: vref equals vref_replica when both carry 100 uA
xrv1 vcc vref_collector gnd rppd w=0.5u l=16.06u
xrv2 vcc vref gnd rppd w=0.5u l=16.06u
xcvref vcc vref cap_cmim w=60u l=60u $ 5.4 pF to vcc, so vref follows vcc

* output wires
xwfe vbn_fe gnd cparasitic c=100f
xwck vbn_ck gnd cparasitic c=150f
xwdig vbn_dig gnd cparasitic c=300f
xwvbp vbp gnd cparasitic c=100f
xwvref vref gnd cparasitic c=50f
.ends bias

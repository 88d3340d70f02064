.subckt pi ip in qp qn g5 g4 g3 g2 g1 g0 ck outip outin outqp outqn outcp outcn vbn vcc vdd gnd

* code register
xrg5 g5 ck r5 vdd gnd cmos_dff
xrg4 g4 ck r4 vdd gnd cmos_dff
xrg3 g3 ck r3 vdd gnd cmos_dff
xrg2 g2 ck r2 vdd gnd cmos_dff
xrg1 g1 ck r1 vdd gnd cmos_dff
xrg0 g0 ck r0 vdd gnd cmos_dff
xnr5 nr5 r5 vdd gnd pi_inv
xnr4 nr4 r4 vdd gnd pi_inv
xnr3 nr3 r3 vdd gnd pi_inv
xnr2 nr2 r2 vdd gnd pi_inv
xnr1 nr1 r1 vdd gnd pi_inv
xnr0 nr0 r0 vdd gnd pi_inv

* decode
* every output is a read-once function of the register bits, or a choice between two of them
* that agree whenever the choice changes, so a one-bit gray step moves one cell select and
* nothing else glitches

* odd quadrant
xh4 h4 r5 r4 nr5 nr4 vdd gnd pi_aoi22
xnh4 nh4 r5 nr4 nr5 r4 vdd gnd pi_aoi22

* position in the quadrant, thermometer of the low four gray bits, folded at each msb
xw1 nw1 r1 r0 vdd gnd pi_nor2
xw3 nw3 r1 nr0 vdd gnd pi_nand2
xv1 v1 nr2 nw1 vdd gnd pi_nand2
xv2 v2 nr2 nr1 vdd gnd pi_nand2
xv3 v3 nr2 nw3 vdd gnd pi_nand2
xv5 nv5 r2 nw3 vdd gnd pi_nand2
xv6 nv6 r2 nr1 vdd gnd pi_nand2
xv7 nv7 r2 nw1 vdd gnd pi_nand2
xt1 nt1 r3 v1 vdd gnd pi_nor2
xt2 nt2 r3 v2 vdd gnd pi_nor2
xt3 nt3 r3 v3 vdd gnd pi_nor2
xt4 nt4 r3 r2 vdd gnd pi_nor2
xt5 t5 nr3 nv5 vdd gnd pi_nand2
xt6 t6 nr3 nv6 vdd gnd pi_nand2
xt7 t7 nr3 nv7 vdd gnd pi_nand2
xt9 nt9 r3 nv7 vdd gnd pi_nand2
xt10 nt10 r3 nv6 vdd gnd pi_nand2
xt11 nt11 r3 nv5 vdd gnd pi_nand2
xt12 nt12 r3 nr2 vdd gnd pi_nand2
xt13 t13 nr3 v3 vdd gnd pi_nor2
xt14 t14 nr3 v2 vdd gnd pi_nor2
xt15 t15 nr3 v1 vdd gnd pi_nor2
xnt5 nt5 t5 vdd gnd pi_inv
xnt6 nt6 t6 vdd gnd pi_inv
xnt7 nt7 t7 vdd gnd pi_inv
xnt13 nt13 t13 vdd gnd pi_inv
xnt14 nt14 t14 vdd gnd pi_inv
xnt15 nt15 t15 vdd gnd pi_inv

* cell select, high steers the cell to q: s(k) = t(k+1) or (h4 and t(k))
* cells join q from 0 up in even quadrants and leave it from 15 down in odd ones
xs0 s0 nh4 nt1 vdd gnd pi_nand2
xs1 s1 nh4 nt1 nt2 vdd gnd pi_oai21
xs2 s2 nh4 nt2 nt3 vdd gnd pi_oai21
xs3 s3 nh4 nt3 nt4 vdd gnd pi_oai21
xs4 s4 nh4 nt4 nt5 vdd gnd pi_oai21
xs5 s5 nh4 nt5 nt6 vdd gnd pi_oai21
xs6 s6 nh4 nt6 nt7 vdd gnd pi_oai21
xs7 s7 nh4 nt7 nr3 vdd gnd pi_oai21
xs8 s8 nh4 nr3 nt9 vdd gnd pi_oai21
xs9 s9 nh4 nt9 nt10 vdd gnd pi_oai21
xs10 s10 nh4 nt10 nt11 vdd gnd pi_oai21
xs11 s11 nh4 nt11 nt12 vdd gnd pi_oai21
xs12 s12 nh4 nt12 nt13 vdd gnd pi_oai21
xs13 s13 nh4 nt13 nt14 vdd gnd pi_oai21
xs14 s14 nh4 nt14 nt15 vdd gnd pi_oai21
xs15 s15 nh4 nt15 vdd gnd pi_nor2

* sign, gray bit 4 inverts i and bit 5 inverts q
* each sign drives 70 um of gate in the two cores against 14 um on a select. It must turn over ahead of the
* select on a downward quadrant step, or the end cell rejoins with the old sign, and the sign multiplexer acts
* well after a weight cell does. Too early a sign overshoots an upward step instead, so each last stage is sized
* to its selects' timing.
xd4a d4a nr4 vdd gnd pi_inv
xd4b d4b d4a vdd gnd pi_inv
xd4c si d4b vdd gnd pi_inv_sized wn=1u wp=2u $ leads s15 by 70 to 330 ps at slow (a 150 ps lead on 16 to 15 still stepped a code the wrong way)
xd5a d5a nr5 vdd gnd pi_inv
xd5b d5b d5a vdd gnd pi_inv
xd5c sq d5b vdd gnd pi_inv_sized wn=0.8u wp=1.5u $ leads s0 by 34 to 193 ps at slow (at 1/2 um a 179 ps lead on 31 to 32 overshot 1.7 codes)

* two cores on one register and decode: the q core takes (q, -i), so the same selects put it 16 codes
* after the i core, and the two can never hold different codes
xcorei ip in qp qn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq outip outin lip lin vbn vcc vdd gnd pi_core
xcoreq qp qn in ip s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq outqp outqn lqp lqn vbn vcc vdd gnd pi_core

* the divider and the edge retime hang from a follower of their own on the i limiter, so that the data
* and edge samplers alone load the two cores' outputs, four clock pairs each
xfollowc lip lin outcp outcn vbn vcc gnd pi_follower

* the same follower at a tenth of the current on the q limiter, so that the two limiters carry equal
* loads: without it the edge clock came 1.3 ps early at slow
xfollowq lqp lqn dqp dqn vbn vcc gnd pi_follower units=1
.ends pi

.subckt pi_core ip in qp qn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq outp outn lop lon vbn vcc vdd gnd

* weight cells, about one 200 uA unit each, steered between i and q so no tail ever turns off;
* the end cells are larger because a sum of near-sine clocks moves least per unit of weight near each axis
xw0 ci cq vbn s0 vdd gnd pi_cell weight=1.407
xw1 ci cq vbn s1 vdd gnd pi_cell weight=1.322
xw2 ci cq vbn s2 vdd gnd pi_cell weight=1.129
xw3 ci cq vbn s3 vdd gnd pi_cell weight=0.969
xw4 ci cq vbn s4 vdd gnd pi_cell weight=0.856
xw5 ci cq vbn s5 vdd gnd pi_cell weight=0.792
xw6 ci cq vbn s6 vdd gnd pi_cell weight=0.777
xw7 ci cq vbn s7 vdd gnd pi_cell weight=0.795
xw8 ci cq vbn s8 vdd gnd pi_cell weight=0.795
xw9 ci cq vbn s9 vdd gnd pi_cell weight=0.777
xw10 ci cq vbn s10 vdd gnd pi_cell weight=0.792
xw11 ci cq vbn s11 vdd gnd pi_cell weight=0.856
xw12 ci cq vbn s12 vdd gnd pi_cell weight=0.969
xw13 ci cq vbn s13 vdd gnd pi_cell weight=1.129
xw14 ci cq vbn s14 vdd gnd pi_cell weight=1.322
xw15 ci cq vbn s15 vdd gnd pi_cell weight=1.407

* sign muxes, 1 mA each, steered to the straight pair or the crossed one
xsi cia cib vbn si vdd gnd pi_cell units=5
xsq cqa cqb vbn sq vdd gnd pi_cell units=5

* cascode bias, about 0.7 V below vcc
* vcas sits above vcc - vbe so that the cascode emitters put the steering switches in saturation, and the
* tails get all that the switches leave them (vdd less the switch vgs)
xrcas1 vcc vcas gnd rppd w=0.5u l=8.75u $ 4.6 kohm and 12.1 kohm, 150 uA, with the cascodes' base current
xrcas2 vcas gnd gnd rppd w=0.5u l=23.6u
xccas vcas gnd cap_cmim w=10u l=10u

* i sign mux, straight pair for codes 0 to 15 and 48 to 63
xqia1 xin ip eia gnd npn13G2 Nx=1
xqia2 xip in eia gnd npn13G2 Nx=1
xqib1 xip ip eib gnd npn13G2 Nx=1
xqib2 xin in eib gnd npn13G2 Nx=1
xqcia eia vcas cia gnd npn13G2 Nx=1 $ 0.5 V vce at slow, from vcas 0.68 V below the mux collectors
xqcib eib vcas cib gnd npn13G2 Nx=1
xria cia gnd gnd rppd w=0.5u l=17u $ 10 kohm bleed so an idle cascode cannot float up
xrib cib gnd gnd rppd w=0.5u l=17u
xccia cia gnd cap_cmim w=10u l=10u $ takes half the kick of a switch gate on the idle side at a sign change
xccib cib gnd cap_cmim w=10u l=10u
xrimp vcc xip gnd rppd w=2u l=2u $ 290 ohm from vcc: 290 mV at 1 mA, and about 0.5 V vce on the core pairs at slow
xrimn vcc xin gnd rppd w=2u l=2u
xcim xip xin cap_cmim w=8u l=8u $ slows the edges toward a triangle

* q sign mux, straight pair for codes 0 to 31
xqqa1 xqn qp eqa gnd npn13G2 Nx=1
xqqa2 xqp qn eqa gnd npn13G2 Nx=1
xqqb1 xqp qp eqb gnd npn13G2 Nx=1
xqqb2 xqn qn eqb gnd npn13G2 Nx=1
xqcqa eqa vcas cqa gnd npn13G2 Nx=1
xqcqb eqb vcas cqb gnd npn13G2 Nx=1
xrqa cqa gnd gnd rppd w=0.5u l=17u
xrqb cqb gnd gnd rppd w=0.5u l=17u
xccqa cqa gnd cap_cmim w=10u l=10u
xccqb cqb gnd cap_cmim w=10u l=10u
xrqmp vcc xqp gnd rppd w=2u l=2u
xrqmn vcc xqn gnd rppd w=2u l=2u
xcqm xqp xqn cap_cmim w=8u l=8u

* interpolating pairs
xqi1 sn xip ei gnd npn13G2 Nx=2 $ 1.6 mA an emitter at full weight
xqi2 sp xin ei gnd npn13G2 Nx=2
xqq1 sn xqp eq gnd npn13G2 Nx=2
xqq2 sp xqn eq gnd npn13G2 Nx=2
xqci ei vcas ci gnd npn13G2 Nx=4 $ 3.2 mA with every cell on one side, 0.5 V vce at slow
xqcq eq vcas cq gnd npn13G2 Nx=4
xrci ci gnd gnd rppd w=0.5u l=70u $ 25 uA, an eighth of a cell, holds the idle side at codes 0, 16, 32 and 48
xrcq cq gnd gnd rppd w=0.5u l=70u
xrsp vcc sp gnd rppd w=4u l=2u $ 145 ohm: 460 mV at 3.2 mA, enough to switch the limiter at the 45 degree codes
xrsn vcc sn gnd rppd w=4u l=2u
xcs sp sn cap_cmim w=8u l=8u $ second pole, so the summed clocks come nearer a sine

* limiter
xql1 lon sp el gnd npn13G2 Nx=2
xql2 lop sn el gnd npn13G2 Nx=2
xrlp vcc lop gnd rppd w=3u l=2u $ 190 ohm: 300 mV at 1.6 mA
xrln vcc lon gnd rppd w=3u l=2u
xrlc el clt gnd rppd w=3u l=2u $ keeps the tail below 1.6 V vce at the fast corner
xqlt clt vbn ele gnd npn13G2 Nx=8 $ 1.6 mA
xrlt ele gnd gnd rppd w=8u l=2u

* output follower
xfollow lop lon outp outn vbn vcc gnd pi_follower units=7 $ 1.4 mA a side into the four clock pairs of two samplers, the slew that 2 mA gave six
.ends pi_core

.subckt pi_follower inp inn outp outn vbn vcc gnd units=10
xqp vcc inp outp gnd npn13G2 Nx=2 $ 1 mA an emitter
xqn vcc inn outn gnd npn13G2 Nx=2
xrp outp cp gnd rppd w=4u l={20e-6/units} $ the same drop at every current, so the source stays below 1.6 V vce
xrn outn cn gnd rppd w=4u l={20e-6/units}
xqsp cp vbn ep gnd npn13G2 Nx={units} $ 2 mA at ten units, into the six clock pairs of the divider and the edge retime
xrsp ep gnd gnd rppd w={units*1e-6} l=2u
xqsn cn vbn en gnd npn13G2 Nx={units}
xrsn en gnd gnd rppd w={units*1e-6} l=2u

* wire
xcwp outp gnd cparasitic c=30f
xcwn outn gnd cparasitic c=30f
.ends pi_follower

.subckt pi_cell a b vbn s vdd gnd units=1 weight=1

* make before break: the rising gate leads the falling one, so the tail collector never loses its path
xsnn sn s gnd gnd sg13_lv_nmos w={units*1e-6} l=0.13u
xsnp sn s vdd vdd sg13_lv_pmos w={units*2e-6} l=0.13u
xgan1 ga s gam gnd sg13_lv_nmos w={units*2e-6} l=0.13u $ kept small for the decode's load, about 60 ps into the switch gate
xgan2 gam gb gnd gnd sg13_lv_nmos w={units*2e-6} l=0.13u
xgap1 ga s vdd vdd sg13_lv_pmos w={units*2e-6} l=0.13u
xgap2 ga gb vdd vdd sg13_lv_pmos w={units*2e-6} l=0.13u
xgbn1 gb sn gbm gnd sg13_lv_nmos w={units*2e-6} l=0.13u
xgbn2 gbm ga gnd gnd sg13_lv_nmos w={units*2e-6} l=0.13u
xgbp1 gb sn vdd vdd sg13_lv_pmos w={units*2e-6} l=0.13u
xgbp2 gb ga vdd vdd sg13_lv_pmos w={units*2e-6} l=0.13u

* steering switches, in saturation below the raised cascodes: the tail sits at vdd less the switch vgs,
* and the 32 um width holds that vgs to 0.6 V cold at slow, for 0.45 V of tail vce
xma a ga tail gnd sg13_lv_nmos w={units*32e-6} l=0.13u
xmb b gb tail gnd sg13_lv_nmos w={units*32e-6} l=0.13u

* tail, always on
xq tail vbn emitter gnd npn13G2 Nx={units}
xr emitter gnd gnd rppd w={units*weight*1e-6} l=2u
.ends pi_cell

.subckt pi_inv y a vdd gnd
xmn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pi_inv

.subckt pi_inv_sized y a vdd gnd wn=0.5u wp=1u
xmn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends pi_inv_sized

.subckt pi_nand2 y a b vdd gnd
xmna y a mid gnd sg13_lv_nmos w=1u l=0.13u
xmnb mid b gnd gnd sg13_lv_nmos w=1u l=0.13u
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pi_nand2

.subckt pi_nor2 y a b vdd gnd
xmna y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmnb y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmpa y a mid vdd sg13_lv_pmos w=2u l=0.13u
xmpb mid b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends pi_nor2

.subckt pi_oai21 y a1 a2 b vdd gnd
xmna1 y a1 mid gnd sg13_lv_nmos w=1u l=0.13u
xmna2 y a2 mid gnd sg13_lv_nmos w=1u l=0.13u
xmnb mid b gnd gnd sg13_lv_nmos w=1u l=0.13u
xmpa1 y a1 pmid vdd sg13_lv_pmos w=2u l=0.13u
xmpa2 pmid a2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pi_oai21

.subckt pi_aoi22 y a1 a2 b1 b2 vdd gnd
xmna1 y a1 na gnd sg13_lv_nmos w=1u l=0.13u
xmna2 na a2 gnd gnd sg13_lv_nmos w=1u l=0.13u
xmnb1 y b1 nb gnd sg13_lv_nmos w=1u l=0.13u
xmnb2 nb b2 gnd gnd sg13_lv_nmos w=1u l=0.13u
xmpa1 pmid a1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpa2 pmid a2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpb1 y b1 pmid vdd sg13_lv_pmos w=2u l=0.13u
xmpb2 y b2 pmid vdd sg13_lv_pmos w=2u l=0.13u
.ends pi_aoi22

.subckt la_stage inp inn outp outn ep en top vbn gnd units=1 rcw=1u rcl=1u rew=1u rel=1u
xqp outn inp ep gnd npn13G2 Nx=1
xqn outp inn en gnd npn13G2 Nx=1
xre ep en gnd rppd w={rew} l={rel}
xrcp top outn gnd rppd w={rcw} l={rcl}
xrcn top outp gnd rppd w={rcw} l={rcl}

* split tails
xtp ep vbn tep gnd npn13G2 Nx={units}
xrtp tep gnd gnd rppd w={units*1u} l=2u
xtn en vbn ten gnd npn13G2 Nx={units}
xrtn ten gnd gnd rppd w={units*1u} l=2u

* wire
xwop outp gnd cparasitic c=5f
xwon outn gnd cparasitic c=5f
xwep ep gnd cparasitic c=3f
xwen en gnd cparasitic c=3f
.ends la_stage

.subckt la inp inn outp outn off5 off4 off3 off2 off1 off0 vbn vbp vcc vdd gnd

* gain stages
xrcm1 vcc top1 gnd rppd w=2u l=3.32u $ 462 Ohm drops 0.37 V so stage 1 stays below 1.6 V vce
xs1 inp inn o1p o1n e1p e1n top1 vbn gnd la_stage units=2 rcw=1u rcl=2.15u rew=1u rel=1.26u $ 0.4 mA a side, 625 Ohm loads, 395 Ohm between emitters
xcbw o1p o1n cap_cmim w=1.4u l=1.4u $ about 5 fF across stage 1 trims the noise bandwidth at the fast corner
xrcm2 vcc top2 gnd rppd w=4u l=1.13u $ 90 Ohm
xs2 o1p o1n o2p o2n e2p e2n top2 vbn gnd la_stage units=3 rcw=1u rcl=1.67u rew=1u rel=1.05u $ 0.6 mA a side, 500 Ohm loads, 341 Ohm
xs3 o2p o2n o3p o3n e3p e3n vcc vbn gnd la_stage units=3 rcw=1u rcl=1.15u rew=1u rel=0.58u $ 0.6 mA a side, 367 Ohm loads, 221 Ohm

* output followers
xfp vcc o3p outp gnd npn13G2 Nx=2
xfn vcc o3n outn gnd npn13G2 Nx=2
xrsp outp cfp gnd rppd w=1u l=0.9u $ 0.3 V off the tail vce
xrsn outn cfn gnd rppd w=1u l=0.9u
xtfp cfp vbn tfp gnd npn13G2 Nx=5 $ 1 mA
xrtfp tfp gnd gnd rppd w=5u l=2u
xtfn cfn vbn tfn gnd npn13G2 Nx=5
xrtfn tfn gnd gnd rppd w=5u l=2u
xwoutp outp gnd cparasitic c=10f
xwoutn outn gnd cparasitic c=10f

* offset dac
xcell5 off5 dacp dacn vbp vdd gnd la_dac_cell weight=32
xcell4 off4 dacp dacn vbp vdd gnd la_dac_cell weight=16
xcell3 off3 dacp dacn vbp vdd gnd la_dac_cell weight=8
xcell2 off2 dacp dacn vbp vdd gnd la_dac_cell weight=4
xcell1 off1 dacp dacn vbp vdd gnd la_dac_cell weight=2
xcell0 off0 dacp dacn vbp vdd gnd la_dac_cell weight=1

* npn mirrors into the stage 2 emitters
xqdp dacp dacp edp gnd npn13G2 Nx=1
xredp edp gnd gnd rppd w=2u l=1u
xqmp e2p dacp emp gnd npn13G2 Nx=1
xremp emp gnd gnd rppd w=2u l=1u
xqdn dacn dacn edn gnd npn13G2 Nx=1
xredn edn gnd gnd rppd w=2u l=1u
xqmn e2n dacn emn gnd npn13G2 Nx=1
xremn emn gnd gnd rppd w=2u l=1u
xwdacp dacp gnd cparasitic c=5f
xwdacn dacn gnd cparasitic c=5f
.ends la

.subckt la_dac_cell bit outp outn vbp vdd gnd weight=1
xmni bitb bit gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmpi bitb bit vdd vdd sg13_lv_pmos w=1u l=0.13u
xmps src vbp vdd vdd sg13_lv_pmos w=0.88u l=1u m={weight} $ 4.4 uA units from vbp
xmpp outp bitb src vdd sg13_lv_pmos w=0.5u l=0.13u m={weight}
xmpn outn bit src vdd sg13_lv_pmos w=0.5u l=0.13u m={weight}
.ends la_dac_cell

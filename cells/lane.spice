.subckt lane in ckip ckin ckqp ckqn iref off5 off4 off3 off2 off1 off0 thr5 thr4 thr3 thr2 thr1 thr0
+ pi5 pi4 pi3 pi2 pi1 pi0 d7 d6 d5 d4 d3 d2 d1 d0 e1 e0 ck1g25 vcc vdd gnd

* bias
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd gnd bias

* front end
xpad in vcc gnd pad_esd
xtia in dummy tiap tian vbn_fe vcc gnd tia
xhpf tiap tian hpfp hpfn vref gnd hpf
xla hpfp hpfn lap lan off5 off4 off3 off2 off1 off0 vbn_fe vbp vcc vdd gnd la
xlatch lap lan hlp hln thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp_thr vcc vdd gnd hyst_latch

* interpolators, i and q cores on one code register
xpi ckip ckin ckqp ckqn pi5 pi4 pi3 pi2 pi1 pi0 ck1g25 ckip_pi ckin_pi ckqp_pi ckqn_pi ckip_div ckin_div vbn_ck vcc vdd gnd pi

* half-rate samplers
xsd0 hlp hln ckip_pi ckin_pi d0p d0n vbn_dig vcc gnd sampler
xsd1 hlp hln ckin_pi ckip_pi d1p d1n vbn_dig vcc gnd sampler
xse0 hlp hln ckqp_pi ckqn_pi e0p e0n vbn_dig vcc gnd sampler
xse1 hlp hln ckqn_pi ckqp_pi e1p e1n vbn_dig vcc gnd sampler

* dividers
xdiv5 ckip_div ckin_div c2ip c2in c2qp c2qn vbn_ck vcc gnd div2
xdiv25 c2ip c2in c1ip c1in c1qp c1qn vbn_ck vcc gnd div2

* demultiplexers, d0 retimed by the phase that toggles after cki falls and d1 the other way round
* the divider chain puts the odd sampler's bit first in each group, so it feeds the even outputs
xdm0 d0p d0n c2qp c2qn c1qp c1qn m1p m1n m3p m3n m5p m5n m7p m7n vbn_dig vcc gnd demux14
xdm1 d1p d1n c2ip c2in c1qp c1qn m0p m0n m2p m2n m4p m4n m6p m6n vbn_dig vcc gnd demux14

* edge retime: each edge stream is first taken on cki (e0 rising, e1 falling), which leaves it timed like
* the data stream of its parity one 5 GHz period later, then it follows that stream's 2.5 and 1.25 GHz phases
* and keeps one sample in four, the one beside the last bit of the group, so that the two kept edges are adjacent
xre0 e0p e0n ckip_div ckin_div r0p r0n vbn_dig vcc gnd sampler
xre1 e1p e1n ckin_div ckip_div r1p r1n vbn_dig vcc gnd sampler
xrh0 r0p r0n c2qp c2qn h0p h0n vbn_dig vcc gnd sampler_half
xrh1 r1p r1n c2ip c2in h1p h1n vbn_dig vcc gnd sampler_half
xrq0 h0p h0n c1qp c1qn k0p k0n vbn_dig vcc gnd sampler_quarter
xrq1 h1p h1n c1qp c1qn k1p k1n vbn_dig vcc gnd sampler_quarter

* cml to cmos
xcv0 m0p m0n c0 vbn_dig vcc vdd gnd cml2cmos
xcv1 m1p m1n c1 vbn_dig vcc vdd gnd cml2cmos
xcv2 m2p m2n c2 vbn_dig vcc vdd gnd cml2cmos
xcv3 m3p m3n c3 vbn_dig vcc vdd gnd cml2cmos
xcv4 m4p m4n c4 vbn_dig vcc vdd gnd cml2cmos
xcv5 m5p m5n c5 vbn_dig vcc vdd gnd cml2cmos
xcv6 m6p m6n c6 vbn_dig vcc vdd gnd cml2cmos
xcv7 m7p m7n c7 vbn_dig vcc vdd gnd cml2cmos
xcve0 k0p k0n ce0 vbn_dig vcc vdd gnd cml2cmos
xcve1 k1p k1n ce1 vbn_dig vcc vdd gnd cml2cmos
xckbuf c1qn c1qp c1lp c1ln vbn_dig vcc gnd cml_buf
xcvck c1lp c1ln ck1g25 vbn_dig vcc vdd gnd cml2cmos wire=100f drive=6

* cmos retime
xfd0 c0 ck1g25 d0 vdd gnd cmos_dff
xfd1 c1 ck1g25 d1 vdd gnd cmos_dff
xfd2 c2 ck1g25 d2 vdd gnd cmos_dff
xfd3 c3 ck1g25 d3 vdd gnd cmos_dff
xfd4 c4 ck1g25 d4 vdd gnd cmos_dff
xfd5 c5 ck1g25 d5 vdd gnd cmos_dff
xfd6 c6 ck1g25 d6 vdd gnd cmos_dff
xfd7 c7 ck1g25 d7 vdd gnd cmos_dff
xfe0 ce0 ck1g25 e0 vdd gnd cmos_dff
xfe1 ce1 ck1g25 e1 vdd gnd cmos_dff
.ends lane

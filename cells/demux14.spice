.subckt demux14 dp dn ck2p ck2n ck1p ck1n q0p q0n q1p q1n q2p q2n q3p q3n vbn vcc gnd

* 1:2 at 2.5 GHz: late half captured at ck2 rising, early half at the falling edge before it,
* both passed on by slaves that change after ck2 rises
xlatemaster dp dn ck2n ck2p lmp lmn vbn vcc gnd cml_latch_half
xlateslave lmp lmn ck2p ck2n latep laten vbn vcc gnd cml_latch_half
xearlyfirst dp dn ck2p ck2n efp efn vbn vcc gnd cml_latch_half
xearlymaster efp efn ck2n ck2p emp emn vbn vcc gnd cml_latch_half
xearlyslave emp emn ck2p ck2n earlyp earlyn vbn vcc gnd cml_latch_half

* 1:2 of the early half at 1.25 GHz: q0 captured at ck1 falling, q2 at the next rising edge
xearlyfirst1 earlyp earlyn ck1p ck1n e1fp e1fn vbn vcc gnd cml_latch_quarter
xearlymaster1 e1fp e1fn ck1n ck1p e1mp e1mn vbn vcc gnd cml_latch_quarter
xearlyslave1 e1mp e1mn ck1p ck1n q0p q0n vbn vcc gnd cml_latch_quarter
xearlymaster2 earlyp earlyn ck1n ck1p e2mp e2mn vbn vcc gnd cml_latch_quarter
xearlyslave2 e2mp e2mn ck1p ck1n q2p q2n vbn vcc gnd cml_latch_quarter

* 1:2 of the late half: q1 at ck1 falling, q3 at the next rising edge
xlatefirst1 latep laten ck1p ck1n l1fp l1fn vbn vcc gnd cml_latch_quarter
xlatemaster1 l1fp l1fn ck1n ck1p l1mp l1mn vbn vcc gnd cml_latch_quarter
xlateslave1 l1mp l1mn ck1p ck1n q1p q1n vbn vcc gnd cml_latch_quarter
xlatemaster2 latep laten ck1n ck1p l2mp l2mn vbn vcc gnd cml_latch_quarter
xlateslave2 l2mp l2mn ck1p ck1n q3p q3n vbn vcc gnd cml_latch_quarter

* wire
xcwep earlyp gnd cparasitic c=5f
xcwen earlyn gnd cparasitic c=5f
xcwlp latep gnd cparasitic c=5f
xcwln laten gnd cparasitic c=5f
xcw0p q0p gnd cparasitic c=10f
xcw0n q0n gnd cparasitic c=10f
xcw1p q1p gnd cparasitic c=10f
xcw1n q1n gnd cparasitic c=10f
xcw2p q2p gnd cparasitic c=10f
xcw2n q2n gnd cparasitic c=10f
xcw3p q3p gnd cparasitic c=10f
xcw3n q3n gnd cparasitic c=10f
.ends demux14

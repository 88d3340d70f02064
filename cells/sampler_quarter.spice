.subckt sampler_quarter dp dn ckp ckn qp qn vbn vcc gnd

* master, transparent while ck is low
xmaster dp dn ckn ckp mp mn vbn vcc gnd cml_latch_quarter

* slave, transparent while ck is high
xslave mp mn ckp ckn qp qn vbn vcc gnd cml_latch_quarter

* wire
xcwmp mp gnd cparasitic c=3f
xcwmn mn gnd cparasitic c=3f
xcwqp qp gnd cparasitic c=10f
xcwqn qn gnd cparasitic c=10f
.ends sampler_quarter

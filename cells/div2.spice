.subckt div2 ckp ckn qip qin qqp qqn vbn vcc gnd

* loop, with the inversion at the input of the first latch
xlatchi bn bp ckp ckn ap an vbn vcc gnd cml_latch
xlatchq ap an ckn ckp bp bn vbn vcc gnd cml_latch

* outputs: qi toggles after ck rises, qq after ck falls
xefi ap an qip qin vbn vcc gnd ef2
xefq bp bn qqp qqn vbn vcc gnd ef2

* wire
xcwap ap gnd cparasitic c=3f
xcwan an gnd cparasitic c=3f
xcwbp bp gnd cparasitic c=3f
xcwbn bn gnd cparasitic c=3f
xcwip qip gnd cparasitic c=15f
xcwin qin gnd cparasitic c=15f
xcwqp qqp gnd cparasitic c=15f
xcwqn qqn gnd cparasitic c=15f
.ends div2

.subckt cml_latch_quarter dp dn ckp ckn qp qn vbn vcc gnd

* loads
xrp vcc qp gnd rppd w=1u l=3.1u $ 870 ohm: 0.36 V swing at slow, where the conducting pair keeps 0.41 V vce; the two trade one for one
xrn vcc qn gnd rppd w=1u l=3.1u

* track pair
xqtp qn dp track gnd npn13G2 Nx=1
xqtn qp dn track gnd npn13G2 Nx=1

* hold pair
xqhp qn qp hold gnd npn13G2 Nx=1
xqhn qp qn hold gnd npn13G2 Nx=1

* clock pair
xqcp track ckp tail gnd npn13G2 Nx=1
xqcn hold ckn tail gnd npn13G2 Nx=1

* tail
xqt tail vbn emitter gnd npn13G2 Nx=2 $ two 200 uA units: 0.4 mA for a 400 ps transparent phase at 1.25 GHz
xrt emitter gnd gnd rppd w=2u l=2u

* wire
xcwp qp gnd cparasitic c=5f
xcwn qn gnd cparasitic c=5f
xcwt track gnd cparasitic c=1f
xcwh hold gnd cparasitic c=1f
xcwc tail gnd cparasitic c=1f
.ends cml_latch_quarter

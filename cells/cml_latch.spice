.subckt cml_latch dp dn ckp ckn qp qn vbn vcc gnd

* loads
xrp vcc qp gnd rppd w=2u l=2u $ 290 ohm: 290 mV swing at 1 mA
xrn vcc qn gnd rppd w=2u l=2u

* track pair
xqtp qn dp track gnd npn13G2 Nx=1 $ 1 mA at one emitter, near peak ft
xqtn qp dn track gnd npn13G2 Nx=1

* hold pair
xqhp qn qp hold gnd npn13G2 Nx=1
xqhn qp qn hold gnd npn13G2 Nx=1

* clock pair
xqcp track ckp tail gnd npn13G2 Nx=1
xqcn hold ckn tail gnd npn13G2 Nx=1

* tail
xqt tail vbn emitter gnd npn13G2 Nx=5 $ five 200 uA units: 1 mA
xrt emitter gnd gnd rppd w=5u l=2u

* wire
xcwp qp gnd cparasitic c=5f
xcwn qn gnd cparasitic c=5f
xcwt track gnd cparasitic c=1f
xcwh hold gnd cparasitic c=1f
xcwc tail gnd cparasitic c=1f
.ends cml_latch

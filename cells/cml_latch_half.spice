.subckt cml_latch_half dp dn ckp ckn qp qn vbn vcc gnd

* loads
xrp vcc qp gnd rppd w=2u l=3.6u $ 500 ohm: 0.30 V swing at 0.6 mA, 0.32 V at slow
xrn vcc qn gnd rppd w=2u l=3.6u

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
xqt tail vbn emitter gnd npn13G2 Nx=3 $ three 200 uA units: 0.6 mA is enough for a 200 ps transparent phase at 2.5 GHz
xrt emitter gnd gnd rppd w=3u l=2u

* wire
xcwp qp gnd cparasitic c=5f
xcwn qn gnd cparasitic c=5f
xcwt track gnd cparasitic c=1f
xcwh hold gnd cparasitic c=1f
xcwc tail gnd cparasitic c=1f
.ends cml_latch_half

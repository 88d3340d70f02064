.subckt cml_buf inp inn outp outn vbn vcc gnd

* loads
xrp vcc outp gnd rppd w=1u l=2.4u $ 500 ohm: 300 mV swing at 0.6 mA
xrn vcc outn gnd rppd w=1u l=2.4u

* cascode, base near 2.2 V, since a clock-level input would leave the pair at 1.75 V vce
xqcp outp casbase cascodep gnd npn13G2 Nx=1
xqcn outn casbase cascoden gnd npn13G2 Nx=1
xrb1 vcc casbase gnd rppd w=0.5u l=5.5u $ 2.9 kOhm and 22 kOhm, 100 uA: the pair's vbc stays below 0.46 V with the clock from a low-density follower
xrb2 casbase gnd gnd rppd w=0.5u l=42u
xcb casbase gnd cap_cmim w=10u l=10u

* pair
xqp cascoden inp tail gnd npn13G2 Nx=1
xqn cascodep inn tail gnd npn13G2 Nx=1

* tail
xqt tail vbn emitter gnd npn13G2 Nx=3 $ three 200 uA units
xrt emitter gnd gnd rppd w=3u l=2u

* wire
xcwp outp gnd cparasitic c=10f
xcwn outn gnd cparasitic c=10f
.ends cml_buf

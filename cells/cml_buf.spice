.subckt cml_buf inp inn outp outn vbn vcc gnd

* loads
xrp vcc outp gnd rppd w=1u l=2.4u $ 500 ohm: 300 mV swing at 0.6 mA
xrn vcc outn gnd rppd w=1u l=2.4u

* pair, input at clock level and output at collector level
xqp outn inp tail gnd npn13G2 Nx=1
xqn outp inn tail gnd npn13G2 Nx=1

* tail
xqt tail vbn emitter gnd npn13G2 Nx=3 $ three 200 uA units
xrt emitter gnd gnd rppd w=3u l=2u

* wire
xcwp outp gnd cparasitic c=10f
xcwn outn gnd cparasitic c=10f
.ends cml_buf

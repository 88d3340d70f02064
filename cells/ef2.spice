.subckt ef2 inp inn outp outn vbn vcc gnd

* followers
xqfp vcc inp outp gnd npn13G2 Nx=6 $ low current density lifts the clock level, and with it the tail of each latch it clocks
xqfn vcc inn outn gnd npn13G2 Nx=6

* tails
xrdp outp collectorp gnd rppd w=2u l=3.4u $ drops 0.3 V so the tail stays below 1.6 V vce at fast process, 2.625 V and 85 C
xrdn outn collectorn gnd rppd w=2u l=3.4u
xqtp collectorp vbn emitterp gnd npn13G2 Nx=3 $ three 200 uA units: 600 uA, enough to pull down the clock fan-out
xrtp emitterp gnd gnd rppd w=3u l=2u
xqtn collectorn vbn emittern gnd npn13G2 Nx=3
xrtn emittern gnd gnd rppd w=3u l=2u

* wire
xcwp outp gnd cparasitic c=5f
xcwn outn gnd cparasitic c=5f
.ends ef2

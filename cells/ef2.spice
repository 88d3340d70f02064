.subckt ef2 inp inn outp outn vbn vcc gnd

* followers
xqfp vcc inp outp gnd npn13G2 Nx=1
xqfn vcc inn outn gnd npn13G2 Nx=1

* tails
xrdp outp collectorp gnd rppd w=2u l=2u $ drops 175 mV so the tail stays below 1.6 V vce at the fast corner
xrdn outn collectorn gnd rppd w=2u l=2u
xqtp collectorp vbn emitterp gnd npn13G2 Nx=3 $ three 200 uA units: 600 uA, enough to pull down the clock fan-out
xrtp emitterp gnd gnd rppd w=3u l=2u
xqtn collectorn vbn emittern gnd npn13G2 Nx=3
xrtn emittern gnd gnd rppd w=3u l=2u

* wire
xcwp outp gnd cparasitic c=5f
xcwn outn gnd cparasitic c=5f
.ends ef2

.subckt tia inp inn outp outn vbn vcc gnd

* dummy input
xdummyg inn gnd cap_cmim w=10u l=9.9u   $ 150 fF, the pad and its diodes
xdummyv inn vcc cap_cmim w=8.1u l=8.1u   $ 100 fF, the photodiode junction

* input pair
xqinp colp inp tail gnd npn13G2 Nx=8   $ 2 mA each; nx 8 halves the base resistance, the largest noise source on 250 fF
* The pair and the neutralisation devices are each drawn as two halves, interleaved a b b a.
xqinn coln inn tail gnd npn13G2 Nx=8
xrcp vcc colp gnd rppd w=1u l=1.3u   $ 404 ohm, 0.85 V drop
xrcn vcc coln gnd rppd w=1u l=1.3u
xtail1 tail vbn tailsrc1 gnd npn13G2 Nx=10   $ 20 units, 4 mA
xrtail1 tailsrc1 gnd gnd rppd w=10u l=2u
xtail2 tail vbn tailsrc2 gnd npn13G2 Nx=10
xrtail2 tailsrc2 gnd gnd rppd w=10u l=2u

* miller neutralisation
* Each input sees the opposite collector through a base-collector junction 1.2 times its own
* device's, which cancels the Cbc times the loop gain and leaves 0.3 dB of peaking.
xneutp coln inp inp gnd npn13G2 Nx=10
xneutn colp inn inn gnd npn13G2 Nx=10

* feedback
* Rf is split between the collector and the follower output, so the input sits a quarter of a
* Vbe below the collector. This holds the input devices between 0.55 and 0.95 V of Vce from
* dark to the one level and leaves the tail 0.48 V at the slow corner.
xrfcp colp inp gnd rppd w=0.5u l=4.0u   $ 2.15 kohm
xrfep outn inp gnd rppd w=0.5u l=14.0u   $ 7.3 kohm, 1.66 kohm with the other leg
xrfcn coln inn gnd rppd w=0.5u l=4.0u
xrfen outp inn gnd rppd w=0.5u l=14.0u

* output followers
xqdrop vcc vcc efcol gnd npn13G2 Nx=4   $ drops a vbe so the followers stay below 1.6 V of Vce
xqefp efcol colp outn gnd npn13G2 Nx=8
xqefn efcol coln outp gnd npn13G2 Nx=8
xqsinkp outn vbn sinkp gnd npn13G2 Nx=8   $ 8 units, 1.6 mA into the 294 ohm hpf shunt
xrsinkp sinkp gnd gnd rppd w=8u l=2u
xqsinkn outp vbn sinkn gnd npn13G2 Nx=8
xrsinkn sinkn gnd gnd rppd w=8u l=2u
.ends tia

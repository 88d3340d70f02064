.subckt hyst_latch inp inn outp outn thr5 thr4 thr3 thr2 thr1 thr0 vbn vbp vcc vdd gnd

* cascode bias, one unit down a resistor string
xrcas1 vcc vcash gnd rppd w=0.5u l=3.1u $ 1.75 kOhm, 0.35 V below vcc at one unit
xrcas2 vcash vcasl gnd rppd w=0.5u l=6u $ 3.25 kOhm, vcasl 1 V below vcc
xrcas3 vcasl ccasb gnd rppd w=0.5u l=1.7u $ 1 kOhm keeps this npn below 1.6 V vce at the fast corner
xqcasb ccasb vbn ecasb gnd npn13G2 Nx=1
xrcasb ecasb gnd gnd rppd w=1u l=2u
xccash vcash gnd cap_cmim w=10u l=10u
xccasl vcasl gnd cap_cmim w=10u l=10u

* input pair, degenerated
xqinp cinp inp einp gnd npn13G2 Nx=2 $ halves the self-heating offset
xqinn cinn inn einn gnd npn13G2 Nx=2
xrdeg einp einn gnd rppd w=1u l=1.65u $ 490 Ohm: 3.4 mV per 12.5 uA code step
xqtinp einp vbn etinp gnd npn13G2 Nx=3 $ 0.6 mA each side, two thirds steered at the top code
xrtinp etinp gnd gnd rppd w=3u l=2u
xqtinn einn vbn etinn gnd npn13G2 Nx=3
xrtinn etinn gnd gnd rppd w=3u l=2u

* cascodes keep the input pair below 1.6 V vce
xqcinp coren vcash cinp gnd npn13G2 Nx=1
xqcinn corep vcash cinn gnd npn13G2 Nx=1

* core load
xrlp vcc corep gnd rppd w=2u l=2.05u $ 300 Ohm, about unit gain from the input
xrln vcc coren gnd rppd w=2u l=2.05u
xcwcp corep gnd cparasitic c=5f
xcwcn coren gnd cparasitic c=5f

* feedback pair
* its bases hang on the output stage, not on the core, so its current is fully switched at every code
* and the threshold is the dac current over the input transconductance, linear from code 1; code 0
* leaves it without current, a plain comparator
xqfbp coren outp efb gnd npn13G2 Nx=1
xqfbn corep outn efb gnd npn13G2 Nx=1
xqcfb efb vcasl cfb gnd npn13G2 Nx=1 $ holds the mirror below 1.6 V vce, also at code 0 where efb floats

* gain stage
xqap an corep ea gnd npn13G2 Nx=1
xqan ap coren ea gnd npn13G2 Nx=1
xrsa ea ta gnd rppd w=2u l=1.7u $ 0.2 V drop keeps the tail below 1.6 V vce at the fast corner
xqta ta vbn eta gnd npn13G2 Nx=4 $ 0.8 mA
xrta eta gnd gnd rppd w=4u l=2u
xrlap vcc ap gnd rppd w=1.55u l=2u $ 375 Ohm, 300 mV
xrlan vcc an gnd rppd w=1.55u l=2u
xcwap ap gnd cparasitic c=5f
xcwan an gnd cparasitic c=5f

* output stage
xqbp outn ap eb gnd npn13G2 Nx=2
xqbn outp an eb gnd npn13G2 Nx=2
xrsb eb tb gnd rppd w=4u l=1.3u $ 0.2 V drop, as in the gain stage
xqtb tb vbn etb gnd npn13G2 Nx=10 $ 2 mA
xrtb etb gnd gnd rppd w=10u l=2u
xrlbp vcc outp gnd rppd w=3.65u l=2u $ 160 Ohm, 320 mV into four sampler pairs
xrlbn vcc outn gnd rppd w=3.65u l=2u
xcwop outp gnd cparasitic c=20f
xcwon outn gnd cparasitic c=20f

* code inverters
xmi5n thrb5 thr5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmi5p thrb5 thr5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi4n thrb4 thr4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmi4p thrb4 thr4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi3n thrb3 thr3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmi3p thrb3 thr3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi2n thrb2 thr2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmi2p thrb2 thr2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi1n thrb1 thr1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmi1p thrb1 thr1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi0n thrb0 thr0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmi0p thrb0 thr0 vdd vdd sg13_lv_pmos w=1u l=0.13u

* binary dac, 5 uA units from vbp, each bit steered between the mirror and a dump diode so that a code
* step leaves the current and the source drains of the units, and so vbp, undisturbed
xms5 ds5 vbp vdd vdd sg13_lv_pmos w=1u l=1u m=32
xmw5 dac thrb5 ds5 vdd sg13_lv_pmos w=1u l=0.13u m=8
xmx5 dump thr5 ds5 vdd sg13_lv_pmos w=1u l=0.13u m=8
xms4 ds4 vbp vdd vdd sg13_lv_pmos w=1u l=1u m=16
xmw4 dac thrb4 ds4 vdd sg13_lv_pmos w=1u l=0.13u m=4
xmx4 dump thr4 ds4 vdd sg13_lv_pmos w=1u l=0.13u m=4
xms3 ds3 vbp vdd vdd sg13_lv_pmos w=1u l=1u m=8
xmw3 dac thrb3 ds3 vdd sg13_lv_pmos w=1u l=0.13u m=2
xmx3 dump thr3 ds3 vdd sg13_lv_pmos w=1u l=0.13u m=2
xms2 ds2 vbp vdd vdd sg13_lv_pmos w=1u l=1u m=4
xmw2 dac thrb2 ds2 vdd sg13_lv_pmos w=1u l=0.13u
xmx2 dump thr2 ds2 vdd sg13_lv_pmos w=1u l=0.13u
xms1 ds1 vbp vdd vdd sg13_lv_pmos w=1u l=1u m=2
xmw1 dac thrb1 ds1 vdd sg13_lv_pmos w=1u l=0.13u
xmx1 dump thr1 ds1 vdd sg13_lv_pmos w=1u l=0.13u
xms0 ds0 vbp vdd vdd sg13_lv_pmos w=1u l=1u
xmw0 dac thrb0 ds0 vdd sg13_lv_pmos w=1u l=0.13u
xmx0 dump thr0 ds0 vdd sg13_lv_pmos w=1u l=0.13u
xqdump dump dump edump gnd npn13G2 Nx=2 $ the same diode as the mirror input, so ds stays put
xrdump edump gnd gnd rppd w=2u l=1.7u

* npn mirror into the feedback tail, gain 2.5: 12.5 uA a code, 0.79 mA full scale
xqdi dac dac edi gnd npn13G2 Nx=2 $ low density keeps the dac node 0.3 V below vdd
xrdi edi gnd gnd rppd w=2u l=1.7u
xqdo cfb dac edo gnd npn13G2 Nx=5
xrdo edo gnd gnd rppd w=5u l=1.7u
.ends hyst_latch

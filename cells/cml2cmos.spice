.subckt cml2cmos inp inn out vbn vcc vdd gnd wire=20f drive=1

* emitter followers
xefp vcc inp ep gnd npn13G2 Nx=1 $ base at L0, vce about 1 V
xefn vcc inn en gnd npn13G2 Nx=1

* level shift into the vdd domain
xrsp ep lp gnd rppd w=1u l=12u $ 0.63 V at the 200 uA unit: the sink keeps 0.4 V vce at slow process, 2.375 V and -20 C, and the pair gates stay below 1.3 V at fast process, 2.625 V and 85 C
xrsn en ln gnd rppd w=1u l=12u
xcsp ep lp cap_cmim w=4u l=4u $ bypass keeps edges fast across the shift resistor
xcsn en ln cap_cmim w=4u l=4u
xtp lp vbn tp gnd npn13G2 Nx=1
xrtp tp gnd gnd rppd w=1u l=2u
xtn ln vbn tn gnd npn13G2 Nx=1
xrtn tn gnd gnd rppd w=1u l=2u

* differential amplifier, inverting to suit the three inverters behind it
xm1 a ln s gnd sg13_lv_nmos w=2u l=0.13u
xm2 amp lp s gnd sg13_lv_nmos w=2u l=0.13u
xrt s gnd gnd rppd w=1u l=8u $ about 100 uA with the inputs near 0.86 V
xmla a a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmlb amp a vdd vdd sg13_lv_pmos w=2u l=0.13u

* buffer chain
xi1n b1 amp gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xi1p b1 amp vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n b2 b1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xi2p b2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xi3n out b2 gnd gnd sg13_lv_nmos w=1u l=0.13u m={drive} $ one flop and 20 fF; the clock instance passes drive=6 for 22 flops and 100 fF
xi3p out b2 vdd vdd sg13_lv_pmos w=2u l=0.13u m={drive}

xwire out gnd cparasitic c={wire}

.ends cml2cmos

.subckt hpf inp inn outp outn vref gnd
xcp inp outp cap_cmim w=10u l=10u   $ 152 fF, five times the la input and its wire
xcn inn outn cap_cmim w=10u l=10u
xrp outp vref gnd rppd w=2u l=2u   $ 294 ohm, 45 ps alone and 53 ps with the la input
xrn outn vref gnd rppd w=2u l=2u
xwirep outp gnd cparasitic c=10f
xwiren outn gnd cparasitic c=10f
.ends hpf

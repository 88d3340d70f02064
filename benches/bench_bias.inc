.subckt bench_bias vbn_fe vbn_ck vbn_dig vbp vref vcc vdd gnd
iunit vcc nref 200u
xqref nref nref eref gnd npn13G2 Nx=1
xrref eref gnd gnd rppd w=1u l=2u
efe vbn_fe gnd nref gnd 1
eck vbn_ck gnd nref gnd 1
edig vbn_dig gnd nref gnd 1
ip vbp gnd 5u
xmp vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u
vref vcc vref 0.85
.ends bench_bias

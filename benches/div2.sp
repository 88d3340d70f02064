* div2

.option method=gear klu
.include ../cells/div2.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* 5 GHz clock at L0 through 50 Ohm and a follower to L1
vckp ckps 0 pulse({vcc-0.3} {vcc} 0 25p 25p 75p 200p)
vckn ckns 0 pulse({vcc} {vcc-0.3} 0 25p 25p 75p 200p)
rckp ckps cksp 50
rckn ckns cksn 50
xckfollow cksp cksn ckp ckn vbn_ck vcc 0 ef2

* dividers, each on its own supply meter
vicc1 vcc vcc1 0
vicc2 vcc vcc2 0
xfirst ckp ckn i1p i1n q1p q1n vbn_ck vcc1 0 div2
xsecond q1p q1n i2p i2n q2p q2n vbn_ck vcc2 0 div2

* loads: the clock inputs of one demultiplexer on each phase (5 latches at 2.5 GHz, 10 at 1.25 GHz)
vdatap datap 0 {vcc}
vdatan datan 0 {vcc-0.3}
xlq1_0 datap datan q1p q1n lq1_0p lq1_0n vbn_dig vcc 0 cml_latch
xlq1_1 datap datan q1n q1p lq1_1p lq1_1n vbn_dig vcc 0 cml_latch
xlq1_2 datap datan q1p q1n lq1_2p lq1_2n vbn_dig vcc 0 cml_latch
xlq1_3 datap datan q1n q1p lq1_3p lq1_3n vbn_dig vcc 0 cml_latch
xlq1_4 datap datan q1p q1n lq1_4p lq1_4n vbn_dig vcc 0 cml_latch
xli1_0 datap datan i1p i1n li1_0p li1_0n vbn_dig vcc 0 cml_latch
xli1_1 datap datan i1n i1p li1_1p li1_1n vbn_dig vcc 0 cml_latch
xli1_2 datap datan i1p i1n li1_2p li1_2n vbn_dig vcc 0 cml_latch
xli1_3 datap datan i1n i1p li1_3p li1_3n vbn_dig vcc 0 cml_latch
xli1_4 datap datan i1p i1n li1_4p li1_4n vbn_dig vcc 0 cml_latch
xlq2_0 datap datan q2p q2n lq2_0p lq2_0n vbn_dig vcc 0 cml_latch
xlq2_1 datap datan q2n q2p lq2_1p lq2_1n vbn_dig vcc 0 cml_latch
xlq2_2 datap datan q2p q2n lq2_2p lq2_2n vbn_dig vcc 0 cml_latch
xlq2_3 datap datan q2n q2p lq2_3p lq2_3n vbn_dig vcc 0 cml_latch
xlq2_4 datap datan q2p q2n lq2_4p lq2_4n vbn_dig vcc 0 cml_latch
xlq2_5 datap datan q2n q2p lq2_5p lq2_5n vbn_dig vcc 0 cml_latch
xlq2_6 datap datan q2p q2n lq2_6p lq2_6n vbn_dig vcc 0 cml_latch
xlq2_7 datap datan q2n q2p lq2_7p lq2_7n vbn_dig vcc 0 cml_latch
xlq2_8 datap datan q2p q2n lq2_8p lq2_8n vbn_dig vcc 0 cml_latch
xlq2_9 datap datan q2n q2p lq2_9p lq2_9n vbn_dig vcc 0 cml_latch
xli2_0 datap datan i2p i2n li2_0p li2_0n vbn_dig vcc 0 cml_latch
xli2_1 datap datan i2n i2p li2_1p li2_1n vbn_dig vcc 0 cml_latch
xli2_2 datap datan i2p i2n li2_2p li2_2n vbn_dig vcc 0 cml_latch
xli2_3 datap datan i2n i2p li2_3p li2_3n vbn_dig vcc 0 cml_latch
xli2_4 datap datan i2p i2n li2_4p li2_4n vbn_dig vcc 0 cml_latch
xli2_5 datap datan i2n i2p li2_5p li2_5n vbn_dig vcc 0 cml_latch
xli2_6 datap datan i2p i2n li2_6p li2_6n vbn_dig vcc 0 cml_latch
xli2_7 datap datan i2n i2p li2_7p li2_7n vbn_dig vcc 0 cml_latch
xli2_8 datap datan i2p i2n li2_8p li2_8n vbn_dig vcc 0 cml_latch
xli2_9 datap datan i2n i2p li2_9p li2_9n vbn_dig vcc 0 cml_latch


.control
set num_threads=1

* no uic: from uic the bias lines take more than 40 ns to settle
tran 1p 6n
let ckd = v(ckp) - v(ckn)
let i1d = v(i1p) - v(i1n)
let q1d = v(q1p) - v(q1n)
let i2d = v(i2p) - v(i2n)
let q2d = v(q2p) - v(q2n)

* division: four output periods against the clock
meas tran tc1 when ckd=0 rise=1 td=2n
meas tran tc2 when ckd=0 rise=17 td=2n
meas tran ti1a when i1d=0 rise=1 td=2n
meas tran ti1b when i1d=0 rise=5 td=2n
meas tran tq1a when q1d=0 rise=1 td=ti1a
meas tran ti2a when i2d=0 rise=1 td=2n
meas tran ti2b when i2d=0 rise=3 td=2n
meas tran tq2a when q2d=0 rise=1 td=ti2a
let f_clock_ghz = 16 / (tc2 - tc1) / 1e9
let f_out_ghz = 4 / (ti1b - ti1a) / 1e9
let f_out2_ghz = 2 / (ti2b - ti2a) / 1e9

* quadrature: qq lags qi
let phase_deg = (tq1a - ti1a) * f_out_ghz * 1e9 * 360
let phase2_deg = (tq2a - ti2a) * f_out2_ghz * 1e9 * 360

* levels, single ended
meas tran i1high max v(i1p) from=2n to=6n
meas tran i1low min v(i1p) from=2n to=6n
meas tran q1high max v(q1p) from=2n to=6n
meas tran q1low min v(q1p) from=2n to=6n
meas tran i2high max v(i2p) from=2n to=6n
meas tran i2low min v(i2p) from=2n to=6n
meas tran q2high max v(q2p) from=2n to=6n
meas tran q2low min v(q2p) from=2n to=6n
let swing_mv = min(vecmin(i1high - i1low), vecmin(q1high - q1low)) * 1e3
let swing2_mv = min(vecmin(i2high - i2low), vecmin(q2high - q2low)) * 1e3
let out_high_v = i1high
let out_low_v = i1low
let out2_high_v = i2high
let out2_low_v = i2low

* edges at the outputs, 20 to 80 percent of the differential swing
meas tran q1max max q1d from=2n to=6n
meas tran q2max max q2d from=2n to=6n
let q1lo = -0.6 * q1max
let q1hi = 0.6 * q1max
let q2lo = -0.6 * q2max
let q2hi = 0.6 * q2max
meas tran tq1r0 when q1d=q1lo rise=1 td=2n
meas tran tq1r1 when q1d=q1hi rise=1 td=2n
meas tran tq2r0 when q2d=q2lo rise=1 td=2n
meas tran tq2r1 when q2d=q2hi rise=1 td=2n
let rise_ps = (tq1r1 - tq1r0) * 1e12
let rise2_ps = (tq2r1 - tq2r0) * 1e12

* supply current
meas tran icc1 avg i(vicc1) from=2n to=6n
meas tran icc2 avg i(vicc2) from=2n to=6n
let icc_ma = icc1 * 1e3
let icc2_ma = icc2 * 1e3

* ratings: the largest vce of each device kind in the first divider
let vce_follower = v(vcc1) - v(i1p)
let vce_ef_tail = v(xfirst.xefi.collectorp) - v(xfirst.xefi.emitterp)
let vce_track = v(xfirst.an) - v(xfirst.xlatchi.track)
let vce_hold = v(xfirst.an) - v(xfirst.xlatchi.hold)
let vce_clock = v(xfirst.xlatchi.track) - v(xfirst.xlatchi.tail)
let vce_tail = v(xfirst.xlatchi.tail) - v(xfirst.xlatchi.emitter)
meas tran vf max vce_follower from=2n to=6n
meas tran vt max vce_ef_tail from=2n to=6n
meas tran vtr max vce_track from=2n to=6n
meas tran vh max vce_hold from=2n to=6n
meas tran vc max vce_clock from=2n to=6n
meas tran vl max vce_tail from=2n to=6n
let vce_max_v = max(max(max(vf, vt), max(vtr, vh)), max(vc, vl))
meas tran vcl min vce_clock from=2n to=6n
meas tran vll min vce_tail from=2n to=6n
meas tran vtl min vce_track from=2n to=6n
let vce_min_v = min(min(vcl, vll), vtl)

echo f_clock_ghz = $&f_clock_ghz
echo f_out_ghz = $&f_out_ghz
echo f_out2_ghz = $&f_out2_ghz
echo phase_deg = $&phase_deg
echo phase2_deg = $&phase2_deg
echo swing_mv = $&swing_mv
echo swing2_mv = $&swing2_mv
echo out_high_v = $&out_high_v
echo out_low_v = $&out_low_v
echo out2_high_v = $&out2_high_v
echo out2_low_v = $&out2_low_v
echo rise_ps = $&rise_ps
echo rise2_ps = $&rise2_ps
echo icc_ma = $&icc_ma
echo icc2_ma = $&icc2_ma
echo vce_max_v = $&vce_max_v
echo vce_min_v = $&vce_min_v
.endc
.end

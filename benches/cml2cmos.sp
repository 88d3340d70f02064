cml2cmos

.option method=gear
.param t0=2000.0p tbit=800p tend=67000.0p

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* supply ammeters
vsense_vcc_data vcc vcc_data 0
vsense_vdd_data vdd vdd_data 0
vsense_vcc_ck vcc vcc_ck 0
vsense_vdd_ck vdd vdd_ck 0
vsense_vdd_retime vdd vdd_retime 0
vsense_vdd_load vdd vdd_load 0

* cml data source, prbs7 at 1.25 Gb/s, L0 levels through 50 ohm
vdata_p data_sp vcc pwl(
+ 0 -0.3 6787.5p -0.3 6812.5p 0 7587.5p 0 7612.5p -0.3 11587.5p -0.3 11612.5p 0 13187.5p 0
+ 13212.5p -0.3 16387.5p -0.3 16412.5p 0 17187.5p 0 17212.5p -0.3 17987.5p -0.3 18012.5p 0
+ 18787.5p 0 18812.5p -0.3 21187.5p -0.3 21212.5p 0 24387.5p 0 24412.5p -0.3 25987.5p -0.3
+ 26012.5p 0 26787.5p 0 26812.5p -0.3 29187.5p -0.3 29212.5p 0 29987.5p 0 30012.5p -0.3
+ 30787.5p -0.3 30812.5p 0 32387.5p 0 32412.5p -0.3 33987.5p -0.3 34012.5p 0 36387.5p 0
+ 36412.5p -0.3 37187.5p -0.3 37212.5p 0 37987.5p 0 38012.5p -0.3 38787.5p -0.3 38812.5p 0
+ 39587.5p 0 39612.5p -0.3 41187.5p -0.3 41212.5p 0 45187.5p 0 45212.5p -0.3 45987.5p -0.3
+ 46012.5p 0 46787.5p 0 46812.5p -0.3 49987.5p -0.3 50012.5p 0 52387.5p 0 52412.5p -0.3
+ 54787.5p -0.3 54812.5p 0 55587.5p 0 55612.5p -0.3 57187.5p -0.3 57212.5p 0 57987.5p 0
+ 58012.5p -0.3 59587.5p -0.3 59612.5p 0 61187.5p 0 61212.5p -0.3 61987.5p -0.3 62012.5p 0
+ 63587.5p 0 63612.5p -0.3 64387.5p -0.3 64412.5p 0 65187.5p 0 65212.5p -0.3 )
vdata_n data_sn vcc pwl(
+ 0 0 6787.5p 0 6812.5p -0.3 7587.5p -0.3 7612.5p 0 11587.5p 0 11612.5p -0.3 13187.5p -0.3
+ 13212.5p 0 16387.5p 0 16412.5p -0.3 17187.5p -0.3 17212.5p 0 17987.5p 0 18012.5p -0.3
+ 18787.5p -0.3 18812.5p 0 21187.5p 0 21212.5p -0.3 24387.5p -0.3 24412.5p 0 25987.5p 0
+ 26012.5p -0.3 26787.5p -0.3 26812.5p 0 29187.5p 0 29212.5p -0.3 29987.5p -0.3 30012.5p 0
+ 30787.5p 0 30812.5p -0.3 32387.5p -0.3 32412.5p 0 33987.5p 0 34012.5p -0.3 36387.5p -0.3
+ 36412.5p 0 37187.5p 0 37212.5p -0.3 37987.5p -0.3 38012.5p 0 38787.5p 0 38812.5p -0.3
+ 39587.5p -0.3 39612.5p 0 41187.5p 0 41212.5p -0.3 45187.5p -0.3 45212.5p 0 45987.5p 0
+ 46012.5p -0.3 46787.5p -0.3 46812.5p 0 49987.5p 0 50012.5p -0.3 52387.5p -0.3 52412.5p 0
+ 54787.5p 0 54812.5p -0.3 55587.5p -0.3 55612.5p 0 57187.5p 0 57212.5p -0.3 57987.5p -0.3
+ 58012.5p 0 59587.5p 0 59612.5p -0.3 61187.5p -0.3 61212.5p 0 61987.5p 0 62012.5p -0.3
+ 63587.5p -0.3 63612.5p 0 64387.5p 0 64412.5p -0.3 65187.5p -0.3 65212.5p 0 )
rdata_p data_sp data_p 50
rdata_n data_sn data_n 50

* cml clock, rising crossing in the middle of each data bit
vck_p ck_sp vcc pulse(-0.3 0 {t0+tbit/2-12.5p} 25p 25p 375p 800p)
vck_n ck_sn vcc pulse(0 -0.3 {t0+tbit/2-12.5p} 25p 25p 375p 800p)
rck_p ck_sp ck_p 50
rck_n ck_sn ck_n 50

* converters and the retiming flop
xdata data_p data_n dout vbn_dig vcc_data vdd_data 0 cml2cmos
xck ck_p ck_n ckout vbn_dig vcc_ck vdd_ck 0 cml2cmos wire=100f drive=6
xretime dout ckout q vdd_retime 0 cmos_dff

* first tree flop on q
xtree q 0 qtree vdd 0 cmos_dff

* other clock loads, nine retiming flops and twelve code register flops, as the flop's clock input devices, m=21
xload_n1 load_cn ckout 0 0 sg13_lv_nmos w=1u l=0.13u m=21
xload_p1 load_cn ckout vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u m=21
xload_n2 load_cp load_cn 0 0 sg13_lv_nmos w=0.5u l=0.13u m=21
xload_p2 load_cp load_cn vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u m=21
xload_p3 vdd_load ckout vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u m=21

* flop setup and hold, one data edge a cycle stepped 2.5 ps a cycle across the clock edge
vsweep_ck sweep_ck 0 pulse(0 {vdd} {t0+tbit/2-20p} 40p 40p 360p 800p)
vsweep_d sweep_d 0 pwl(
+ 0 0 2230.0p 0 2270.0p {vdd} 3030.0p {vdd} 3070.0p 0 3830.0p 0 3870.0p {vdd} 4632.5p {vdd}
+ 4672.5p 0 5435.0p 0 5475.0p {vdd} 6237.5p {vdd} 6277.5p 0 7040.0p 0 7080.0p {vdd} 7842.5p {vdd}
+ 7882.5p 0 8645.0p 0 8685.0p {vdd} 9447.5p {vdd} 9487.5p 0 10250.0p 0 10290.0p {vdd} 11052.5p {vdd}
+ 11092.5p 0 11855.0p 0 11895.0p {vdd} 12657.5p {vdd} 12697.5p 0 13460.0p 0 13500.0p {vdd}
+ 14262.5p {vdd} 14302.5p 0 15065.0p 0 15105.0p {vdd} 15867.5p {vdd} 15907.5p 0 16670.0p 0
+ 16710.0p {vdd} 17472.5p {vdd} 17512.5p 0 18275.0p 0 18315.0p {vdd} 19077.5p {vdd} 19117.5p 0
+ 19880.0p 0 19920.0p {vdd} 20682.5p {vdd} 20722.5p 0 21485.0p 0 21525.0p {vdd} 22287.5p {vdd}
+ 22327.5p 0 23090.0p 0 23130.0p {vdd} 23892.5p {vdd} 23932.5p 0 24695.0p 0 24735.0p {vdd}
+ 25497.5p {vdd} 25537.5p 0 26300.0p 0 26340.0p {vdd} 27102.5p {vdd} 27142.5p 0 27905.0p 0
+ 27945.0p {vdd} 28707.5p {vdd} 28747.5p 0 29510.0p 0 29550.0p {vdd} 30312.5p {vdd} 30352.5p 0
+ 31115.0p 0 31155.0p {vdd} 31917.5p {vdd} 31957.5p 0 32720.0p 0 32760.0p {vdd} 33522.5p {vdd}
+ 33562.5p 0 34325.0p 0 34365.0p {vdd} 35127.5p {vdd} 35167.5p 0 35930.0p 0 35970.0p {vdd}
+ 36732.5p {vdd} 36772.5p 0 37535.0p 0 37575.0p {vdd} 38337.5p {vdd} 38377.5p 0 39140.0p 0
+ 39180.0p {vdd} 39942.5p {vdd} 39982.5p 0 40745.0p 0 40785.0p {vdd} 41547.5p {vdd} 41587.5p 0
+ 42350.0p 0 42390.0p {vdd} 43152.5p {vdd} 43192.5p 0 43955.0p 0 43995.0p {vdd} 44757.5p {vdd}
+ 44797.5p 0 45560.0p 0 45600.0p {vdd} 46362.5p {vdd} 46402.5p 0 47165.0p 0 47205.0p {vdd}
+ 47967.5p {vdd} 48007.5p 0 48770.0p 0 48810.0p {vdd} 49572.5p {vdd} 49612.5p 0 50375.0p 0
+ 50415.0p {vdd} 51177.5p {vdd} 51217.5p 0 51980.0p 0 52020.0p {vdd} 52782.5p {vdd} 52822.5p 0
+ 53585.0p 0 53625.0p {vdd} 54387.5p {vdd} 54427.5p 0 55190.0p 0 55230.0p {vdd} 55992.5p {vdd}
+ 56032.5p 0 56795.0p 0 56835.0p {vdd} 57597.5p {vdd} 57637.5p 0 58400.0p 0 58440.0p {vdd}
+ 59202.5p {vdd} 59242.5p 0 60005.0p 0 60045.0p {vdd} 60807.5p {vdd} 60847.5p 0 )
xsweep sweep_d sweep_ck sweep_q vdd 0 cmos_dff
xsweep_load sweep_q 0 sweep_ql vdd 0 cmos_dff

.tran 2p {tend}

.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2
let t0 = 2e-09
let tbit = 800e-12
let tend = 6.7e-08

* delays, cml crossing to cmos 50 %
meas tran t_in_rise when v(data_p)=v(data_n) rise=1 td=10n
meas tran t_out_rise when v(dout)=$&vhalf rise=1 td=$&t_in_rise
meas tran t_in_fall when v(data_p)=v(data_n) fall=1 td=10n
meas tran t_out_fall when v(dout)=$&vhalf fall=1 td=$&t_in_fall
meas tran t_ck_in when v(ck_p)=v(ck_n) rise=1 td=10n
meas tran t_ck_out when v(ckout)=$&vhalf rise=1 td=$&t_ck_in
let delay_rise = t_out_rise - t_in_rise
let delay_fall = t_out_fall - t_in_fall
let delay_ck = t_ck_out - t_ck_in
let delay_ps = 1e12*(delay_rise + delay_fall)/2
let delay_rise_ps = 1e12*delay_rise
let delay_fall_ps = 1e12*delay_fall
let delay_ck_ps = 1e12*delay_ck
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ck_ps = $&delay_ck_ps"

* clock duty over four cycles
meas tran ck_r1 when v(ckout)=$&vhalf rise=1 td=50n
meas tran ck_f1 when v(ckout)=$&vhalf fall=1 td=$&ck_r1
meas tran ck_r2 when v(ckout)=$&vhalf rise=1 td=$&ck_f1
meas tran ck_f2 when v(ckout)=$&vhalf fall=1 td=$&ck_r2
meas tran ck_r3 when v(ckout)=$&vhalf rise=1 td=$&ck_f2
meas tran ck_f3 when v(ckout)=$&vhalf fall=1 td=$&ck_r3
meas tran ck_r4 when v(ckout)=$&vhalf rise=1 td=$&ck_f3
meas tran ck_f4 when v(ckout)=$&vhalf fall=1 td=$&ck_r4
meas tran ck_r5 when v(ckout)=$&vhalf rise=1 td=$&ck_f4
let duty_pct = 100*((ck_f1-ck_r1)+(ck_f2-ck_r2)+(ck_f3-ck_r3)+(ck_f4-ck_r4))/(ck_r5-ck_r1)
echo "duty_pct = $&duty_pct"

* retimed pattern against the source, best of five latencies
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let nbits = length(pattern)
let sampled = pattern*0
let k = 0
while k lt nbits
  let ts = t0 + k*tbit + tbit/2 + delay_ck + tbit/2
  meas tran qk find v(q) at=$&ts
  let sampled[k] = qk gt vhalf
  let k = k + 1
end
let errors = 1e9
let lag = 0
let first = 6
while lag lt 5
  let count = 0
  let k = first
  while k lt nbits
    let count = count + abs(sampled[k] - pattern[k-lag])
    let k = k + 1
  end
  if count lt errors
    let errors = count
    let best_lag = lag
  end
  let lag = lag + 1
end
let bits = nbits - first
echo "errors = $&errors"
echo "bits = $&bits"
echo "latency_bits = $&best_lag"

* flop setup and hold from the stepped sweep
let nsweep = 74
let tcq_ref = 0
let setup_ps = 1e9
let hold_ps = -1e9
let k = 0
let expect = 1
while k lt nsweep
  let x = -1.5e-10 + (k - 2)*2.5e-12
  let te = t0 + tbit/2 + k*tbit
  let tsamp = te + 700p
  meas tran qs find v(sweep_q) at=$&tsamp
  let got = qs gt vhalf
  meas tran tq when v(sweep_q)=$&vhalf cross=1 td=$&te
  let tcq = tq - te
  if k eq 2
    let tcq_ref = tcq
  end
  if k lt 2
    let got = expect
  end
  if got eq expect
    if tcq lt 1.1*tcq_ref
      let setup_ps = -1e12*x
    end
  end
  if got eq expect
  else
    if hold_ps lt -1e8
      let hold_ps = 1e12*x + 1e12*2.5e-12
    end
  end
  let expect = 1 - expect
  let k = k + 1
end
let tcq_ps = 1e12*tcq_ref
echo "tcq_ps = $&tcq_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"

* margins at the retiming flop
let setup_avail_ps = 1e12*(tbit/2 + delay_ck - delay_rise)
let setup_fall_ps = 1e12*(tbit/2 + delay_ck - delay_fall)
if setup_fall_ps lt setup_avail_ps
  let setup_avail_ps = setup_fall_ps
end
let hold_avail_ps = 1e12*(tbit/2 - delay_ck + delay_rise)
let hold_fall_ps = 1e12*(tbit/2 - delay_ck + delay_fall)
if hold_fall_ps lt hold_avail_ps
  let hold_avail_ps = hold_fall_ps
end
let setup_slack_ps = setup_avail_ps - setup_ps
let hold_slack_ps = hold_avail_ps - hold_ps
echo "setup_slack_ps = $&setup_slack_ps"
echo "hold_slack_ps = $&hold_slack_ps"

* supply currents after the first bits
meas tran icc_data avg i(vsense_vcc_data) from=10n to=$&tend
meas tran idd_data avg i(vsense_vdd_data) from=10n to=$&tend
meas tran icc_ck avg i(vsense_vcc_ck) from=10n to=$&tend
meas tran idd_ck avg i(vsense_vdd_ck) from=10n to=$&tend
meas tran idd_retime avg i(vsense_vdd_retime) from=10n to=$&tend
meas tran idd_load avg i(vsense_vdd_load) from=10n to=$&tend
let icc_data_ua = 1e6*icc_data
let idd_data_ua = 1e6*idd_data
let icc_ck_ua = 1e6*icc_ck
let idd_ck_ua = 1e6*idd_ck
let idd_retime_ua = 1e6*idd_retime
let idd_clock_load_ua = 1e6*idd_load/21
echo "icc_data_ua = $&icc_data_ua"
echo "idd_data_ua = $&idd_data_ua"
echo "icc_ck_ua = $&icc_ck_ua"
echo "idd_ck_ua = $&idd_ck_ua"
echo "idd_retime_ua = $&idd_retime_ua"
echo "idd_clock_load_ua = $&idd_clock_load_ua"

* ten data converters, the clock converter and ten retiming flops
let vccv = v(vcc)[0]
let vddv = v(vdd)[0]
let power_mw = 1e3*(10*(icc_data*vccv + idd_data*vddv) + icc_ck*vccv + idd_ck*vddv + 10*idd_retime*vddv)
echo "power_mw = $&power_mw"

* ratings, every terminal pair of every mos device in both converters and the retiming flop
let zero = v(vdd)*0
let spread = zero
let spread = (spread + abs(zero - v(ckout)) + abs(spread - abs(zero - v(ckout))))/2
let spread = (spread + abs(zero - v(dout)) + abs(spread - abs(zero - v(dout))))/2
let spread = (spread + abs(zero - v(q)) + abs(spread - abs(zero - v(q))))/2
let spread = (spread + abs(zero - v(xck.a)) + abs(spread - abs(zero - v(xck.a))))/2
let spread = (spread + abs(zero - v(xck.amp)) + abs(spread - abs(zero - v(xck.amp))))/2
let spread = (spread + abs(zero - v(xck.b1)) + abs(spread - abs(zero - v(xck.b1))))/2
let spread = (spread + abs(zero - v(xck.b2)) + abs(spread - abs(zero - v(xck.b2))))/2
let spread = (spread + abs(zero - v(xck.ln)) + abs(spread - abs(zero - v(xck.ln))))/2
let spread = (spread + abs(zero - v(xck.lp)) + abs(spread - abs(zero - v(xck.lp))))/2
let spread = (spread + abs(zero - v(xck.s)) + abs(spread - abs(zero - v(xck.s))))/2
let spread = (spread + abs(zero - v(xdata.a)) + abs(spread - abs(zero - v(xdata.a))))/2
let spread = (spread + abs(zero - v(xdata.amp)) + abs(spread - abs(zero - v(xdata.amp))))/2
let spread = (spread + abs(zero - v(xdata.b1)) + abs(spread - abs(zero - v(xdata.b1))))/2
let spread = (spread + abs(zero - v(xdata.b2)) + abs(spread - abs(zero - v(xdata.b2))))/2
let spread = (spread + abs(zero - v(xdata.ln)) + abs(spread - abs(zero - v(xdata.ln))))/2
let spread = (spread + abs(zero - v(xdata.lp)) + abs(spread - abs(zero - v(xdata.lp))))/2
let spread = (spread + abs(zero - v(xdata.s)) + abs(spread - abs(zero - v(xdata.s))))/2
let spread = (spread + abs(zero - v(xretime.cn)) + abs(spread - abs(zero - v(xretime.cn))))/2
let spread = (spread + abs(zero - v(xretime.cp)) + abs(spread - abs(zero - v(xretime.cp))))/2
let spread = (spread + abs(zero - v(xretime.di)) + abs(spread - abs(zero - v(xretime.di))))/2
let spread = (spread + abs(zero - v(xretime.k1)) + abs(spread - abs(zero - v(xretime.k1))))/2
let spread = (spread + abs(zero - v(xretime.k2)) + abs(spread - abs(zero - v(xretime.k2))))/2
let spread = (spread + abs(zero - v(xretime.m)) + abs(spread - abs(zero - v(xretime.m))))/2
let spread = (spread + abs(zero - v(xretime.mb)) + abs(spread - abs(zero - v(xretime.mb))))/2
let spread = (spread + abs(zero - v(xretime.s)) + abs(spread - abs(zero - v(xretime.s))))/2
let spread = (spread + abs(zero - v(xretime.sb)) + abs(spread - abs(zero - v(xretime.sb))))/2
let spread = (spread + abs(v(ckout) - v(vdd_ck)) + abs(spread - abs(v(ckout) - v(vdd_ck))))/2
let spread = (spread + abs(v(ckout) - v(vdd_retime)) + abs(spread - abs(v(ckout) - v(vdd_retime))))/2
let spread = (spread + abs(v(ckout) - v(xck.b2)) + abs(spread - abs(v(ckout) - v(xck.b2))))/2
let spread = (spread + abs(v(ckout) - v(xretime.cn)) + abs(spread - abs(v(ckout) - v(xretime.cn))))/2
let spread = (spread + abs(v(ckout) - v(xretime.k2)) + abs(spread - abs(v(ckout) - v(xretime.k2))))/2
let spread = (spread + abs(v(ckout) - v(xretime.s)) + abs(spread - abs(v(ckout) - v(xretime.s))))/2
let spread = (spread + abs(v(dout) - v(vdd_data)) + abs(spread - abs(v(dout) - v(vdd_data))))/2
let spread = (spread + abs(v(dout) - v(vdd_retime)) + abs(spread - abs(v(dout) - v(vdd_retime))))/2
let spread = (spread + abs(v(dout) - v(xdata.b2)) + abs(spread - abs(v(dout) - v(xdata.b2))))/2
let spread = (spread + abs(v(dout) - v(xretime.di)) + abs(spread - abs(v(dout) - v(xretime.di))))/2
let spread = (spread + abs(v(q) - v(vdd_retime)) + abs(spread - abs(v(q) - v(vdd_retime))))/2
let spread = (spread + abs(v(q) - v(xretime.sb)) + abs(spread - abs(v(q) - v(xretime.sb))))/2
let spread = (spread + abs(v(vdd_ck) - v(xck.a)) + abs(spread - abs(v(vdd_ck) - v(xck.a))))/2
let spread = (spread + abs(v(vdd_ck) - v(xck.amp)) + abs(spread - abs(v(vdd_ck) - v(xck.amp))))/2
let spread = (spread + abs(v(vdd_ck) - v(xck.b1)) + abs(spread - abs(v(vdd_ck) - v(xck.b1))))/2
let spread = (spread + abs(v(vdd_ck) - v(xck.b2)) + abs(spread - abs(v(vdd_ck) - v(xck.b2))))/2
let spread = (spread + abs(v(vdd_data) - v(xdata.a)) + abs(spread - abs(v(vdd_data) - v(xdata.a))))/2
let spread = (spread + abs(v(vdd_data) - v(xdata.amp)) + abs(spread - abs(v(vdd_data) - v(xdata.amp))))/2
let spread = (spread + abs(v(vdd_data) - v(xdata.b1)) + abs(spread - abs(v(vdd_data) - v(xdata.b1))))/2
let spread = (spread + abs(v(vdd_data) - v(xdata.b2)) + abs(spread - abs(v(vdd_data) - v(xdata.b2))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.cn)) + abs(spread - abs(v(vdd_retime) - v(xretime.cn))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.cp)) + abs(spread - abs(v(vdd_retime) - v(xretime.cp))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.di)) + abs(spread - abs(v(vdd_retime) - v(xretime.di))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.k1)) + abs(spread - abs(v(vdd_retime) - v(xretime.k1))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.k2)) + abs(spread - abs(v(vdd_retime) - v(xretime.k2))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.m)) + abs(spread - abs(v(vdd_retime) - v(xretime.m))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.mb)) + abs(spread - abs(v(vdd_retime) - v(xretime.mb))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.s)) + abs(spread - abs(v(vdd_retime) - v(xretime.s))))/2
let spread = (spread + abs(v(vdd_retime) - v(xretime.sb)) + abs(spread - abs(v(vdd_retime) - v(xretime.sb))))/2
let spread = (spread + abs(v(xck.a) - v(xck.amp)) + abs(spread - abs(v(xck.a) - v(xck.amp))))/2
let spread = (spread + abs(v(xck.a) - v(xck.ln)) + abs(spread - abs(v(xck.a) - v(xck.ln))))/2
let spread = (spread + abs(v(xck.a) - v(xck.s)) + abs(spread - abs(v(xck.a) - v(xck.s))))/2
let spread = (spread + abs(v(xck.amp) - v(xck.b1)) + abs(spread - abs(v(xck.amp) - v(xck.b1))))/2
let spread = (spread + abs(v(xck.amp) - v(xck.lp)) + abs(spread - abs(v(xck.amp) - v(xck.lp))))/2
let spread = (spread + abs(v(xck.amp) - v(xck.s)) + abs(spread - abs(v(xck.amp) - v(xck.s))))/2
let spread = (spread + abs(v(xck.b1) - v(xck.b2)) + abs(spread - abs(v(xck.b1) - v(xck.b2))))/2
let spread = (spread + abs(v(xck.ln) - v(xck.s)) + abs(spread - abs(v(xck.ln) - v(xck.s))))/2
let spread = (spread + abs(v(xck.lp) - v(xck.s)) + abs(spread - abs(v(xck.lp) - v(xck.s))))/2
let spread = (spread + abs(v(xdata.a) - v(xdata.amp)) + abs(spread - abs(v(xdata.a) - v(xdata.amp))))/2
let spread = (spread + abs(v(xdata.a) - v(xdata.ln)) + abs(spread - abs(v(xdata.a) - v(xdata.ln))))/2
let spread = (spread + abs(v(xdata.a) - v(xdata.s)) + abs(spread - abs(v(xdata.a) - v(xdata.s))))/2
let spread = (spread + abs(v(xdata.amp) - v(xdata.b1)) + abs(spread - abs(v(xdata.amp) - v(xdata.b1))))/2
let spread = (spread + abs(v(xdata.amp) - v(xdata.lp)) + abs(spread - abs(v(xdata.amp) - v(xdata.lp))))/2
let spread = (spread + abs(v(xdata.amp) - v(xdata.s)) + abs(spread - abs(v(xdata.amp) - v(xdata.s))))/2
let spread = (spread + abs(v(xdata.b1) - v(xdata.b2)) + abs(spread - abs(v(xdata.b1) - v(xdata.b2))))/2
let spread = (spread + abs(v(xdata.ln) - v(xdata.s)) + abs(spread - abs(v(xdata.ln) - v(xdata.s))))/2
let spread = (spread + abs(v(xdata.lp) - v(xdata.s)) + abs(spread - abs(v(xdata.lp) - v(xdata.s))))/2
let spread = (spread + abs(v(xretime.cn) - v(xretime.cp)) + abs(spread - abs(v(xretime.cn) - v(xretime.cp))))/2
let spread = (spread + abs(v(xretime.cn) - v(xretime.di)) + abs(spread - abs(v(xretime.cn) - v(xretime.di))))/2
let spread = (spread + abs(v(xretime.cn) - v(xretime.k1)) + abs(spread - abs(v(xretime.cn) - v(xretime.k1))))/2
let spread = (spread + abs(v(xretime.cn) - v(xretime.k2)) + abs(spread - abs(v(xretime.cn) - v(xretime.k2))))/2
let spread = (spread + abs(v(xretime.cn) - v(xretime.m)) + abs(spread - abs(v(xretime.cn) - v(xretime.m))))/2
let spread = (spread + abs(v(xretime.cn) - v(xretime.mb)) + abs(spread - abs(v(xretime.cn) - v(xretime.mb))))/2
let spread = (spread + abs(v(xretime.cn) - v(xretime.s)) + abs(spread - abs(v(xretime.cn) - v(xretime.s))))/2
let spread = (spread + abs(v(xretime.cp) - v(xretime.di)) + abs(spread - abs(v(xretime.cp) - v(xretime.di))))/2
let spread = (spread + abs(v(xretime.cp) - v(xretime.k1)) + abs(spread - abs(v(xretime.cp) - v(xretime.k1))))/2
let spread = (spread + abs(v(xretime.cp) - v(xretime.m)) + abs(spread - abs(v(xretime.cp) - v(xretime.m))))/2
let spread = (spread + abs(v(xretime.cp) - v(xretime.mb)) + abs(spread - abs(v(xretime.cp) - v(xretime.mb))))/2
let spread = (spread + abs(v(xretime.cp) - v(xretime.s)) + abs(spread - abs(v(xretime.cp) - v(xretime.s))))/2
let spread = (spread + abs(v(xretime.di) - v(xretime.m)) + abs(spread - abs(v(xretime.di) - v(xretime.m))))/2
let spread = (spread + abs(v(xretime.k1) - v(xretime.m)) + abs(spread - abs(v(xretime.k1) - v(xretime.m))))/2
let spread = (spread + abs(v(xretime.k1) - v(xretime.mb)) + abs(spread - abs(v(xretime.k1) - v(xretime.mb))))/2
let spread = (spread + abs(v(xretime.k2) - v(xretime.s)) + abs(spread - abs(v(xretime.k2) - v(xretime.s))))/2
let spread = (spread + abs(v(xretime.k2) - v(xretime.sb)) + abs(spread - abs(v(xretime.k2) - v(xretime.sb))))/2
let spread = (spread + abs(v(xretime.m) - v(xretime.mb)) + abs(spread - abs(v(xretime.m) - v(xretime.mb))))/2
let spread = (spread + abs(v(xretime.mb) - v(xretime.s)) + abs(spread - abs(v(xretime.mb) - v(xretime.s))))/2
let spread = (spread + abs(v(xretime.s) - v(xretime.sb)) + abs(spread - abs(v(xretime.s) - v(xretime.sb))))/2
let lv_max_v = vecmax(spread)
echo "lv_max_v = $&lv_max_v"
let vce = zero
let vce = (vce + v(vcc_data) - v(xdata.ep) + abs(vce - v(vcc_data) + v(xdata.ep)))/2
let vce = (vce + v(vcc_data) - v(xdata.en) + abs(vce - v(vcc_data) + v(xdata.en)))/2
let vce = (vce + v(xdata.lp) - v(xdata.tp) + abs(vce - v(xdata.lp) + v(xdata.tp)))/2
let vce = (vce + v(xdata.ln) - v(xdata.tn) + abs(vce - v(xdata.ln) + v(xdata.tn)))/2
let vce = (vce + v(vcc_ck) - v(xck.ep) + abs(vce - v(vcc_ck) + v(xck.ep)))/2
let vce = (vce + v(vcc_ck) - v(xck.en) + abs(vce - v(vcc_ck) + v(xck.en)))/2
let vce = (vce + v(xck.lp) - v(xck.tp) + abs(vce - v(xck.lp) + v(xck.tp)))/2
let vce = (vce + v(xck.ln) - v(xck.tn) + abs(vce - v(xck.ln) + v(xck.tn)))/2
let npn_vce_max_v = vecmax(vce)
let tail_vce = (v(xdata.lp) - v(xdata.tp) + v(xdata.ln) - v(xdata.tn) - abs(v(xdata.lp) - v(xdata.tp) - v(xdata.ln) + v(xdata.tn)))/2
let tail_vce_min_v = vecmin(tail_vce)
echo "npn_vce_max_v = $&npn_vce_max_v"
echo "tail_vce_min_v = $&tail_vce_min_v"
.endc

.end

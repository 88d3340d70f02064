* demux14

* default solver: under klu the operating point fails at the fast corner
.option method=gear
.include ../cells/sampler.spice
.include ../cells/sampler_half.spice
.include ../cells/sampler_quarter.spice
.include ../cells/div2.spice
.include ../cells/demux14.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* 5 GHz clock at L0 through 50 Ohm and a follower to L1, rising through zero at the source at 12.5 ps + k * 200 ps
vckp ckps 0 pulse({vcc-0.3} {vcc} 0 25p 25p 75p 200p)
vckn ckns 0 pulse({vcc} {vcc-0.3} 0 25p 25p 75p 200p)
rckp ckps cksp 50
rckn ckns cksn 50
xckfollow cksp cksn ckp ckn vbn_ck vcc 0 ef2

* prbs7 at L0, bit k centred on clock edge k
vdp dps 0 pwl(
+ 0 {vcc} 300p {vcc} 325p {vcc-0.3} 500p {vcc-0.3} 525p {vcc} 1300p {vcc}
+ 1325p {vcc-0.3} 1500p {vcc-0.3} 1525p {vcc} 1900p {vcc} 1925p {vcc-0.3} 2500p {vcc-0.3}
+ 2525p {vcc} 2900p {vcc} 2925p {vcc-0.3} 3100p {vcc-0.3} 3125p {vcc} 3300p {vcc}
+ 3325p {vcc-0.3} 3700p {vcc-0.3} 3725p {vcc} 3900p {vcc} 3925p {vcc-0.3} 4100p {vcc-0.3}
+ 4125p {vcc} 4700p {vcc} 4725p {vcc-0.3} 4900p {vcc-0.3} 4925p {vcc} 5500p {vcc}
+ 5525p {vcc-0.3} 5900p {vcc-0.3} 5925p {vcc} 6300p {vcc} 6325p {vcc-0.3} 6700p {vcc-0.3}
+ 6725p {vcc} 6900p {vcc} 6925p {vcc-0.3} 7100p {vcc-0.3} 7125p {vcc} 7300p {vcc}
+ 7325p {vcc-0.3} 7500p {vcc-0.3} 7525p {vcc} 7700p {vcc} 7725p {vcc-0.3} 7900p {vcc-0.3}
+ 7925p {vcc} 9300p {vcc} 9325p {vcc-0.3} 10500p {vcc-0.3} 10525p {vcc} 10700p {vcc}
+ 10725p {vcc-0.3} 11700p {vcc-0.3} 11725p {vcc} 12100p {vcc} 12125p {vcc-0.3} 12900p {vcc-0.3}
+ 12925p {vcc} 13100p {vcc} 13125p {vcc-0.3} 13300p {vcc-0.3} 13325p {vcc} 13500p {vcc}
+ 13525p {vcc-0.3} 14100p {vcc-0.3} 14125p {vcc} 14900p {vcc} 14925p {vcc-0.3} 15300p {vcc-0.3}
+ 15325p {vcc} 15500p {vcc} 15525p {vcc-0.3} 16100p {vcc-0.3} 16125p {vcc} 16300p {vcc}
+ 16325p {vcc-0.3} 16500p {vcc-0.3} 16525p {vcc} 16900p {vcc} 16925p {vcc-0.3} 17300p {vcc-0.3}
+ 17325p {vcc} 17900p {vcc} 17925p {vcc-0.3} 18100p {vcc-0.3} 18125p {vcc} 18300p {vcc}
+ 18325p {vcc-0.3} 18500p {vcc-0.3} 18525p {vcc} 18700p {vcc} 18725p {vcc-0.3} 19100p {vcc-0.3}
+ 19125p {vcc} 20100p {vcc} 20125p {vcc-0.3} 20300p {vcc-0.3} 20325p {vcc} 20500p {vcc}
+ 20525p {vcc-0.3} 21300p {vcc-0.3} 21325p {vcc} 21900p {vcc} 21925p {vcc-0.3}
+ )
vdn dns 0 pwl(
+ 0 {vcc-0.3} 300p {vcc-0.3} 325p {vcc} 500p {vcc} 525p {vcc-0.3} 1300p {vcc-0.3}
+ 1325p {vcc} 1500p {vcc} 1525p {vcc-0.3} 1900p {vcc-0.3} 1925p {vcc} 2500p {vcc}
+ 2525p {vcc-0.3} 2900p {vcc-0.3} 2925p {vcc} 3100p {vcc} 3125p {vcc-0.3} 3300p {vcc-0.3}
+ 3325p {vcc} 3700p {vcc} 3725p {vcc-0.3} 3900p {vcc-0.3} 3925p {vcc} 4100p {vcc}
+ 4125p {vcc-0.3} 4700p {vcc-0.3} 4725p {vcc} 4900p {vcc} 4925p {vcc-0.3} 5500p {vcc-0.3}
+ 5525p {vcc} 5900p {vcc} 5925p {vcc-0.3} 6300p {vcc-0.3} 6325p {vcc} 6700p {vcc}
+ 6725p {vcc-0.3} 6900p {vcc-0.3} 6925p {vcc} 7100p {vcc} 7125p {vcc-0.3} 7300p {vcc-0.3}
+ 7325p {vcc} 7500p {vcc} 7525p {vcc-0.3} 7700p {vcc-0.3} 7725p {vcc} 7900p {vcc}
+ 7925p {vcc-0.3} 9300p {vcc-0.3} 9325p {vcc} 10500p {vcc} 10525p {vcc-0.3} 10700p {vcc-0.3}
+ 10725p {vcc} 11700p {vcc} 11725p {vcc-0.3} 12100p {vcc-0.3} 12125p {vcc} 12900p {vcc}
+ 12925p {vcc-0.3} 13100p {vcc-0.3} 13125p {vcc} 13300p {vcc} 13325p {vcc-0.3} 13500p {vcc-0.3}
+ 13525p {vcc} 14100p {vcc} 14125p {vcc-0.3} 14900p {vcc-0.3} 14925p {vcc} 15300p {vcc}
+ 15325p {vcc-0.3} 15500p {vcc-0.3} 15525p {vcc} 16100p {vcc} 16125p {vcc-0.3} 16300p {vcc-0.3}
+ 16325p {vcc} 16500p {vcc} 16525p {vcc-0.3} 16900p {vcc-0.3} 16925p {vcc} 17300p {vcc}
+ 17325p {vcc-0.3} 17900p {vcc-0.3} 17925p {vcc} 18100p {vcc} 18125p {vcc-0.3} 18300p {vcc-0.3}
+ 18325p {vcc} 18500p {vcc} 18525p {vcc-0.3} 18700p {vcc-0.3} 18725p {vcc} 19100p {vcc}
+ 19125p {vcc-0.3} 20100p {vcc-0.3} 20125p {vcc} 20300p {vcc} 20325p {vcc-0.3} 20500p {vcc-0.3}
+ 20525p {vcc} 21300p {vcc} 21325p {vcc-0.3} 21900p {vcc-0.3} 21925p {vcc}
+ )
rdp dps dp 50
rdn dns dn 50

* samplers and dividers; the second sampler retimes the first on the other clock edge, as the lane's other
* data and edge samplers do
xsampler dp dn ckp ckn sp sn vbn_dig vcc 0 sampler
xsampler1 sp sn ckn ckp s1p s1n vbn_dig vcc 0 sampler
xdiv5 ckp ckn c2ip c2in ck2p ck2n vbn_ck vcc 0 div2
xdiv25 ck2p ck2n c1ip c1in ck1p ck1n vbn_ck vcc 0 div2

* device under test
vicc vcc vccdut 0
xdut sp sn ck2p ck2n ck1p ck1n q0p q0n q1p q1n q2p q2n q3p q3n vbn_dig vccdut 0 demux14

* converters on the outputs
xcv0 q0p q0n o0 vbn_dig vcc vdd 0 cml2cmos
xcv1 q1p q1n o1 vbn_dig vcc vdd 0 cml2cmos
xcv2 q2p q2n o2 vbn_dig vcc vdd 0 cml2cmos
xcv3 q3p q3n o3 vbn_dig vcc vdd 0 cml2cmos

* the other demultiplexer, on the 2.5 GHz phase that does not clock the second divider, like the lane's xdm0
xother s1p s1n c2ip c2in ck1p ck1n r0p r0n r1p r1n r2p r2n r3p r3n vbn_dig vcc 0 demux14

* edge retime from 5 GHz on as in the lane: a 2.5 GHz flop on each phase, each followed by a 1.25 GHz flop
* and a converter
vretime vcc vccretime 0
xretimeh0 sp sn ck2p ck2n h0p h0n vbn_dig vccretime 0 sampler_half
xretimeh1 s1p s1n c2ip c2in h1p h1n vbn_dig vccretime 0 sampler_half
xretime0 h0p h0n ck1p ck1n k0p k0n vbn_dig vccretime 0 sampler_quarter
xretime1 h1p h1n ck1p ck1n k1p k1n vbn_dig vccretime 0 sampler_quarter
xcve0 k0p k0n ce0 vbn_dig vcc vdd 0 cml2cmos
xcve1 k1p k1n ce1 vbn_dig vcc vdd 0 cml2cmos

* clock buffer and converter, which make ck1g25 as the lane does
xckbuf ck1n ck1p ck1lp ck1ln vbn_dig vcc 0 cml_buf
xcvck ck1lp ck1ln ock vbn_dig vcc vdd 0 cml2cmos wire=100f drive=6

.control
set num_threads=1

* no uic: from uic the bias lines take more than 40 ns to settle
tran 1p 18n
let c2 = v(ck2p) - v(ck2n)
let c1 = v(ck1p) - v(ck1n)
let dd = v(sp) - v(sn)
let ed = v(xdut.earlyp) - v(xdut.earlyn)
let ld = v(xdut.latep) - v(xdut.laten)
let q0d = v(q0p) - v(q0n)
let q1d = v(q1p) - v(q1n)
let q2d = v(q2p) - v(q2n)
let q3d = v(q3p) - v(q3n)

* margins: from the last input transition to each capture edge, and from it to the next transition, for
* (data, clock, edges taken, edge count, bit): the sampler outputs into the 2.5 GHz stages and flops, the halves
* into the 1.25 GHz stages on both ck1 edges, and the 2.5 GHz edge flops into the 1.25 GHz ones on ck1 rising
let s1d = v(s1p) - v(s1n)
let c2o = v(c2ip) - v(c2in)
let oearly = v(xother.earlyp) - v(xother.earlyn)
let olate = v(xother.latep) - v(xother.laten)
let h0d = v(h0p) - v(h0n)
let h1d = v(h1p) - v(h1n)
set point_data = ( dd ed ld s1d oearly olate h0d h1d )
set point_clock = ( c2 c1 c1 c2o c1 c1 c1 c1 )
set point_edge = ( cross cross cross cross cross cross rise rise )
set point_count = ( 50 25 25 50 25 25 12 12 )
set point_bit = ( 200p 400p 400p 200p 400p 400p 400p 400p )
let setups = vector(8)
let holds = vector(8)
let k = 0
while k lt 8
  let k = k + 1
  set data = $point_data[$&k]
  set clock = $point_clock[$&k]
  set edge = $point_edge[$&k]
  set count = $point_count[$&k]
  set bit = $point_bit[$&k]
  let setup = 1
  let hold = 1
  let j = 1
  while j le $count
    meas tran tc when $clock=0 $edge=$&j td=3n
    let ta = tc - $bit
    meas tran tx when $data=0 cross=1 td=$&ta
    if tx le tc
      let setup = min(setup, tc - tx)
      meas tran ty when $data=0 cross=1 td=$&tc
    else
      let ty = tx
    end
    let hold = min(hold, ty - tc)
    let j = j + 1
  end
  let index = k - 1
  let setups[$&index] = setup * 1e12
  let holds[$&index] = hold * 1e12
end
let ck2_setup_ps = setups[0]
let ck2_hold_ps = holds[0]
let ck1_early_setup_ps = setups[1]
let ck1_early_hold_ps = holds[1]
let ck1_late_setup_ps = setups[2]
let ck1_late_hold_ps = holds[2]
let other_ck2_setup_ps = setups[3]
let other_ck2_hold_ps = holds[3]
let other_ck1_setup_ps = min(setups[4], setups[5])
let other_ck1_hold_ps = min(holds[4], holds[5])
let edge_ck1_setup_ps = min(setups[6], setups[7])
let edge_ck1_hold_ps = min(holds[6], holds[7])

* the four outputs change together, after ck1 rises
let dmin = 1
let dmax = 0
let n = length(time)
let window = (time[1,n-1] gt 3e-9) and (time[1,n-1] lt 16e-9)
foreach out q0d q1d q2d q3d
  let s = $out gt 0
  let changes = mean(abs(s[1,n-1] - s[0,n-2]) * window) * (n - 1)
  let k = 1
  while k le changes
    meas tran tx when $out=0 cross=$&k td=3n
    let tr = tx - 800p
    meas tran tc when c1=0 rise=1 td=$&tr
    let dmin = min(dmin, tx - tc)
    let dmax = max(dmax, tx - tc)
    let k = k + 1
  end
end
let out_delay_min_ps = dmin * 1e12
let out_delay_max_ps = dmax * 1e12

* outputs read at ck1 falling, mid-bit, against the pattern at every latency
compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
let nbits = length(pattern)
let ngroups = 14
let s0 = vector(ngroups)
let s1 = vector(ngroups)
let s2 = vector(ngroups)
let s3 = vector(ngroups)
let edge = vector(ngroups)
let cv0 = vector(ngroups)
let cv1 = vector(ngroups)
let cv2 = vector(ngroups)
let cv3 = vector(ngroups)
let vhalf = v(vdd)[0] / 2
let g = 0
while g lt ngroups
  let k = g + 1
  meas tran tf when c1=0 fall=$&k td=4.5n
  meas tran v0 find q0d at=$&tf
  meas tran v1 find q1d at=$&tf
  meas tran v2 find q2d at=$&tf
  meas tran v3 find q3d at=$&tf
  let s0[$&g] = v0 gt 0
  let s1[$&g] = v1 gt 0
  let s2[$&g] = v2 gt 0
  let s3[$&g] = v3 gt 0
  meas tran tk when v(ock)=$&vhalf rise=1 td=$&tf
  meas tran w0 find v(o0) at=$&tk
  meas tran w1 find v(o1) at=$&tk
  meas tran w2 find v(o2) at=$&tk
  meas tran w3 find v(o3) at=$&tk
  let cv0[$&g] = w0 gt vhalf
  let cv1[$&g] = w1 gt vhalf
  let cv2[$&g] = w2 gt vhalf
  let cv3[$&g] = w3 gt vhalf
  let edge[$&g] = floor((tf - 12.5p) / 200p + 0.5)
  let g = g + 1
end
let best = 1000
let latency = 0
let o = 4
while o le 23
  let errs = 0
  let g = 0
  while g lt ngroups
    let b = edge[$&g] - o
    let errs = errs + (s0[$&g] ne pattern[$&b])
    let b = b + 1
    let errs = errs + (s1[$&g] ne pattern[$&b])
    let b = b + 1
    let errs = errs + (s2[$&g] ne pattern[$&b])
    let b = b + 1
    let errs = errs + (s3[$&g] ne pattern[$&b])
    let g = g + 1
  end
  if errs lt best
    let best = errs
    let latency = o
  end
  let o = o + 1
end
let errors = best
let bits = 4 * ngroups

* converter outputs at the clock converter's rising edge, against the same bits
let cmos_errors = 0
let g = 0
while g lt ngroups
  let b = edge[$&g] - latency
  let cmos_errors = cmos_errors + (cv0[$&g] ne pattern[$&b])
  let b = b + 1
  let cmos_errors = cmos_errors + (cv1[$&g] ne pattern[$&b])
  let b = b + 1
  let cmos_errors = cmos_errors + (cv2[$&g] ne pattern[$&b])
  let b = b + 1
  let cmos_errors = cmos_errors + (cv3[$&g] ne pattern[$&b])
  let g = g + 1
end

* data and edge converter outputs into the cmos retime at ock rising, mid-bit
let setup = 1
let hold = 1
foreach out o0 o1 o2 o3 ce0 ce1
  let j = 1
  while j le 14
    meas tran tc when v(ock)=$&vhalf rise=$&j td=4n
    let ta = tc - 800p
    meas tran tx when v($out)=$&vhalf cross=1 td=$&ta
    if tx le tc
      let setup = min(setup, tc - tx)
      meas tran ty when v($out)=$&vhalf cross=1 td=$&tc
    else
      let ty = tx
    end
    let hold = min(hold, ty - tc)
    let j = j + 1
  end
end
let cmos_setup_ps = setup * 1e12
let cmos_hold_ps = hold * 1e12

* settled swing: 2.5 GHz latches on both halves, 1.25 GHz latches on the outputs
let swing = 1
foreach out ed ld
  meas tran high max $out from=4n to=16n
  meas tran low min $out from=4n to=16n
  let swing = min(swing, min(high, -low))
end
let half_swing_mv = swing * 1e3
let swing = 1
foreach out q0d q1d q2d q3d
  meas tran high max $out from=4n to=16n
  meas tran low min $out from=4n to=16n
  let swing = min(swing, min(high, -low))
end
let quarter_swing_mv = swing * 1e3

* smallest vce of a conducting device (vbe within 60 mV of its own largest) in a latch of each rate, read
* after 4 ns because the bias lines are still settling before then
set collectors = ( xdut.earlyn xdut.earlyp xdut.earlyn xdut.earlyp xdut.xearlyslave.track xdut.xearlyslave.hold
+ xdut.xearlyslave.tail q0n q0p q0n q0p xdut.xearlyslave1.track xdut.xearlyslave1.hold xdut.xearlyslave1.tail )
set bases = ( xdut.emp xdut.emn xdut.earlyp xdut.earlyn ck2p ck2n vbn_dig xdut.e1mp xdut.e1mn q0p q0n ck1p ck1n
+ vbn_dig )
set emitters = ( xdut.xearlyslave.track xdut.xearlyslave.track xdut.xearlyslave.hold xdut.xearlyslave.hold
+ xdut.xearlyslave.tail xdut.xearlyslave.tail xdut.xearlyslave.emitter xdut.xearlyslave1.track
+ xdut.xearlyslave1.track xdut.xearlyslave1.hold xdut.xearlyslave1.hold xdut.xearlyslave1.tail
+ xdut.xearlyslave1.tail xdut.xearlyslave1.emitter )
set rates = ( 2 2 2 2 2 2 2 1 1 1 1 1 1 1 )
let settled = time ge 4e-9
let half_vce_on_min_v = 10
let quarter_vce_on_min_v = 10
let k = 0
while k lt 14
  let k = k + 1
  set collector = $collectors[$&k]
  set base = $bases[$&k]
  set emitter = $emitters[$&k]
  let vbe = v($base) - v($emitter)
  let vce = v($collector) - v($emitter)
  let on = (vbe ge (vecmax(vbe - 10 * (1 - settled)) - 0.06)) and settled
  let lowest = vecmin(vce + 10 * (1 - on))
  if $rates[$&k] eq 2
    let half_vce_on_min_v = min(half_vce_on_min_v, lowest)
  else
    let quarter_vce_on_min_v = min(quarter_vce_on_min_v, lowest)
  end
end

* level-shift sinks of the converters behind the 1.25 GHz latches
set sinks = ( xcv0.lp xcv0.ln xcv1.lp xcv1.ln xcv2.lp xcv2.ln xcv3.lp xcv3.ln )
set sink_emitters = ( xcv0.tp xcv0.tn xcv1.tp xcv1.tn xcv2.tp xcv2.tn xcv3.tp xcv3.tn )
let cv_tail_vce_min_v = 10
let k = 0
while k lt 8
  let k = k + 1
  set collector = $sinks[$&k]
  set emitter = $sink_emitters[$&k]
  let cv_tail_vce_min_v = min(cv_tail_vce_min_v, vecmin(v($collector) - v($emitter) + 10 * (1 - settled)))
end

* clock phases: ck2 after the sampler clock falls, ck1 after ck2 falls
let c5 = v(ckp) - v(ckn)
meas tran t2 when c2=0 cross=1 td=3n
let tb = t2 - 200p
meas tran t5 when c5=0 fall=1 td=$&tb
let ck2_lag_ps = (t2 - t5) * 1e12
meas tran t1 when c1=0 cross=1 td=3n
let tb = t1 - 400p
meas tran t2f when c2=0 fall=1 td=$&tb
let ck1_lag_ps = (t1 - t2f) * 1e12

meas tran icc avg i(vicc) from=4n to=16n
let icc_ma = icc * 1e3
meas tran iretime avg i(vretime) from=4n to=16n
let retime_icc_ma = iretime * 1e3

echo errors = $&errors
echo bits = $&bits
echo latency_ui = $&latency
echo ck2_setup_ps = $&ck2_setup_ps
echo ck2_hold_ps = $&ck2_hold_ps
echo ck1_early_setup_ps = $&ck1_early_setup_ps
echo ck1_early_hold_ps = $&ck1_early_hold_ps
echo ck1_late_setup_ps = $&ck1_late_setup_ps
echo ck1_late_hold_ps = $&ck1_late_hold_ps
echo other_ck2_setup_ps = $&other_ck2_setup_ps
echo other_ck2_hold_ps = $&other_ck2_hold_ps
echo other_ck1_setup_ps = $&other_ck1_setup_ps
echo other_ck1_hold_ps = $&other_ck1_hold_ps
echo edge_ck1_setup_ps = $&edge_ck1_setup_ps
echo edge_ck1_hold_ps = $&edge_ck1_hold_ps
echo ck2_lag_ps = $&ck2_lag_ps
echo ck1_lag_ps = $&ck1_lag_ps
echo out_delay_min_ps = $&out_delay_min_ps
echo out_delay_max_ps = $&out_delay_max_ps
echo icc_ma = $&icc_ma
echo retime_icc_ma = $&retime_icc_ma
echo cmos_errors = $&cmos_errors
echo cmos_setup_ps = $&cmos_setup_ps
echo cmos_hold_ps = $&cmos_hold_ps
echo half_swing_mv = $&half_swing_mv
echo quarter_swing_mv = $&quarter_swing_mv
echo half_vce_on_min_v = $&half_vce_on_min_v
echo quarter_vce_on_min_v = $&quarter_vce_on_min_v
echo cv_tail_vce_min_v = $&cv_tail_vce_min_v
.endc
.end

* demux14

* default solver: under klu the operating point fails at the fast corner
.option method=gear
.include ../cells/sampler.spice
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

* sampler and dividers
xsampler dp dn ckp ckn sp sn vbn_dig vcc 0 sampler
xdiv5 ckp ckn c2ip c2in ck2p ck2n vbn_ck vcc 0 div2
xdiv25 ck2p ck2n c1ip c1in ck1p ck1n vbn_ck vcc 0 div2

* device under test
vicc vcc vccdut 0
xdut sp sn ck2p ck2n ck1p ck1n q0p q0n q1p q1n q2p q2n q3p q3n vbn_dig vccdut 0 demux14

* loads: converters on the outputs; on the clock lines the other demultiplexer, the edge retime and the clock converter
xcv0 q0p q0n o0 vbn_dig vcc vdd 0 cml2cmos
xcv1 q1p q1n o1 vbn_dig vcc vdd 0 cml2cmos
xcv2 q2p q2n o2 vbn_dig vcc vdd 0 cml2cmos
xcv3 q3p q3n o3 vbn_dig vcc vdd 0 cml2cmos
vdatap sdatap 0 {vcc}
vdatan sdatan 0 {vcc-0.3}
xother sdatap sdatan c2ip c2in ck1p ck1n r0p r0n r1p r1n r2p r2n r3p r3n vbn_dig vcc 0 demux14
xretime0 sdatap sdatan ck1p ck1n e0p e0n vbn_dig vcc 0 sampler
xretime1 sdatap sdatan ck1p ck1n e1p e1n vbn_dig vcc 0 sampler
xcvck ck1n ck1p ock vbn_dig vcc vdd 0 cml2cmos wire=100f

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

* margins: from the last input transition to each capture edge, and from it to the next transition

* sampler output into the 2.5 GHz stage, captured on both ck2 edges
let setup = 1
let hold = 1
let j = 1
while j le 50
  meas tran tc when c2=0 cross=$&j td=3n
  let ta = tc - 200p
  meas tran tx when dd=0 cross=1 td=$&ta
  if tx le tc
    let setup = min(setup, tc - tx)
    meas tran ty when dd=0 cross=1 td=$&tc
  else
    let ty = tx
  end
  let hold = min(hold, ty - tc)
  let j = j + 1
end
let ck2_setup_ps = setup * 1e12
let ck2_hold_ps = hold * 1e12

* early half into the 1.25 GHz stage, captured on both ck1 edges
let setup = 1
let hold = 1
let j = 1
while j le 25
  meas tran tc when c1=0 cross=$&j td=3n
  let ta = tc - 400p
  meas tran tx when ed=0 cross=1 td=$&ta
  if tx le tc
    let setup = min(setup, tc - tx)
    meas tran ty when ed=0 cross=1 td=$&tc
  else
    let ty = tx
  end
  let hold = min(hold, ty - tc)
  let j = j + 1
end
let ck1_early_setup_ps = setup * 1e12
let ck1_early_hold_ps = hold * 1e12

* late half into the 1.25 GHz stage
let setup = 1
let hold = 1
let j = 1
while j le 25
  meas tran tc when c1=0 cross=$&j td=3n
  let ta = tc - 400p
  meas tran tx when ld=0 cross=1 td=$&ta
  if tx le tc
    let setup = min(setup, tc - tx)
    meas tran ty when ld=0 cross=1 td=$&tc
  else
    let ty = tx
  end
  let hold = min(hold, ty - tc)
  let j = j + 1
end
let ck1_late_setup_ps = setup * 1e12
let ck1_late_hold_ps = hold * 1e12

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

echo errors = $&errors
echo bits = $&bits
echo latency_ui = $&latency
echo ck2_setup_ps = $&ck2_setup_ps
echo ck2_hold_ps = $&ck2_hold_ps
echo ck1_early_setup_ps = $&ck1_early_setup_ps
echo ck1_early_hold_ps = $&ck1_early_hold_ps
echo ck1_late_setup_ps = $&ck1_late_setup_ps
echo ck1_late_hold_ps = $&ck1_late_hold_ps
echo ck2_lag_ps = $&ck2_lag_ps
echo ck1_lag_ps = $&ck1_lag_ps
echo out_delay_min_ps = $&out_delay_min_ps
echo out_delay_max_ps = $&out_delay_max_ps
echo icc_ma = $&icc_ma
.endc
.end

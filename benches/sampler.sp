* sampler

.option method=gear klu
.param trise=900p tfall=1250p tagain=1300p
.include ../cells/sampler.spice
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

* data at L0, high from trise to tfall and again from tagain (edge centres)
vdp dps 0 pwl(0 {vcc-0.3} {trise-12.5p} {vcc-0.3} {trise+12.5p} {vcc} {tfall-12.5p} {vcc} {tfall+12.5p} {vcc-0.3} {tagain-12.5p} {vcc-0.3} {tagain+12.5p} {vcc})
vdn dns 0 pwl(0 {vcc} {trise-12.5p} {vcc} {trise+12.5p} {vcc-0.3} {tfall-12.5p} {vcc-0.3} {tfall+12.5p} {vcc} {tagain-12.5p} {vcc} {tagain+12.5p} {vcc-0.3})
rdp dps dp 50
rdn dns dn 50

* device under test
vicc vcc vccdut 0
xdut dp dn ckp ckn qp qn vbn_dig vccdut 0 sampler

* load: the demultiplexer, clocks parked at L1
vck2p ck2p 0 {vcc-0.85}
vck2n ck2n 0 {vcc-1.15}
vck1p ck1p 0 {vcc-0.85}
vck1n ck1n 0 {vcc-1.15}
xload qp qn ck2p ck2n ck1p ck1n l0p l0n l1p l1n l2p l2n l3p l3n vbn_dig vcc 0 demux14

.control
set num_threads=1

* every run starts from its operating point: from uic the bias lines take more than 40 ns to settle
* setup and hold are the data offsets at which clock-to-q has grown by 10 %, all timed at the pins

* nominal: data well ahead of the test edge
alterparam trise=880p
alterparam tfall=1250p
reset
tran 1p 1.5n
let ckd = v(ckp) - v(ckn)
let qd = v(qp) - v(qn)
meas tran tck when ckd=0 rise=1 td=950p
meas tran tq when qd=0 rise=1 td=950p
meas tran icc avg i(vicc) from=400p to=1.5n
let tcq = tq - tck
let icc_ma = icc * 1e3
let limit = 1.1 * tcq
set limit = "$&limit"
set tcq = "$&tcq"
set icc_ma = "$&icc_ma"

* setup: data rises at the test edge plus tau, bisected
set good = -60e-12
set bad = 20e-12
set setup = 0
repeat 10
  let mid = ($good + $bad) / 2
  let tr = 1000e-12 + mid
  set mid = "$&mid"
  alterparam trise=$&tr
  alterparam tfall=1250p
  reset
  tran 1p 1.5n
  let ckd = v(ckp) - v(ckn)
  let dd = v(dp) - v(dn)
  let qd = v(qp) - v(qn)
  let tq = 1
  meas tran tck when ckd=0 rise=1 td=950p
  meas tran td when dd=0 rise=1
  meas tran tq when qd=0 rise=1 td=950p
  if (tq - tck) le $limit
    set good = $mid
    let setup = tck - td
    set setup = "$&setup"
  else
    set bad = $mid
  end
end

* hold: data rises at 900 ps and falls at the test edge plus tau, bisected
set good = 60e-12
set bad = -40e-12
set hold = 0
repeat 10
  let mid = ($good + $bad) / 2
  let tf = 1000e-12 + mid
  set mid = "$&mid"
  alterparam trise=900p
  alterparam tfall=$&tf
  reset
  tran 1p 1.5n
  let ckd = v(ckp) - v(ckn)
  let dd = v(dp) - v(dn)
  let qd = v(qp) - v(qn)
  let tq = 1
  meas tran tck when ckd=0 rise=1 td=950p
  meas tran td when dd=0 fall=1
  meas tran tq when qd=0 rise=1 td=950p
  if (tq - tck) le $limit
    set good = $mid
    let hold = td - tck
    set hold = "$&hold"
  else
    set bad = $mid
  end
end

let setup_ps = $setup * 1e12
let hold_ps = $hold * 1e12
let window_ps = setup_ps + hold_ps
let clk_to_q_ps = $tcq * 1e12
let icc_ma = $icc_ma
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps
echo window_ps = $&window_ps
echo clk_to_q_ps = $&clk_to_q_ps
echo icc_ma = $&icc_ma
.endc
.end

* latch_headroom

.option method=gear klu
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

* 5 GHz clock at L0 through 50 Ohm and a follower to L1
vckp ckps 0 pulse({vcc-0.3} {vcc} 0 25p 25p 75p 200p)
vckn ckns 0 pulse({vcc} {vcc-0.3} 0 25p 25p 75p 200p)
rckp ckps cksp 50
rckn ckns cksn 50
xckfollow cksp cksn ckp ckn vbn_ck vcc 0 ef2

* data at L0, 1100 repeated at 10 Gb/s
vdp dps 0 pulse({vcc} {vcc-0.3} 187.5p 25p 25p 175p 400p)
vdn dns 0 pulse({vcc-0.3} {vcc} 187.5p 25p 25p 175p 400p)
rdp dps dp 50
rdn dns dn 50

* the lane's clock tree: sampler, dividers and demultiplexer
xsampler dp dn ckp ckn sp sn vbn_dig vcc 0 sampler
xdiv5 ckp ckn c2ip c2in ck2p ck2n vbn_ck vcc 0 div2
xdiv25 ck2p ck2n c1ip c1in ck1p ck1n vbn_ck vcc 0 div2
xdemux sp sn ck2p ck2n ck1p ck1n q0p q0n q1p q1n q2p q2n q3p q3n vbn_dig vcc 0 demux14

* clock loads: the other demultiplexer, the edge retime and the clock converter behind its buffer
vdatap sdatap 0 {vcc}
vdatan sdatan 0 {vcc-0.3}
xother sdatap sdatan c2ip c2in ck1p ck1n r0p r0n r1p r1n r2p r2n r3p r3n vbn_dig vcc 0 demux14
xretime0 sdatap sdatan ck2p ck2n e0p e0n vbn_dig vcc 0 sampler_half
xretime1 sdatap sdatan ck1p ck1n e1p e1n vbn_dig vcc 0 sampler_quarter
xckbuf ck1n ck1p c1lp c1ln vbn_dig vcc 0 cml_buf
xcvck c1lp c1ln ock vbn_dig vcc vdd 0 cml2cmos wire=100f drive=6

.control
set num_threads=1

* no uic: from uic the bias lines take more than 40 ns to settle
tran 1p 4n

* tail vce of latches and buffers on the 5, 2.5 and 1.25 GHz clocks, from 1.6 ns on
let keep = time ge 1.6e-9
let worst = 10 + 0 * time
let vce = v(xsampler.xmaster.tail) - v(xsampler.xmaster.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xsampler.xslave.tail) - v(xsampler.xslave.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdiv5.xlatchi.tail) - v(xdiv5.xlatchi.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdiv5.xlatchq.tail) - v(xdiv5.xlatchq.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdiv25.xlatchi.tail) - v(xdiv25.xlatchi.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdiv25.xlatchq.tail) - v(xdiv25.xlatchq.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdemux.xlatemaster.tail) - v(xdemux.xlatemaster.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdemux.xearlyfirst.tail) - v(xdemux.xearlyfirst.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdemux.xearlyfirst1.tail) - v(xdemux.xearlyfirst1.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xdemux.xearlyslave1.tail) - v(xdemux.xearlyslave1.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xother.xlatefirst1.tail) - v(xother.xlatefirst1.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xretime0.xmaster.tail) - v(xretime0.xmaster.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xretime0.xslave.tail) - v(xretime0.xslave.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xretime1.xmaster.tail) - v(xretime1.xmaster.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let vce = v(xckbuf.tail) - v(xckbuf.emitter)
let worst = (worst + vce - abs(worst - vce)) / 2
let worst = worst * keep + 10 * (1 - keep)
let tail_vce_min_v = vecmin(worst)
echo tail_vce_min_v = $&tail_vce_min_v
.endc
.end

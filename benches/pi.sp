* pi: output phase at all 64 codes, inl, dnl, swing, supply currents, device ratings

.option method=gear
.param tcode=800p
.include ../cells/pi.spice
.include ../cells/cmos_dff.spice
.include ../cells/div2.spice
.include ../cells/cml_latch.spice
.include ../cells/ef2.spice
.include bench_bias.inc

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn_fe vbn_ck vbn_dig vbp vref vcc vdd 0 bench_bias

* quadrature 5 GHz at L0 through 50 ohm, i rising through zero at k * 200 ps, q 50 ps later
* every source starts at its crossing, so no pair starts hot on one side
vips ips 0 pwl(0 {vcc-0.15} 12.5p {vcc} 87.5p {vcc} 112.5p {vcc-0.3} 187.5p {vcc-0.3} 200p {vcc-0.15}) r=0
vins ins 0 pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 87.5p {vcc-0.3} 112.5p {vcc} 187.5p {vcc} 200p {vcc-0.15}) r=0
vqps qps 0 pwl(0 {vcc-0.15} 50p {vcc-0.15} 62.5p {vcc} 137.5p {vcc} 162.5p {vcc-0.3} 237.5p {vcc-0.3} 250p {vcc-0.15}) r=50p
vqns qns 0 pwl(0 {vcc-0.15} 50p {vcc-0.15} 62.5p {vcc-0.3} 137.5p {vcc-0.3} 162.5p {vcc} 237.5p {vcc} 250p {vcc-0.15}) r=50p
rip ips ip 50
rin ins in 50
rqp qps qp 50
rqn qns qn 50

* 1.25 GHz cmos clock, rising at 415 ps + k * 800 ps
vck cks 0 pulse(0 {vdd} 400p 30p 30p 370p 800p)
rck cks ck 100

* gray code counting up one code a clock period from 800 ps, so code n is in the register from 1.2 ns + n * tcode
vg5 g5 0 pulse(0 {vdd} {800p+32*tcode-15p} 30p 30p {32*tcode-30p} {64*tcode})
vg4 g4 0 pulse(0 {vdd} {800p+16*tcode-15p} 30p 30p {32*tcode-30p} {64*tcode})
vg3 g3 0 pulse(0 {vdd} {800p+8*tcode-15p} 30p 30p {16*tcode-30p} {32*tcode})
vg2 g2 0 pulse(0 {vdd} {800p+4*tcode-15p} 30p 30p {8*tcode-30p} {16*tcode})
vg1 g1 0 pulse(0 {vdd} {800p+2*tcode-15p} 30p 30p {4*tcode-30p} {8*tcode})
vg0 g0 0 pulse(0 {vdd} {800p+tcode-15p} 30p 30p {2*tcode-30p} {4*tcode})

* device under test
vicc vcc vccd 0
vidd vdd vddd 0
vibn vbn_ck vbnd 0
xdut ip in qp qn g5 g4 g3 g2 g1 g0 ck outp outn vbnd vccd vddd 0 pi

* load: a divider and the four clock pairs of two samplers, which stand in for the
* samplers because the sampler cell finds no operating point in this deck
xdiv outp outn d0p d0n d90p d90n vbn_ck vcc 0 div2
vtrack track 0 {vcc-1.0}
xs0m outn outp track vbn_dig 0 clock_pair
xs0s outp outn track vbn_dig 0 clock_pair
xs1m outn outp track vbn_dig 0 clock_pair
xs1s outp outn track vbn_dig 0 clock_pair

* the clock pair of a cml_latch, its collectors held at the track and hold emitter level
.subckt clock_pair ckp ckn track vbn gnd
xqp track ckp tail gnd npn13G2 Nx=1
xqn track ckn tail gnd npn13G2 Nx=1
xqt tail vbn emitter gnd npn13G2 Nx=5
xrt emitter gnd gnd rppd w=5u l=2u
.ends clock_pair

.control
set num_threads=1
let tcode = 800e-12
let ncode = 66
let tstop = 2.5e-9 + ncode*tcode
tran 4p $&tstop

* phase of the output's rising differential zero crossing after the i input's, per code, read 1035 ps after
* the register takes the code: the slowest decode path has settled and the next code's cell has not yet moved at typ;
* the sweep runs from code 1 once round to code 1 again, so code 0 is measured after a full turn
let vo = v(outp) - v(outn)
let vi = v(ip) - v(in)
let step_deg = 360 / 64
let n = 1
let sum_err = 0
let max_err = -1000
let min_err = 1000
let dnl_deg = 0
let prev = 0
let first = 0
while n le 65
  let tw = 2.25e-9 + n*tcode
  let tr0 = tw - 200e-12
  meas tran tout when vo=0 rise=1 td=$&tw
  meas tran tref when vi=0 rise=1 td=$&tr0
  let delay_ps = (tout - tref) * 1e12
  let phase = 1.8 * (delay_ps - 200 * floor(delay_ps / 200))
  let code = n - 64 * floor(n / 64)
  echo code $&code phase $&phase deg
  if n eq 1
    let first = phase
  else
    let step = phase - prev
    let step = step - 360 * floor((step + 180) / 360)
    let dnl = abs(step - step_deg)
    let dnl_deg = dnl gt dnl_deg ? dnl : dnl_deg
  end
  if n le 64
    let err = phase - first - (n - 1) * step_deg
    let err = err - 360 * floor((err + 180) / 360)
    let sum_err = sum_err + err
    let max_err = err gt max_err ? err : max_err
    let min_err = err lt min_err ? err : min_err
    if n eq 64
      let step_ps_mean = (err + 63 * step_deg) / 63 / 1.8
    end
  end
  let prev = phase
  let n = n + 1
end

* inl against the line of 5.625 deg a code through the mean of all 64 codes
let mean_err = sum_err / 64
let inl_deg = (max_err - mean_err) gt (mean_err - min_err) ? (max_err - mean_err) : (mean_err - min_err)

* swing at the 45 degree code, where the sum is smallest
let t8 = 2.25e-9 + 8*tcode
let t8e = t8 + 200e-12
meas tran out_high max v(outp) from=$&t8 to=$&t8e
meas tran out_low min v(outp) from=$&t8 to=$&t8e
let swing_mv = (out_high - out_low) * 1e3
let out_cm_v = (out_high + out_low) / 2

* supply currents over the sweep
meas tran icc avg i(vicc) from=1.2n to=$&tstop
meas tran idd avg i(vidd) from=1.2n to=$&tstop
meas tran ibn avg i(vibn) from=1.2n to=$&tstop
let icc_ma = icc * 1e3
let idd_ua = idd * 1e6
let ivbn_ua = ibn * 1e6

* ratings: npn vce, and the span of every node that an sg13_lv device touches
let vce_max = 0
let vce_max = vecmax(v(vccd) - v(xdut.vcas)) gt vce_max ? vecmax(v(vccd) - v(xdut.vcas)) : vce_max
let vce_max = vecmax(v(xdut.eia) - v(xdut.cia)) gt vce_max ? vecmax(v(xdut.eia) - v(xdut.cia)) : vce_max
let vce_max = vecmax(v(xdut.cia) - v(xdut.xtia.emitter)) gt vce_max ? vecmax(v(xdut.cia) - v(xdut.xtia.emitter)) : vce_max
let vce_max = vecmax(v(xdut.eib) - v(xdut.cib)) gt vce_max ? vecmax(v(xdut.eib) - v(xdut.cib)) : vce_max
let vce_max = vecmax(v(xdut.cib) - v(xdut.xtib.emitter)) gt vce_max ? vecmax(v(xdut.cib) - v(xdut.xtib.emitter)) : vce_max
let vce_max = vecmax(v(xdut.eqa) - v(xdut.cqa)) gt vce_max ? vecmax(v(xdut.eqa) - v(xdut.cqa)) : vce_max
let vce_max = vecmax(v(xdut.cqa) - v(xdut.xtqa.emitter)) gt vce_max ? vecmax(v(xdut.cqa) - v(xdut.xtqa.emitter)) : vce_max
let vce_max = vecmax(v(xdut.eqb) - v(xdut.cqb)) gt vce_max ? vecmax(v(xdut.eqb) - v(xdut.cqb)) : vce_max
let vce_max = vecmax(v(xdut.cqb) - v(xdut.xtqb.emitter)) gt vce_max ? vecmax(v(xdut.cqb) - v(xdut.xtqb.emitter)) : vce_max
let vce_max = vecmax(v(xdut.xin) - v(xdut.eia)) gt vce_max ? vecmax(v(xdut.xin) - v(xdut.eia)) : vce_max
let vce_max = vecmax(v(xdut.xip) - v(xdut.eia)) gt vce_max ? vecmax(v(xdut.xip) - v(xdut.eia)) : vce_max
let vce_max = vecmax(v(xdut.xip) - v(xdut.eib)) gt vce_max ? vecmax(v(xdut.xip) - v(xdut.eib)) : vce_max
let vce_max = vecmax(v(xdut.xin) - v(xdut.eib)) gt vce_max ? vecmax(v(xdut.xin) - v(xdut.eib)) : vce_max
let vce_max = vecmax(v(xdut.xqn) - v(xdut.eqa)) gt vce_max ? vecmax(v(xdut.xqn) - v(xdut.eqa)) : vce_max
let vce_max = vecmax(v(xdut.xqp) - v(xdut.eqa)) gt vce_max ? vecmax(v(xdut.xqp) - v(xdut.eqa)) : vce_max
let vce_max = vecmax(v(xdut.xqp) - v(xdut.eqb)) gt vce_max ? vecmax(v(xdut.xqp) - v(xdut.eqb)) : vce_max
let vce_max = vecmax(v(xdut.xqn) - v(xdut.eqb)) gt vce_max ? vecmax(v(xdut.xqn) - v(xdut.eqb)) : vce_max
let vce_max = vecmax(v(xdut.sn) - v(xdut.ei)) gt vce_max ? vecmax(v(xdut.sn) - v(xdut.ei)) : vce_max
let vce_max = vecmax(v(xdut.sp) - v(xdut.ei)) gt vce_max ? vecmax(v(xdut.sp) - v(xdut.ei)) : vce_max
let vce_max = vecmax(v(xdut.sn) - v(xdut.eq)) gt vce_max ? vecmax(v(xdut.sn) - v(xdut.eq)) : vce_max
let vce_max = vecmax(v(xdut.sp) - v(xdut.eq)) gt vce_max ? vecmax(v(xdut.sp) - v(xdut.eq)) : vce_max
let vce_max = vecmax(v(xdut.ei) - v(xdut.ci)) gt vce_max ? vecmax(v(xdut.ei) - v(xdut.ci)) : vce_max
let vce_max = vecmax(v(xdut.eq) - v(xdut.cq)) gt vce_max ? vecmax(v(xdut.eq) - v(xdut.cq)) : vce_max
let vce_max = vecmax(v(xdut.ci)) gt vce_max ? vecmax(v(xdut.ci)) : vce_max
let vce_max = vecmax(v(xdut.cq)) gt vce_max ? vecmax(v(xdut.cq)) : vce_max
let vce_max = vecmax(v(xdut.lon) - v(xdut.el)) gt vce_max ? vecmax(v(xdut.lon) - v(xdut.el)) : vce_max
let vce_max = vecmax(v(xdut.lop) - v(xdut.el)) gt vce_max ? vecmax(v(xdut.lop) - v(xdut.el)) : vce_max
let vce_max = vecmax(v(xdut.clt) - v(xdut.ele)) gt vce_max ? vecmax(v(xdut.clt) - v(xdut.ele)) : vce_max
let vce_max = vecmax(v(vccd) - v(outp)) gt vce_max ? vecmax(v(vccd) - v(outp)) : vce_max
let vce_max = vecmax(v(vccd) - v(outn)) gt vce_max ? vecmax(v(vccd) - v(outn)) : vce_max
let vce_max = vecmax(v(xdut.cfp) - v(xdut.efp)) gt vce_max ? vecmax(v(xdut.cfp) - v(xdut.efp)) : vce_max
let vce_max = vecmax(v(xdut.cfn) - v(xdut.efn)) gt vce_max ? vecmax(v(xdut.cfn) - v(xdut.efn)) : vce_max
* sg13_lv: every node a device touches, against both rails, since each device has a rail at its source or bulk
let vmos_max = 0
foreach node ck g5 g4 g3 g2 g1 g0 vbn_ck xdut.r5 xdut.r4 xdut.r3 xdut.r2 xdut.r1 xdut.r0 xdut.nr5 xdut.nr4 xdut.nr3 xdut.nr2 xdut.nr1 xdut.nr0 xdut.h4 xdut.nh4 xdut.nw1 xdut.nw3 xdut.v1 xdut.v2 xdut.v3 xdut.nv5 xdut.nv6 xdut.nv7 xdut.t5 xdut.t6 xdut.t7 xdut.t13 xdut.t14 xdut.t15 xdut.d4a xdut.d4b xdut.d4c xdut.d5a xdut.d5b xdut.d5c
  let vmos_max = vecmax(v($node)) gt vmos_max ? vecmax(v($node)) : vmos_max
  let vmos_max = vecmax(v(vdd) - v($node)) gt vmos_max ? vecmax(v(vdd) - v($node)) : vmos_max
end
foreach node xdut.nt1 xdut.nt2 xdut.nt3 xdut.nt4 xdut.nt5 xdut.nt6 xdut.nt7 xdut.nt9 xdut.nt10 xdut.nt11 xdut.nt12 xdut.nt13 xdut.nt14 xdut.nt15 xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.s5 xdut.s6 xdut.s7 xdut.s8 xdut.s9 xdut.s10 xdut.s11 xdut.s12 xdut.s13 xdut.s14 xdut.s15
  let vmos_max = vecmax(v($node)) gt vmos_max ? vecmax(v($node)) : vmos_max
  let vmos_max = vecmax(v(vdd) - v($node)) gt vmos_max ? vecmax(v(vdd) - v($node)) : vmos_max
end
foreach node xdut.xti0.base xdut.xtq0.base xdut.xti1.base xdut.xtq1.base xdut.xti2.base xdut.xtq2.base xdut.xti3.base xdut.xtq3.base xdut.xti4.base xdut.xtq4.base xdut.xti5.base xdut.xtq5.base xdut.xti6.base xdut.xtq6.base xdut.xti7.base xdut.xtq7.base xdut.xti8.base xdut.xtq8.base xdut.xti9.base xdut.xtq9.base xdut.xti10.base xdut.xtq10.base xdut.xti11.base xdut.xtq11.base xdut.xti12.base xdut.xtq12.base xdut.xti13.base xdut.xtq13.base xdut.xti14.base xdut.xtq14.base xdut.xti15.base xdut.xtq15.base xdut.xtia.base xdut.xtib.base xdut.xtqa.base xdut.xtqb.base
  let vmos_max = vecmax(v($node)) gt vmos_max ? vecmax(v($node)) : vmos_max
  let vmos_max = vecmax(v(vdd) - v($node)) gt vmos_max ? vecmax(v(vdd) - v($node)) : vmos_max
end

echo inl_deg = $&inl_deg
echo dnl_deg = $&dnl_deg
echo step_ps_mean = $&step_ps_mean
echo swing_mv = $&swing_mv
echo out_cm_v = $&out_cm_v
echo icc_ma = $&icc_ma
echo idd_ua = $&idd_ua
echo ivbn_ua = $&ivbn_ua
echo vce_max = $&vce_max
echo vmos_max = $&vmos_max
.endc
.end

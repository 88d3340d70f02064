hyst_latch bench
.param vcc=2.5 vdd=1.2

* limiting amplifier output followers, 50 Ohm from an L0 source
.subckt drive_follower sp sn outp outn vbn vcc gnd
xrsp sp bp gnd rppd w=4u l=0.5u
xrsn sn bn gnd rppd w=4u l=0.5u
xqp vcc bp outp gnd npn13G2 Nx=2
xqn vcc bn outn gnd npn13G2 Nx=2
xqtp outp vbn etp gnd npn13G2 Nx=5
xrtp etp gnd gnd rppd w=5u l=2u
xqtn outn vbn etn gnd npn13G2 Nx=5
xrtn etn gnd gnd rppd w=5u l=2u
.ends drive_follower

* sampler data pair, Nx=2 with a 1 mA tail
.subckt sampler_pair dp dn vbn vcc gnd
xq1 c1 dp e gnd npn13G2 Nx=2
xq2 c2 dn e gnd npn13G2 Nx=2
xrc1 vcc c1 gnd rppd w=1u l=1u
xrc2 vcc c2 gnd rppd w=1u l=1u
xqt e vbn et gnd npn13G2 Nx=5
xrt et gnd gnd rppd w=5u l=2u
.ends sampler_pair

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vicc vcc vccdut 0
vidd vdd vdddut 0

* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

vsp sp 0 pwl(0 2.35 1n 2.35)
vsn sn 0 pwl(0 2.35 1n 2.35)
xdrive sp sn inp inn vbn_fe vcc 0 drive_follower

vt5 thr5 0 0
vt4 thr4 0 0
vt3 thr3 0 0
vt2 thr2 0 0
vt1 thr1 0 0
vt0 thr0 0 0

xdut inp inn outp outn thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp_thr vccdut vdddut 0 hyst_latch

* four samplers; the 20 fF of wire per side is inside the cell
xs1 outp outn vbn_dig vcc 0 sampler_pair
xs2 outp outn vbn_dig vcc 0 sampler_pair
xs3 outp outn vbn_dig vcc 0 sampler_pair
xs4 outp outn vbn_dig vcc 0 sampler_pair

.control
set num_threads=1

* vectors that outlive one run live in the const plot
setplot const
let vccv = 0
let vddv = 0
let vcm = 0
compose codes values 0 16 32 63
let vths = vector(4)
let offs = vector(4)
compose ods values 0.02 0.05 0.1 0.3
let delays = vector(4)
let lsb_guess = 3.6m
let train_code = 21
let train_amp = 0.16
compose bits values 0 1 0 1 1 0 0 1 1 1 0 0 0 0 1 0 1 1 1 1 0 1 0 0 1 0
compose amps values 0.16 0.3 0.22 0.16 0.3 0.19 0.26 0.16 0.3 0.2 0.16 0.28 0.24 0.3
let nbits = length(bits)
let ui = 100p
let t0 = 0.6n
let np = 2 + 8 + 8*nbits
let pp = vector(np)
let pn = vector(np)
let ddj = vector(2)
let dmeans = vector(2)
let errs = vector(2)
let ntrs = vector(2)
let vce_max = 0
let vbc_max = 0
let lv_span = 0
let gain = 1
let vth_delay = 0.1
let run = 0
let code = 0
let b5 = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let est = 0
let win = 0
let v1 = 0
let v2 = 0
let v3 = 0
let od = 0
let a = 0
let s = 0
let p1 = 0
let m1 = 0
let ps = 0
let ms = 0
let k = 0
let i = 0
let j = 0
let tk = 0
let sg = 0
let tw = 0
let ts = 0
let d = 0
let tstop = 0
let dmin = 0
let dmax = 0
let dsum = 0
let ntr = 0
let errors = 0
let ivcc0 = 0
let ivdd0 = 0
let ivcc32 = 0
let ivdd32 = 0
let ivcc63 = 0
let ivdd63 = 0
let swing_hi = 0
let swing_lo = 0
let pulse_peak = 0
let hold_min = 0
let hold_max = 0
let vce = 0
let vbc = 0
let lvhi = 0
let lvlo = 0
let x = 0

op
let vccv = v(vcc)
let vddv = v(vdd)
let vcm = vccv - 0.15

while run < 10

  * code for this run
  let code = 32
  if run < 4
    let code = codes[run]
  end
  if run >= 8
    let code = train_code
  end
  let b5 = floor(code/32)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vt5 dc = vddv*b5
  alter vt4 dc = vddv*b4
  alter vt3 dc = vddv*b3
  alter vt2 dc = vddv*b2
  alter vt1 dc = vddv*b1
  alter vt0 dc = vddv*b0

  * thresholds: a fast ramp to a window around the expected threshold, then 6 ns across it; the first
  * rising leg only sets up the same 7 ns of thermal history before each measured leg
  if run < 4
    let est = code*lsb_guess
    let win = 60m
    if code = 0
      let win = 30m
    end
    let v1 = (est + win)/2
    let v2 = (est - win)/2
    let lo = vcm - v1
    let hi = vcm + v1
    let lo2 = vcm - v2
    let hi2 = vcm + v2
    alter @vsp[pwl] = [ 0 $&lo 0.5n $&lo 1n $&hi2 7n $&hi 7.5n $&hi 8n $&lo2 14n $&lo 14.5n $&lo 15n $&hi2 21n $&hi 21.5n $&hi ]
    alter @vsn[pwl] = [ 0 $&hi 0.5n $&hi 1n $&lo2 7n $&lo 7.5n $&lo 8n $&hi2 14n $&hi 14.5n $&hi 15n $&lo2 21n $&lo 21.5n $&lo ]
    tran 2p 21.5n 0 10p
    let vi = v(inp) - v(inn)
    let vo = v(outp) - v(outn)
    meas tran tup when vo=0 rise=1 td=14.5n
    meas tran tdn when vo=0 fall=1 td=7.5n
    meas tran vup find vi at=tup
    meas tran vdn find vi at=tdn
    meas tran vlo find vi at=0.4n
    let vths[run] = (vup - vdn)/2
    let offs[run] = (vup + vdn)/2
    let gain = -vlo/(2*v1)
    meas tran m_ivcc avg i(vicc) from=7n to=7.5n
    meas tran m_ivdd avg i(vidd) from=7n to=7.5n
    if run = 0
      let ivcc0 = m_ivcc
      let ivdd0 = m_ivdd
    end
    if run = 2
      let vth_delay = vup
      let ivcc32 = m_ivcc
      let ivdd32 = m_ivdd
      meas tran m_hi avg vo from=7n to=7.5n
      meas tran m_lo avg vo from=14n to=14.5n
      let swing_hi = m_hi
      let swing_lo = m_lo
    end
    if run = 3
      let ivcc63 = m_ivcc
      let ivdd63 = m_ivdd
    end
  end

  * steps from rest to the code 32 threshold plus overdrive, 20 ps edges, each way
  if run >= 4
    if run < 8
      let od = ods[run - 4]
      let a = (vth_delay + od)/gain/2
      let s = 0.5/gain/2
      let p1 = vcm + a
      let m1 = vcm - a
      let ps = vcm + s
      let ms = vcm - s
      alter @vsp[pwl] = [ 0 $&vcm 0.2n $&vcm 0.22n $&ms 0.4n $&ms 0.42n $&vcm 1n $&vcm 1.02n $&p1 1.3n $&p1 1.32n $&vcm 2n $&vcm 2.02n $&m1 2.3n $&m1 2.32n $&vcm ]
      alter @vsn[pwl] = [ 0 $&vcm 0.2n $&vcm 0.22n $&ps 0.4n $&ps 0.42n $&vcm 1n $&vcm 1.02n $&m1 1.3n $&m1 1.32n $&vcm 2n $&vcm 2.02n $&p1 2.3n $&p1 2.32n $&vcm ]
      tran 0.5p 2.8n 0 1p
      let vi = v(inp) - v(inn)
      let vo = v(outp) - v(outn)
      let thr_up = vth_delay
      let thr_dn = -vth_delay
      meas tran tin_r when vi=thr_up rise=1 td=0.9n
      meas tran tout_r when vo=0 rise=1 td=0.9n
      meas tran tin_f when vi=thr_dn fall=1 td=1.9n
      meas tran tout_f when vo=0 fall=1 td=1.9n
      let delays[run - 4] = ((tout_r - tin_r) + (tout_f - tin_f))/2
    end
  end

  * pulse trains, 20 ps edges and a 30 ps top (50 ps at half height): 160 mV, then mixed 160 to 300 mV
  if run >= 8
    let s = 0.5/gain/2
    let pp[0] = 0
    let pn[0] = 0
    let pp[1] = vcm
    let pn[1] = vcm
    let pp[2] = 0.2n
    let pn[2] = 0.2n
    let pp[3] = vcm
    let pn[3] = vcm
    let pp[4] = 0.22n
    let pn[4] = 0.22n
    let pp[5] = vcm - s
    let pn[5] = vcm + s
    let pp[6] = 0.3n
    let pn[6] = 0.3n
    let pp[7] = vcm - s
    let pn[7] = vcm + s
    let pp[8] = 0.32n
    let pn[8] = 0.32n
    let pp[9] = vcm
    let pn[9] = vcm
    let k = 10
    let j = 0
    let i = 1
    while i < nbits
      let tk = t0 + i*ui
      let sg = 0
      if bits[i] > bits[i - 1]
        let sg = 1
      end
      if bits[i] < bits[i - 1]
        let sg = -1
      end
      let a = train_amp/gain/2
      if run = 9
        let a = amps[j]/gain/2
      end
      if sg <> 0
        let j = j + 1
      end
      let pp[k] = tk - 35p
      let pn[k] = tk - 35p
      let pp[k + 1] = vcm
      let pn[k + 1] = vcm
      let pp[k + 2] = tk - 15p
      let pn[k + 2] = tk - 15p
      let pp[k + 3] = vcm + sg*a
      let pn[k + 3] = vcm - sg*a
      let pp[k + 4] = tk + 15p
      let pn[k + 4] = tk + 15p
      let pp[k + 5] = vcm + sg*a
      let pn[k + 5] = vcm - sg*a
      let pp[k + 6] = tk + 35p
      let pn[k + 6] = tk + 35p
      let pp[k + 7] = vcm
      let pn[k + 7] = vcm
      let k = k + 8
      let i = i + 1
    end
    let pp[k] = t0 + nbits*ui + 1n
    let pn[k] = t0 + nbits*ui + 1n
    let pp[k + 1] = vcm
    let pn[k + 1] = vcm
    alter @vsp[pwl] = pp
    alter @vsn[pwl] = pn
    let tstop = t0 + (nbits + 1)*ui
    tran 0.5p $&tstop 0 1p
    let vi = v(inp) - v(inn)
    let vo = v(outp) - v(outn)
    if run = 8
      meas tran m_peak max vi from=0.6n to=$&tstop
      meas tran m_hmin min vo from=0.7n to=$&tstop
      meas tran m_hmax max vo from=0.7n to=$&tstop
      let pulse_peak = m_peak
      let hold_min = m_hmin
      let hold_max = m_hmax
    end

    * one output crossing per transition, delay from the pulse centre
    let dmin = 1
    let dmax = -1
    let dsum = 0
    let ntr = 0
    let i = 1
    while i < nbits
      if bits[i] <> bits[i - 1]
        let tk = t0 + i*ui
        let tw = tk - 35p
        meas tran tx when vo=0 cross=1 td=$&tw
        let d = tx - tk
        if d < dmin
          let dmin = d
        end
        if d > dmax
          let dmax = d
        end
        let dsum = dsum + d
        let ntr = ntr + 1
      end
      let i = i + 1
    end

    * restored data, read half a bit after each transition time plus the mean delay
    let errors = 0
    let i = 1
    while i < nbits
      let ts = t0 + i*ui + dsum/ntr + ui/2
      meas tran vs find vo at=$&ts
      if vs > 0
        if bits[i] = 0
          let errors = errors + 1
        end
      else
        if bits[i] = 1
          let errors = errors + 1
        end
      end
      let i = i + 1
    end
    let ddj[run - 8] = dmax - dmin
    let dmeans[run - 8] = dsum/ntr
    let errs[run - 8] = errors
    let ntrs[run - 8] = ntr
  end

  * ratings: every npn vce and vbc, and the span of all sg13_lv terminal nets
  let vce = vecmax(v(xdut.ccasb) - v(xdut.ecasb))
  let x = vecmax(v(xdut.cinp) - v(xdut.einp))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.cinn) - v(xdut.einn))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.einp) - v(xdut.etinp))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.einn) - v(xdut.etinn))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.coren) - v(xdut.cinp))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.corep) - v(xdut.cinn))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.coren) - v(xdut.efb))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.corep) - v(xdut.efb))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.efb) - v(xdut.cfb))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.an) - v(xdut.ea))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.ap) - v(xdut.ea))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.ta) - v(xdut.eta))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(outn) - v(xdut.eb))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(outp) - v(xdut.eb))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.tb) - v(xdut.etb))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.dac) - v(xdut.edi))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.cfb) - v(xdut.edo))
  let vce = (vce + x + abs(vce - x))/2
  let x = vecmax(v(xdut.dump) - v(xdut.edump))
  let vce = (vce + x + abs(vce - x))/2
  let x = vce
  let vce_max = (vce_max + x + abs(vce_max - x))/2
  let vbc = vecmax(v(inp) - v(xdut.cinp))
  let x = vecmax(v(inn) - v(xdut.cinn))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.vcash) - v(xdut.coren))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.vcash) - v(xdut.corep))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(outp) - v(xdut.coren))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(outn) - v(xdut.corep))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.vcasl) - v(xdut.efb))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.corep) - v(xdut.an))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.coren) - v(xdut.ap))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.ap) - v(outn))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.an) - v(outp))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(vbn_fe) - v(xdut.einp))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(vbn_fe) - v(xdut.ta))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(vbn_fe) - v(xdut.tb))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vecmax(v(xdut.dac) - v(xdut.cfb))
  let vbc = (vbc + x + abs(vbc - x))/2
  let x = vbc
  let vbc_max = (vbc_max + x + abs(vbc_max - x))/2
  let lvhi = vecmax(v(vdddut))
  let x = vecmax(v(vbp_thr))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.dac))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.dump))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.ds5))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.ds4))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.ds3))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.ds2))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.ds1))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.ds0))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.thrb5))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(xdut.thrb0))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmax(v(thr5))
  let lvhi = (lvhi + x + abs(lvhi - x))/2
  let x = vecmin(v(xdut.dac))
  let lvlo = (0 + x - abs(0 - x))/2
  let x = vecmin(v(xdut.dump))
  let lvlo = (lvlo + x - abs(lvlo - x))/2
  let x = vecmin(v(vbp_thr))
  let lvlo = (lvlo + x - abs(lvlo - x))/2
  let x = vecmin(v(xdut.thrb5))
  let lvlo = (lvlo + x - abs(lvlo - x))/2
  let x = vecmin(v(xdut.thrb0))
  let lvlo = (lvlo + x - abs(lvlo - x))/2
  let x = (lvhi - lvlo)
  let lv_span = (lv_span + x + abs(lv_span - x))/2

  let run = run + 1
end

setplot const
let thr_code0_mv = vths[0]*1000
let thr_code16_mv = vths[1]*1000
let thr_code32_mv = vths[2]*1000
let thr_max_mv = vths[3]*1000
let thr_lsb_mv = (vths[3] - vths[0])/63*1000
let step_low = (vths[1] - vths[0])/16*1000
let step_mid = (vths[2] - vths[1])/16*1000
let step_top = (vths[3] - vths[2])/31*1000
let x = (step_low + step_mid + abs(step_low - step_mid))/2
let thr_step_max_mv = (x + step_top + abs(x - step_top))/2
let thr_offset_mv = offs[2]*1000
let delay_od20_ps = delays[0]*1e12
let delay_od50_ps = delays[1]*1e12
let delay_od100_ps = delays[2]*1e12
let delay_od300_ps = delays[3]*1e12
let train_transitions = ntrs[0]
let train_errors = errs[0]
let train_delay_ps = dmeans[0]*1e12
let train_ddj_ps = ddj[0]*1e12
let train_peak_mv = pulse_peak*1000
let train_mixed_errors = errs[1]
let train_mixed_delay_ps = dmeans[1]*1e12
let train_mixed_ddj_ps = ddj[1]*1e12
let out_swing_mv = (swing_hi - swing_lo)/2*1000
let train_hold_mv = (hold_max - hold_min)/2*1000
let ivcc_ma = ivcc32*1000
let ivdd_ua = ivdd32*1e6
let ivcc_code0_ma = ivcc0*1000
let ivcc_code63_ma = ivcc63*1000
let ivdd_code63_ua = ivdd63*1e6
let power_mw = (ivcc32*vccv + ivdd32*vddv)*1000
let npn_vce_max_v = vce_max
let npn_vbc_max_v = vbc_max
let lv_vmax_v = lv_span
print thr_code0_mv thr_code16_mv thr_code32_mv thr_max_mv thr_lsb_mv thr_step_max_mv thr_offset_mv
print delay_od20_ps delay_od50_ps delay_od100_ps delay_od300_ps
print train_code train_peak_mv train_transitions train_errors train_delay_ps train_ddj_ps train_hold_mv
print train_mixed_errors train_mixed_delay_ps train_mixed_ddj_ps
print out_swing_mv ivcc_ma ivdd_ua ivcc_code0_ma ivcc_code63_ma ivdd_code63_ua power_mw
print npn_vce_max_v npn_vbc_max_v lv_vmax_v
.endc
.end

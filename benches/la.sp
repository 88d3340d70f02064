la bench: limiting amplifier behind an hpf-like network, latch-pair load

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* supply sense
vicc vcc vcc_la 0
vidd vdd vdd_la 0

* offset code
voff5 off5 0 0
voff4 off4 0 {vdd}
voff3 off3 0 {vdd}
voff2 off2 0 {vdd}
voff1 off1 0 {vdd}
voff0 off0 0 {vdd}

* source: 50 Ohm a side, 25 ps edges; the hpf turns each step into a pulse
vsp sp 0 dc 0 ac 0.5 pwl(0 0 300p 0 325p 15.1m 700p 15.1m 725p 0 1100p 0 1125p 45.2m 1500p 45.2m 1525p 0 1900p 0 1925p 0.2 2300p 0.2 2325p 0)
vsn sn 0 dc 0 ac 0.5 180 pwl(0 0 300p 0 325p -15.1m 700p -15.1m 725p 0 1100p 0 1125p -45.2m 1500p -45.2m 1525p 0 1900p 0 1925p -0.2 2300p -0.2 2325p 0)
rsp sp sp1 50
rsn sn sn1 50

* hpf: 200 fF series, 250 Ohm shunt to vref; vdif between the shunt returns sets the dc sweep's input
* and two equal resistors hold their middle at vref, which leaves the differential path as the lane has it
xchp sp1 hp cap_cmim w=11.55u l=11.55u
xchn sn1 hn cap_cmim w=11.55u l=11.55u
xrhp hp rp 0 rppd w=2u l=1.66u
xrhn hn rn 0 rppd w=2u l=1.66u
vdif rp rn 0
xrtp rp vref 0 rppd w=1u l=4u
xrtn rn vref 0 rppd w=1u l=4u
vip hp inp 0
vin hn inn 0

xla inp inn outp outn off5 off4 off3 off2 off1 off0 vbn_fe vbp vcc_la vdd_la 0 la

* load: the hysteresis latch at threshold code 0, a plain comparator that adds no hysteresis to the transfer
vthr thrsrc 0 0
xload outp outn latchp latchn thrsrc thrsrc thrsrc thrsrc thrsrc thrsrc vbn_fe vbp_thr vcc vdd 0 hyst_latch

.control
set num_threads=1

* operating point at code 31
op
let icc_ma = i(vicc)*1000
let idd_ma = i(vidd)*1000
let vddv = v(vdd)
set vddv = $&vddv
let in_cm_v = v(inp)
let out_cm_v = (v(outp)+v(outn))/2
let o1_cm_v = (v(xla.o1p)+v(xla.o1n))/2
let o2_cm_v = (v(xla.o2p)+v(xla.o2n))/2
let o3_cm_v = (v(xla.o3p)+v(xla.o3n))/2
let dacp_v = v(xla.dacp)
let dacn_v = v(xla.dacn)
echo "icc_ma = $&icc_ma"
echo "idd_ma = $&idd_ma"
echo "in_cm_v = $&in_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "o1_cm_v = $&o1_cm_v"
echo "o2_cm_v = $&o2_cm_v"
echo "o3_cm_v = $&o3_cm_v"
echo "dacp_v = $&dacp_v"
echo "dacn_v = $&dacn_v"

* ac gain from the la pins, input capacitance
ac dec 40 100meg 100g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hdb = db(h)
meas ac g100 find hdb at=100meg
let hrel = hdb - g100
meas ac f3db when hrel=-3 fall=1
meas ac peak_db max hrel
let f3db_ghz = f3db/1e9
let yp = i(vip)/v(inp)
let cin = imag(yp)/(2*pi*frequency)
meas ac cin_f find cin at=1g
let cin_ff = cin_f*1e15
echo "gain_db = $&g100"
echo "f3db_ghz = $&f3db_ghz"
echo "peaking_db = $&peak_db"
echo "cin_ff = $&cin_ff"

* dc transfer: compression point
dc vdif -0.4005 0.4005 1m
let vo = v(outp)-v(outn)
let vi = v(inp)-v(inn)
meas dc vo0 find vo at=-0.0005
meas dc vo1 find vo at=0.0005
meas dc vi0 find vi at=-0.0005
meas dc vi1 find vi at=0.0005
let g0 = (vo1-vo0)/(vi1-vi0)
let vom = (vo0+vo1)/2
let vim = (vi0+vi1)/2
let gr = (vo-vom)/((vi-vim)*g0)
meas dc vlo when gr=0.8913 rise=1
meas dc vhi when gr=0.8913 fall=last
meas dc olo find vo at=vlo
meas dc ohi find vo at=vhi
meas dc ilo find vi at=vlo
meas dc ihi find vi at=vhi
let dlo = abs(olo-vom)
let dhi = abs(ohi-vom)
let out_1db_mvpp = 2000*dlo
if dhi < dlo
  let out_1db_mvpp = 2000*dhi
end
let in_1db_mvpp = 1000*(ihi-ilo)
let out_max_mvpp = 1000*(maximum(vo)-minimum(vo))
let dc_gain_db = db(g0)
echo "dc_gain_db = $&dc_gain_db"
echo "out_1db_mvpp = $&out_1db_mvpp"
echo "in_1db_mvpp = $&in_1db_mvpp"
echo "out_limit_mvpp = $&out_max_mvpp"

* pulses: hpf-shaped, 20 mV and 60 mV, then an overdrive
tran 0.5p 2.7n
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
meas tran ob find vod at=0.28n
meas tran ib find vid at=0.28n
let vidr = vid - ib
let vodr = vod - ob
meas tran in1 max vidr from=0.3n to=0.7n
meas tran out1 max vodr from=0.3n to=0.7n
meas tran in2 max vidr from=1.1n to=1.5n
meas tran out2 max vodr from=1.1n to=1.5n
meas tran in3 max vidr from=1.9n to=2.3n
meas tran out3 max vodr from=1.9n to=2.3n
meas tran in2n min vidr from=1.5n to=1.9n
meas tran out2n min vodr from=1.5n to=1.9n
let in1h = in1/2
let out1h = out1/2
let in2h = in2/2
let out2h = out2/2
meas tran ti1r when vidr=in1h rise=1 from=0.3n to=0.7n
meas tran ti1f when vidr=in1h fall=1 from=0.3n to=0.7n
meas tran to1r when vodr=out1h rise=1 from=0.3n to=0.7n
meas tran to1f when vodr=out1h fall=1 from=0.3n to=0.7n
meas tran ti2r when vidr=in2h rise=1 from=1.1n to=1.5n
meas tran ti2f when vidr=in2h fall=1 from=1.1n to=1.5n
meas tran to2r when vodr=out2h rise=1 from=1.1n to=1.5n
meas tran to2f when vodr=out2h fall=1 from=1.1n to=1.5n
let pulse1_in_mv = 1000*in1
let pulse1_out_mv = 1000*out1
let pulse1_gain_db = db(out1/in1)
let pulse1_in_fwhm_ps = (ti1f-ti1r)*1e12
let pulse1_out_fwhm_ps = (to1f-to1r)*1e12
let pulse1_delay_ps = (to1r-ti1r)*1e12
let pulse2_in_mv = 1000*in2
let pulse2_out_mv = 1000*out2
let pulse2_gain_db = db(out2/in2)
let pulse2_in_fwhm_ps = (ti2f-ti2r)*1e12
let pulse2_out_fwhm_ps = (to2f-to2r)*1e12
let pulse2_delay_ps = (to2r-ti2r)*1e12
let pulse2n_gain_db = db(out2n/in2n)
let over_in_mv = 1000*in3
let over_out_mv = 1000*out3
echo "pulse1_in_mv = $&pulse1_in_mv"
echo "pulse1_out_mv = $&pulse1_out_mv"
echo "pulse1_gain_db = $&pulse1_gain_db"
echo "pulse1_in_fwhm_ps = $&pulse1_in_fwhm_ps"
echo "pulse1_out_fwhm_ps = $&pulse1_out_fwhm_ps"
echo "pulse1_delay_ps = $&pulse1_delay_ps"
echo "pulse2_in_mv = $&pulse2_in_mv"
echo "pulse2_out_mv = $&pulse2_out_mv"
echo "pulse2_gain_db = $&pulse2_gain_db"
echo "pulse2_in_fwhm_ps = $&pulse2_in_fwhm_ps"
echo "pulse2_out_fwhm_ps = $&pulse2_out_fwhm_ps"
echo "pulse2_delay_ps = $&pulse2_delay_ps"
echo "pulse2_negative_gain_db = $&pulse2n_gain_db"
echo "overdrive_in_mv = $&over_in_mv"
echo "overdrive_out_mv = $&over_out_mv"

* offset against code
set dmin = 1e6
set dmax = -1e6
foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let b5 = $vddv*floor($cd/32)
  let b4 = $vddv*(floor($cd/16) - 2*floor($cd/32))
  let b3 = $vddv*(floor($cd/8) - 2*floor($cd/16))
  let b2 = $vddv*(floor($cd/4) - 2*floor($cd/8))
  let b1 = $vddv*(floor($cd/2) - 2*floor($cd/4))
  let b0 = $vddv*($cd - 2*floor($cd/2))
  alter voff5 dc = $&b5
  alter voff4 dc = $&b4
  alter voff3 dc = $&b3
  alter voff2 dc = $&b2
  alter voff1 dc = $&b1
  alter voff0 dc = $&b0
  op
  let off = 1000*(v(outp)-v(outn))
  if $cd = 0
    set off0 = $&off
  end
  if $cd = 31
    set off31 = $&off
  end
  if $cd = 32
    set off32 = $&off
  end
  if $cd = 63
    set off63 = $&off
  end
  if $cd > 0
    let step = off - ($prev)
    if step < ($dmin)
      set dmin = $&step
    end
    if step > ($dmax)
      set dmax = $&step
    end
  end
  set prev = $&off
end
let off_lsb_mv = (($off63) - ($off0))/63
let off_range_mv = -($off0)
if ($off63) < off_range_mv
  let off_range_mv = $off63
end
let off_mid_mv = (($off31) + ($off32))/2
let off_step_min_lsb = ($dmin)/off_lsb_mv
let off_step_max_lsb = ($dmax)/off_lsb_mv
echo "off_code0_mv = $off0"
echo "off_code31_mv = $off31"
echo "off_code32_mv = $off32"
echo "off_code63_mv = $off63"
echo "off_lsb_mv = $&off_lsb_mv"
echo "off_range_mv = $&off_range_mv"
echo "off_mid_mv = $&off_mid_mv"
echo "off_step_min_lsb = $&off_step_min_lsb"
echo "off_step_max_lsb = $&off_step_max_lsb"
* device ratings over the dc sweep, the transient and codes 0 and 63
set vcemax = -1
set vcemin = 10
* vce_min leaves out the mirror diodes, which idle at zero current on the empty side
set lvspan = 0
* sg13_lv bound: the span of every node that an sg13_lv terminal touches
foreach pl dc1 tran1 op2 op65
  setplot $pl
  let hi = v(xla.o1n)-v(xla.e1p)
  let lo = hi
  let d = v(xla.o1p)-v(xla.e1n)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.e1p)-v(xla.xs1.tep)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.e1n)-v(xla.xs1.ten)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.o2n)-v(xla.e2p)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.o2p)-v(xla.e2n)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.e2p)-v(xla.xs2.tep)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.e2n)-v(xla.xs2.ten)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.o3n)-v(xla.e3p)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.o3p)-v(xla.e3n)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.e3p)-v(xla.xs3.tep)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.e3n)-v(xla.xs3.ten)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(vcc_la)-v(outp)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(vcc_la)-v(outn)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.cfp)-v(xla.tfp)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.cfn)-v(xla.tfn)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.dacp)-v(xla.edp)
  let hi = (hi+d+abs(hi-d))/2
  let d = v(xla.e2p)-v(xla.emp)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  let d = v(xla.dacn)-v(xla.edn)
  let hi = (hi+d+abs(hi-d))/2
  let d = v(xla.e2n)-v(xla.emn)
  let hi = (hi+d+abs(hi-d))/2
  let lo = (lo+d-abs(lo-d))/2
  if maximum(hi) > $vcemax
    let t = maximum(hi)
    set vcemax = $&t
  end
  if minimum(lo) < $vcemin
    let t = minimum(lo)
    set vcemin = $&t
  end
  let nhi = v(vdd_la)
  let nlo = 0*nhi
  foreach n vbp xla.dacp xla.dacn off0 off1 off2 off3 off4 off5 xla.xcell0.bitb xla.xcell1.bitb xla.xcell2.bitb xla.xcell3.bitb xla.xcell4.bitb xla.xcell5.bitb xla.xcell0.src xla.xcell1.src xla.xcell2.src xla.xcell3.src xla.xcell4.src xla.xcell5.src
    let d = v($n)
    let nhi = (nhi+d+abs(nhi-d))/2
    let nlo = (nlo+d-abs(nlo-d))/2
  end
  let t = maximum(nhi-nlo)
  if t > $lvspan
    set lvspan = $&t
  end
end
echo "vce_max_v = $vcemax"
echo "vce_min_v = $vcemin"
echo "lv_max_v = $lvspan"

.endc

.end

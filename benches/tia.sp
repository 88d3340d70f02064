tia with pad, photodiode junction and hpf

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* photodiode and pad
* The 100 fF junction stands in for the channel model's. The source's 20 ps ramps give the
* edges; its dc value sets the operating point for op and ac.
xpad inp vcc 0 pad_esd
cjunction inp vcc 100f
iph 0 inp dc 128.8u ac 1 pwl(
+ 0p 28.8u  1100p 28.8u  1120p 228.8u  1200p 228.8u  1220p 28.8u  1400p 28.8u
+ 1420p 228.8u  1600p 228.8u  1620p 28.8u  1900p 28.8u  1920p 228.8u  2300p 228.8u
+ 2320p 28.8u  2800p 28.8u  2820p 228.8u  2900p 228.8u  2920p 28.8u  3000p 28.8u
+ 3020p 228.8u  3700p 228.8u  3720p 28.8u  3900p 28.8u  3920p 228.8u  4000p 228.8u
+ 4020p 28.8u  4100p 28.8u  4120p 228.8u  4200p 228.8u  4220p 28.8u  5400p 28.8u)

* pad alone at the tia input bias, for its capacitance
xpadprobe padprobe vcc 0 pad_esd
vpadprobe padprobe 0 dc 1.54 ac 1

* dut
vicc vcc vcctia 0
xtia inp inn outp outn vbn_fe vcctia 0 tia

* hpf with the la input estimate
* 20 fF per side for the la input devices; the hpf cell carries its own 10 fF of wire.
xhpf outp outn hpfp hpfn vref 0 hpf
clap hpfp 0 20f
clan hpfn 0 20f

.control
set num_threads=1

* dark, average and one level
foreach level 28.8u 228.8u 128.8u
  alter iph dc = $level
  op
  let offset = (v(outp) - v(outn))*1000
  let icc = i(vicc)*1000
  let vcein = v(xtia.colp) - v(xtia.tail)
  let vcedummy = v(xtia.coln) - v(xtia.tail)
  let vcetail = v(xtia.tail) - v(xtia.tailsrc1)
  let vcefollow = v(xtia.efcol) - v(outn)
  if $level = 28.8u
    echo "offset_dark_mv = $&offset"
    echo "vce_in_dark = $&vcein"
    echo "vce_tail_dark = $&vcetail"
  end
  if $level = 228.8u
    echo "offset_one_mv = $&offset"
    echo "vce_in_one = $&vcein"
    echo "vce_tail_one = $&vcetail"
  end
  if $level = 128.8u
    echo "offset_mv = $&offset"
    echo "icc_ma = $&icc"
    echo "vce_in_avg = $&vcein"
    echo "vce_dummy_avg = $&vcedummy"
    echo "vce_follower_avg = $&vcefollow"
    let vin = v(inp)
    echo "vin_avg = $&vin"
  end
  ac dec 50 1e7 5e10
  let zt = abs(v(outp) - v(outn))
  meas ac rt find zt at=1e8
  meas ac ztpeak max zt
  let zcorner = rt/sqrt(2)
  meas ac f3 when zt=zcorner fall=last
  let f3ghz = f3/1e9
  let peak = 20*log10(ztpeak/rt)
  if $level = 28.8u
    echo "f3db_dark_ghz = $&f3ghz"
    echo "rt_dark_ohm = $&rt"
  end
  if $level = 228.8u
    echo "f3db_one_ghz = $&f3ghz"
    echo "rt_one_ohm = $&rt"
  end
  if $level = 128.8u
    echo "f3db_ghz = $&f3ghz"
    echo "rt_ohm = $&rt"
    echo "peaking_db = $&peak"
    let ypad = imag(i(vpadprobe))
    meas ac ipadprobe find ypad at=1e9
    let cpad = -ipadprobe/(2*pi*1e9)*1e15
    echo "c_pad_ff = $&cpad"
  end
end

* pulse train
tran 1p 5.4n 0 1p
let vout = v(outp) - v(outn)
let vhpf = v(hpfp) - v(hpfn)
meas tran outmax max vout from=1n to=5.4n
meas tran outmin min vout from=1n to=5.4n
meas tran hpfmax max vhpf from=1n to=5.4n
meas tran hpfmin min vhpf from=1n to=5.4n
let swing = (outmax - outmin)*1000
let pulsepos = hpfmax*1000
let pulseneg = -hpfmin*1000
echo "swing_mvppd = $&swing"
echo "hpf_pulse_pos_mv = $&pulsepos"
echo "hpf_pulse_neg_mv = $&pulseneg"

* npn vce over the pulse train
let vce1 = v(xtia.colp) - v(xtia.tail)
let vce2 = v(xtia.coln) - v(xtia.tail)
let vce3 = v(xtia.tail) - v(xtia.tailsrc1)
let vce4 = v(xtia.tail) - v(xtia.tailsrc2)
let vce5 = v(xtia.coln) - v(inp)
let vce6 = v(xtia.colp) - v(inn)
let vce7 = v(vcctia) - v(xtia.efcol)
let vce8 = v(xtia.efcol) - v(outn)
let vce9 = v(xtia.efcol) - v(outp)
let vce10 = v(outn) - v(xtia.sinkp)
let vce11 = v(outp) - v(xtia.sinkn)
let vcemax = vecmax(vce1)
let vceinmin = vecmin(vce1)
foreach name vce2 vce3 vce4 vce5 vce6 vce7 vce8 vce9 vce10 vce11
  let candidate = vecmax($name)
  if candidate > vcemax
    let vcemax = candidate
  end
end
let candidate = vecmin(vce2)
if candidate < vceinmin
  let vceinmin = candidate
end
let vcetailmin = vecmin(vce3)
echo "vce_max = $&vcemax"
echo "vce_in_min = $&vceinmin"
echo "vce_tail_min = $&vcetailmin"
.endc
.end

tia input-referred noise with pad, photodiode junction and hpf

* The pad, hpf and bias have no layout: they come from their schematics here, so that the
* configuration of the drawn tia holds the tia alone.
.include cells/pad_esd.spice
.include cells/hpf.spice
.include cells/bias.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* photodiode and pad
* The photocurrent is noiseless here; its shot noise is added by the model.
xpad inp vcc 0 pad_esd
cjunction inp vcc 100f
iph 0 inp dc 128.8u ac 1

xtia inp inn outp outn vbn_fe vcc 0 tia

* hpf with the la input estimate
xhpf outp outn hpfp hpfn vref 0 hpf
clap hpfp 0 20f
clan hpfn 0 20f

.control
set num_threads=1

* midband transimpedance
ac dec 10 1e7 1e9
let zt = abs(v(outp) - v(outn))
meas ac rtmid find zt at=1e8

* Keep the default solver: klu gives wrong .noise results. The linear sweep ends exactly at
* 7.5 GHz, and onoise_total is the rms output noise over the sweep.
noise v(outp,outn) iph lin 1500 1e6 7.5e9
setplot noise2
let irn = onoise_total/ac1.rtmid*1e6
let vnout = onoise_total*1e3
let rtmid = ac1.rtmid
echo "rt_mid_ohm = $&rtmid"
echo "vn_out_mv = $&vnout"
echo "irn_ua = $&irn"
.endc
.end

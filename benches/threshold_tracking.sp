threshold tracking bench: latch threshold and the front end's smallest pulse at -20 and 85 C
.param vcc=2.5 vdd=1.2
.include $ROOT/benches/pd_long.spice

* lane-side models of the stages around the latch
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

* bias from the lane's reference source
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* codes: threshold 16 and offset 32, as the lane holds them
vt5 thr5 0 0
vt4 thr4 0 {vdd}
vt3 thr3 0 0
vt2 thr2 0 0
vt1 thr1 0 0
vt0 thr0 0 0
vo5 off5 0 {vdd}
vo4 off4 0 0
vo3 off3 0 0
vo2 off2 0 0
vo1 off1 0 0
vo0 off0 0 0

* latch alone, driven through followers from a 50 Ohm source
vsp sp 0 pwl(0 2.35 1n 2.35)
vsn sn 0 pwl(0 2.35 1n 2.35)
xdrive sp sn inp inn vbn_fe vcc 0 drive_follower
xdut inp inn outp outn thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp_thr vcc vdd 0 hyst_latch
xs1 outp outn vbn_dig vcc 0 sampler_pair
xs2 outp outn vbn_dig vcc 0 sampler_pair
xs3 outp outn vbn_dig vcc 0 sampler_pair
xs4 outp outn vbn_dig vcc 0 sampler_pair

* front end as the lane has it, dark until the pulse runs
iphoto vcc photo pwl(0 28.8u 1n 28.8u)
xpd photo pd_out vcc pd_long
xpad pd_out vcc 0 pad_esd
xtia pd_out dummy tiap tian vbn_fe vcc 0 tia
xhpf tiap tian hpfp hpfn vref 0 hpf
xla hpfp hpfn lap lan off5 off4 off3 off2 off1 off0 vbn_fe vbp vcc vdd 0 la
xfelatch lap lan hlp hln thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp_thr vcc vdd 0 hyst_latch
xfs1 hlp hln vbn_dig vcc 0 sampler_pair
xfs2 hlp hln vbn_dig vcc 0 sampler_pair
xfs3 hlp hln vbn_dig vcc 0 sampler_pair
xfs4 hlp hln vbn_dig vcc 0 sampler_pair

.control
set num_threads=1
setplot const
let temps = vector(2)
let temps[0] = -20
let temps[1] = 85
let thresholds = vector(2)
let code = 16
let est = code*3.6m
let win = 60m
let ui = 100p
let nbits = 127
let low = 28.8u
let high = 228.8u
let ramp = 20p
let run = 0
let k = 0
let i = 0
let state = 127
let bit = 0
let last = 0
let b6 = 0
let b5 = 0
let vcm = 0
let v1 = 0
let v2 = 0
let lo = 0
let hi = 0
let lo2 = 0
let hi2 = 0
let temp_now = 0

* prbs7 twice, the first period as warm-up; edges as the lane sends them (16 ps 10-90 %)
let bits = vector(2*nbits)
let i = 0
while i < nbits
  let b6 = floor(state/64) - 2*floor(state/128)
  let b5 = floor(state/32) - 2*floor(state/64)
  let bit = b6 + b5 - 2*floor((b6 + b5)/2)
  let state = 2*state + bit - 128*floor((2*state + bit)/128)
  let bits[i] = bit
  let bits[i + nbits] = bit
  let i = i + 1
end
let knots = vector(2*(2 + 4*2*nbits))
let knots[0] = 0
let knots[1] = low + bits[0]*(high - low)
let k = 2
let i = 1
while i < 2*nbits
  if bits[i] <> bits[i - 1]
    let knots[k] = i*ui - ramp/2
    let knots[k + 1] = low + bits[i - 1]*(high - low)
    let knots[k + 2] = i*ui + ramp/2
    let knots[k + 3] = low + bits[i]*(high - low)
    let k = k + 4
  end
  let i = i + 1
end
let knots[k] = 2*nbits*ui
let knots[k + 1] = low + bits[2*nbits - 1]*(high - low)
let photo_pwl = knots[0,k + 1]
let tstop = 2*nbits*ui

op
let vcm = v(vcc) - 0.15
let v1 = (est + win)/2
let v2 = (est - win)/2
let lo = vcm - v1
let hi = vcm + v1
let lo2 = vcm - v2
let hi2 = vcm + v2

while run < 2
  let temp_now = temps[run]
  option temp = $&temp_now

  * threshold: a fast ramp to a window around the expected value, then 6 ns across it each way
  alter @iphoto[pwl] = [ 0 28.8u 1n 28.8u ]
  alter @vsp[pwl] = [ 0 $&lo 0.5n $&lo 1n $&hi2 7n $&hi 7.5n $&hi 8n $&lo2 14n $&lo 14.5n $&lo 15n $&hi2 21n $&hi 21.5n $&hi ]
  alter @vsn[pwl] = [ 0 $&hi 0.5n $&hi 1n $&lo2 7n $&lo 7.5n $&lo 8n $&hi2 14n $&hi 14.5n $&hi 15n $&lo2 21n $&lo 21.5n $&lo ]
  tran 2p 21.5n 0 10p
  let vi = v(inp) - v(inn)
  let vo = v(outp) - v(outn)
  meas tran tup when vo=0 rise=1 td=14.5n
  meas tran tdn when vo=0 fall=1 td=7.5n
  meas tran vup find vi at=tup
  meas tran vdn find vi at=tdn
  let thresholds[run] = (vup - vdn)/2

  * front end on prbs7, the latch alone held still
  alter @vsp[pwl] = [ 0 $&vcm 1n $&vcm ]
  alter @vsn[pwl] = [ 0 $&vcm 1n $&vcm ]
  alter @iphoto[pwl] = photo_pwl
  tran 1p $&tstop 0 2p
  if run = 0
    write frontend_cold.raw v(lap) v(lan)
  else
    write frontend_hot.raw v(lap) v(lan)
  end
  let run = run + 1
end

setplot const
let thr_cold_mv = thresholds[0]*1000
let thr_hot_mv = thresholds[1]*1000
let thr_ratio = thresholds[1]/thresholds[0]
print code thr_cold_mv thr_hot_mv thr_ratio
.endc
.end

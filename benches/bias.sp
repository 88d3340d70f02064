bias bench: start-up, a load step on every line, the supply range
.param vcc=2.5 vdd=1.2
.option method=gear

* supplies and reference ramp up together over 1 us; from 9 us both supplies cross the specification's range
vcc vcc 0 pwl(0 0 1u {vcc} 9u {vcc} 10u 2.375 11u 2.625 11.5u {vcc})
vdd vdd 0 pwl(0 0 1u {vdd} 9u {vdd} 10u 1.14 11u 1.26 11.5u {vdd})
vicc vcc vccbias 0
vidd vdd vddbias 0
iref_src vcc iref pwl(0 0 1u 100u)
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vccbias vddbias 0 bias

* one probe unit on every line
xprobe_fe probe_fe_c vbn_fe probe_fe_e 0 npn13G2 Nx=1
xrprobe_fe probe_fe_e 0 0 rppd w=1u l=2u
xlprobe_fe vcc probe_fe_l 0 rppd w=0.5u l=9.4u
vprobe_fe probe_fe_l probe_fe_c 0
xprobe_ck probe_ck_c vbn_ck probe_ck_e 0 npn13G2 Nx=1
xrprobe_ck probe_ck_e 0 0 rppd w=1u l=2u
xlprobe_ck vcc probe_ck_l 0 rppd w=0.5u l=9.4u
vprobe_ck probe_ck_l probe_ck_c 0
xprobe_dig probe_dig_c vbn_dig probe_dig_e 0 npn13G2 Nx=1
xrprobe_dig probe_dig_e 0 0 rppd w=1u l=2u
xlprobe_dig vcc probe_dig_l 0 rppd w=0.5u l=9.4u
vprobe_dig probe_dig_l probe_dig_c 0
xprobe_vbp probe_vbp_d vbp vdd vdd sg13_lv_pmos w=1u l=1u
vprobe_vbp probe_vbp_d probe_vbp_n 0
xnprobe_vbp probe_vbp_n probe_vbp_n 0 0 npn13G2 Nx=1
xprobe_vbp_thr probe_vbp_thr_d vbp_thr vdd vdd sg13_lv_pmos w=1u l=1u
vprobe_vbp_thr probe_vbp_thr_d probe_vbp_thr_n 0
xnprobe_vbp_thr probe_vbp_thr_n probe_vbp_thr_n 0 0 npn13G2 Nx=1

* tails as the lane has them, 40, 60 and 200 units in tails of ten, collectors near 1.5 V
xlfe1 cfe1 vbn_fe efe1 0 npn13G2 Nx=10
xrlfe1 efe1 0 0 rppd w=10u l=2u
xrcfe1 vcc cfe1 0 rppd w=2u l=3.6u
xlfe2 cfe2 vbn_fe efe2 0 npn13G2 Nx=10
xrlfe2 efe2 0 0 rppd w=10u l=2u
xrcfe2 vcc cfe2 0 rppd w=2u l=3.6u
xlfe3 cfe3 vbn_fe efe3 0 npn13G2 Nx=10
xrlfe3 efe3 0 0 rppd w=10u l=2u
xrcfe3 vcc cfe3 0 rppd w=2u l=3.6u
xlfe4 cfe4 vbn_fe efe4 0 npn13G2 Nx=10
xrlfe4 efe4 0 0 rppd w=10u l=2u
xrcfe4 vcc cfe4 0 rppd w=2u l=3.6u
xlck1 cck1 vbn_ck eck1 0 npn13G2 Nx=10
xrlck1 eck1 0 0 rppd w=10u l=2u
xrcck1 vcc cck1 0 rppd w=2u l=3.6u
xlck2 cck2 vbn_ck eck2 0 npn13G2 Nx=10
xrlck2 eck2 0 0 rppd w=10u l=2u
xrcck2 vcc cck2 0 rppd w=2u l=3.6u
xlck3 cck3 vbn_ck eck3 0 npn13G2 Nx=10
xrlck3 eck3 0 0 rppd w=10u l=2u
xrcck3 vcc cck3 0 rppd w=2u l=3.6u
xlck4 cck4 vbn_ck eck4 0 npn13G2 Nx=10
xrlck4 eck4 0 0 rppd w=10u l=2u
xrcck4 vcc cck4 0 rppd w=2u l=3.6u
xlck5 cck5 vbn_ck eck5 0 npn13G2 Nx=10
xrlck5 eck5 0 0 rppd w=10u l=2u
xrcck5 vcc cck5 0 rppd w=2u l=3.6u
xlck6 cck6 vbn_ck eck6 0 npn13G2 Nx=10
xrlck6 eck6 0 0 rppd w=10u l=2u
xrcck6 vcc cck6 0 rppd w=2u l=3.6u
xldig1 cdig1 vbn_dig edig1 0 npn13G2 Nx=10
xrldig1 edig1 0 0 rppd w=10u l=2u
xrcdig1 vcc cdig1 0 rppd w=2u l=3.6u
xldig2 cdig2 vbn_dig edig2 0 npn13G2 Nx=10
xrldig2 edig2 0 0 rppd w=10u l=2u
xrcdig2 vcc cdig2 0 rppd w=2u l=3.6u
xldig3 cdig3 vbn_dig edig3 0 npn13G2 Nx=10
xrldig3 edig3 0 0 rppd w=10u l=2u
xrcdig3 vcc cdig3 0 rppd w=2u l=3.6u
xldig4 cdig4 vbn_dig edig4 0 npn13G2 Nx=10
xrldig4 edig4 0 0 rppd w=10u l=2u
xrcdig4 vcc cdig4 0 rppd w=2u l=3.6u
xldig5 cdig5 vbn_dig edig5 0 npn13G2 Nx=10
xrldig5 edig5 0 0 rppd w=10u l=2u
xrcdig5 vcc cdig5 0 rppd w=2u l=3.6u
xldig6 cdig6 vbn_dig edig6 0 npn13G2 Nx=10
xrldig6 edig6 0 0 rppd w=10u l=2u
xrcdig6 vcc cdig6 0 rppd w=2u l=3.6u
xldig7 cdig7 vbn_dig edig7 0 npn13G2 Nx=10
xrldig7 edig7 0 0 rppd w=10u l=2u
xrcdig7 vcc cdig7 0 rppd w=2u l=3.6u
xldig8 cdig8 vbn_dig edig8 0 npn13G2 Nx=10
xrldig8 edig8 0 0 rppd w=10u l=2u
xrcdig8 vcc cdig8 0 rppd w=2u l=3.6u
xldig9 cdig9 vbn_dig edig9 0 npn13G2 Nx=10
xrldig9 edig9 0 0 rppd w=10u l=2u
xrcdig9 vcc cdig9 0 rppd w=2u l=3.6u
xldig10 cdig10 vbn_dig edig10 0 npn13G2 Nx=10
xrldig10 edig10 0 0 rppd w=10u l=2u
xrcdig10 vcc cdig10 0 rppd w=2u l=3.6u
xldig11 cdig11 vbn_dig edig11 0 npn13G2 Nx=10
xrldig11 edig11 0 0 rppd w=10u l=2u
xrcdig11 vcc cdig11 0 rppd w=2u l=3.6u
xldig12 cdig12 vbn_dig edig12 0 npn13G2 Nx=10
xrldig12 edig12 0 0 rppd w=10u l=2u
xrcdig12 vcc cdig12 0 rppd w=2u l=3.6u
xldig13 cdig13 vbn_dig edig13 0 npn13G2 Nx=10
xrldig13 edig13 0 0 rppd w=10u l=2u
xrcdig13 vcc cdig13 0 rppd w=2u l=3.6u
xldig14 cdig14 vbn_dig edig14 0 npn13G2 Nx=10
xrldig14 edig14 0 0 rppd w=10u l=2u
xrcdig14 vcc cdig14 0 rppd w=2u l=3.6u
xldig15 cdig15 vbn_dig edig15 0 npn13G2 Nx=10
xrldig15 edig15 0 0 rppd w=10u l=2u
xrcdig15 vcc cdig15 0 rppd w=2u l=3.6u
xldig16 cdig16 vbn_dig edig16 0 npn13G2 Nx=10
xrldig16 edig16 0 0 rppd w=10u l=2u
xrcdig16 vcc cdig16 0 rppd w=2u l=3.6u
xldig17 cdig17 vbn_dig edig17 0 npn13G2 Nx=10
xrldig17 edig17 0 0 rppd w=10u l=2u
xrcdig17 vcc cdig17 0 rppd w=2u l=3.6u
xldig18 cdig18 vbn_dig edig18 0 npn13G2 Nx=10
xrldig18 edig18 0 0 rppd w=10u l=2u
xrcdig18 vcc cdig18 0 rppd w=2u l=3.6u
xldig19 cdig19 vbn_dig edig19 0 npn13G2 Nx=10
xrldig19 edig19 0 0 rppd w=10u l=2u
xrcdig19 vcc cdig19 0 rppd w=2u l=3.6u
xldig20 cdig20 vbn_dig edig20 0 npn13G2 Nx=10
xrldig20 edig20 0 0 rppd w=10u l=2u
xrcdig20 vcc cdig20 0 rppd w=2u l=3.6u

* switched tails, a tenth of each line's units; an nmos in the emitter turns them on at 3 us and off at 4 us
vstep step_src 0 pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
rstep step_src step 1k
xqsfe0 csfe0 vbn_fe esfe0 0 npn13G2 Nx=4
xresfe0 esfe0 dsfe0 0 rppd w=4u l=2u
xmsfe0 dsfe0 step 0 0 sg13_lv_nmos w=16u l=0.13u
xrcsfe0 vcc csfe0 0 rppd w=2u l=9.00u
xqsck0 csck0 vbn_ck esck0 0 npn13G2 Nx=6
xresck0 esck0 dsck0 0 rppd w=6u l=2u
xmsck0 dsck0 step 0 0 sg13_lv_nmos w=24u l=0.13u
xrcsck0 vcc csck0 0 rppd w=2u l=6.00u
xqsdig0 csdig0 vbn_dig esdig0 0 npn13G2 Nx=10
xresdig0 esdig0 dsdig0 0 rppd w=10u l=2u
xmsdig0 dsdig0 step 0 0 sg13_lv_nmos w=40u l=0.13u
xrcsdig0 vcc csdig0 0 rppd w=2u l=3.60u
xqsdig1 csdig1 vbn_dig esdig1 0 npn13G2 Nx=10
xresdig1 esdig1 dsdig1 0 rppd w=10u l=2u
xmsdig1 dsdig1 step 0 0 sg13_lv_nmos w=40u l=0.13u
xrcsdig1 vcc csdig1 0 rppd w=2u l=3.60u

* the dacs on vbp and vbp_thr, their codes stepped from 0 to 63 and back; the threshold code keeps bit 0 set,
* because from code 0, where the latch's feedback tail floats, the step stops the slow corner's transient
voff off_src 0 pwl(0 0 5u 0 5.0001u {vdd} 6u {vdd} 6.0001u 0)
vthr thr_src 0 pwl(0 0 7u 0 7.0001u {vdd} 8u {vdd} 8.0001u 0)
roff0 off_src off0 1k
rthr0 vdd thr0 1k
roff1 off_src off1 1k
rthr1 thr_src thr1 1k
roff2 off_src off2 1k
rthr2 thr_src thr2 1k
roff3 off_src off3 1k
rthr3 thr_src thr3 1k
roff4 off_src off4 1k
rthr4 thr_src thr4 1k
roff5 off_src off5 1k
rthr5 thr_src thr5 1k
xhpf vref vref hpfp hpfn vref 0 hpf
xla hpfp hpfn lap lan off5 off4 off3 off2 off1 off0 vbn_fe vbp vcc vdd 0 la
xlatch lap lan hlp hln thr5 thr4 thr3 thr2 thr1 thr0 vbn_fe vbp_thr vcc vdd 0 hyst_latch

.control
set num_threads=1
tran 1n 11.5u 0 1n

* settled values before the steps
let i_fe = abs(i(vprobe_fe))
meas tran settled_fe find i_fe at=2.9u
let i_ck = abs(i(vprobe_ck))
meas tran settled_ck find i_ck at=2.9u
let i_dig = abs(i(vprobe_dig))
meas tran settled_dig find i_dig at=2.9u
let i_vbp = abs(i(vprobe_vbp))
meas tran settled_vbp find i_vbp at=2.9u
let i_vbp_thr = abs(i(vprobe_vbp_thr))
meas tran settled_vbp_thr find i_vbp_thr at=2.9u
meas tran vref_settled find v(vref) at=2.9u
meas tran vcc_settled find v(vcc) at=2.9u
let vref_below_vcc_v = vcc_settled - vref_settled
meas tran icc_bias avg i(vicc) from=2.5u to=2.9u
meas tran idd_bias avg i(vidd) from=2.5u to=2.9u
meas tran vdd_settled find v(vdd) at=2.9u
let power_mw = abs(icc_bias*vcc_settled) + abs(idd_bias*vdd_settled)
let power_mw = power_mw*1000

* start-up: the last time each probe leaves 1 % of its settled value
let startup_us = 0
let dev_fe = abs(i_fe/settled_fe - 1)
meas tran t_fe when dev_fe=0.01 cross=last from=0 to=2.9u
let startup_fe_us = t_fe*1e6
let startup_us = (startup_us + startup_fe_us + abs(startup_us - startup_fe_us))/2
let dev_ck = abs(i_ck/settled_ck - 1)
meas tran t_ck when dev_ck=0.01 cross=last from=0 to=2.9u
let startup_ck_us = t_ck*1e6
let startup_us = (startup_us + startup_ck_us + abs(startup_us - startup_ck_us))/2
let dev_dig = abs(i_dig/settled_dig - 1)
meas tran t_dig when dev_dig=0.01 cross=last from=0 to=2.9u
let startup_dig_us = t_dig*1e6
let startup_us = (startup_us + startup_dig_us + abs(startup_us - startup_dig_us))/2
let dev_vbp = abs(i_vbp/settled_vbp - 1)
meas tran t_vbp when dev_vbp=0.01 cross=last from=0 to=2.9u
let startup_vbp_us = t_vbp*1e6
let startup_us = (startup_us + startup_vbp_us + abs(startup_us - startup_vbp_us))/2
let dev_vbp_thr = abs(i_vbp_thr/settled_vbp_thr - 1)
meas tran t_vbp_thr when dev_vbp_thr=0.01 cross=last from=0 to=2.9u
let startup_vbp_thr_us = t_vbp_thr*1e6
let startup_us = (startup_us + startup_vbp_thr_us + abs(startup_us - startup_vbp_thr_us))/2

* load steps: tails on at 3 us, off at 4 us; offset code at 5 and 6 us; threshold code at 7 and 8 us
let step_droop_max_pct = 0
let step_shift_max_pct = 0
meas tran peak_fe max dev_fe from=3u to=8.9u
let step_droop_fe_pct = peak_fe*100
let step_droop_max_pct = (step_droop_max_pct + step_droop_fe_pct + abs(step_droop_max_pct - step_droop_fe_pct))/2
meas tran shift_fe_39 find dev_fe at=3.9u
let step_shift_max_pct = (step_shift_max_pct + shift_fe_39*100 + abs(step_shift_max_pct - shift_fe_39*100))/2
meas tran shift_fe_59 find dev_fe at=5.9u
let step_shift_max_pct = (step_shift_max_pct + shift_fe_59*100 + abs(step_shift_max_pct - shift_fe_59*100))/2
meas tran shift_fe_79 find dev_fe at=7.9u
let step_shift_max_pct = (step_shift_max_pct + shift_fe_79*100 + abs(step_shift_max_pct - shift_fe_79*100))/2
meas tran shift_fe_89 find dev_fe at=8.9u
let step_shift_max_pct = (step_shift_max_pct + shift_fe_89*100 + abs(step_shift_max_pct - shift_fe_89*100))/2
meas tran peak_ck max dev_ck from=3u to=8.9u
let step_droop_ck_pct = peak_ck*100
let step_droop_max_pct = (step_droop_max_pct + step_droop_ck_pct + abs(step_droop_max_pct - step_droop_ck_pct))/2
meas tran shift_ck_39 find dev_ck at=3.9u
let step_shift_max_pct = (step_shift_max_pct + shift_ck_39*100 + abs(step_shift_max_pct - shift_ck_39*100))/2
meas tran shift_ck_59 find dev_ck at=5.9u
let step_shift_max_pct = (step_shift_max_pct + shift_ck_59*100 + abs(step_shift_max_pct - shift_ck_59*100))/2
meas tran shift_ck_79 find dev_ck at=7.9u
let step_shift_max_pct = (step_shift_max_pct + shift_ck_79*100 + abs(step_shift_max_pct - shift_ck_79*100))/2
meas tran shift_ck_89 find dev_ck at=8.9u
let step_shift_max_pct = (step_shift_max_pct + shift_ck_89*100 + abs(step_shift_max_pct - shift_ck_89*100))/2
meas tran peak_dig max dev_dig from=3u to=8.9u
let step_droop_dig_pct = peak_dig*100
let step_droop_max_pct = (step_droop_max_pct + step_droop_dig_pct + abs(step_droop_max_pct - step_droop_dig_pct))/2
meas tran shift_dig_39 find dev_dig at=3.9u
let step_shift_max_pct = (step_shift_max_pct + shift_dig_39*100 + abs(step_shift_max_pct - shift_dig_39*100))/2
meas tran shift_dig_59 find dev_dig at=5.9u
let step_shift_max_pct = (step_shift_max_pct + shift_dig_59*100 + abs(step_shift_max_pct - shift_dig_59*100))/2
meas tran shift_dig_79 find dev_dig at=7.9u
let step_shift_max_pct = (step_shift_max_pct + shift_dig_79*100 + abs(step_shift_max_pct - shift_dig_79*100))/2
meas tran shift_dig_89 find dev_dig at=8.9u
let step_shift_max_pct = (step_shift_max_pct + shift_dig_89*100 + abs(step_shift_max_pct - shift_dig_89*100))/2
meas tran peak_vbp max dev_vbp from=3u to=8.9u
let step_droop_vbp_pct = peak_vbp*100
let step_droop_max_pct = (step_droop_max_pct + step_droop_vbp_pct + abs(step_droop_max_pct - step_droop_vbp_pct))/2
meas tran shift_vbp_39 find dev_vbp at=3.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_39*100 + abs(step_shift_max_pct - shift_vbp_39*100))/2
meas tran shift_vbp_59 find dev_vbp at=5.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_59*100 + abs(step_shift_max_pct - shift_vbp_59*100))/2
meas tran shift_vbp_79 find dev_vbp at=7.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_79*100 + abs(step_shift_max_pct - shift_vbp_79*100))/2
meas tran shift_vbp_89 find dev_vbp at=8.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_89*100 + abs(step_shift_max_pct - shift_vbp_89*100))/2
meas tran peak_vbp_thr max dev_vbp_thr from=3u to=8.9u
let step_droop_vbp_thr_pct = peak_vbp_thr*100
let step_droop_max_pct = (step_droop_max_pct + step_droop_vbp_thr_pct + abs(step_droop_max_pct - step_droop_vbp_thr_pct))/2
meas tran shift_vbp_thr_39 find dev_vbp_thr at=3.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_thr_39*100 + abs(step_shift_max_pct - shift_vbp_thr_39*100))/2
meas tran shift_vbp_thr_59 find dev_vbp_thr at=5.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_thr_59*100 + abs(step_shift_max_pct - shift_vbp_thr_59*100))/2
meas tran shift_vbp_thr_79 find dev_vbp_thr at=7.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_thr_79*100 + abs(step_shift_max_pct - shift_vbp_thr_79*100))/2
meas tran shift_vbp_thr_89 find dev_vbp_thr at=8.9u
let step_shift_max_pct = (step_shift_max_pct + shift_vbp_thr_89*100 + abs(step_shift_max_pct - shift_vbp_thr_89*100))/2
* settling: the longest time each line spends outside 1 % after the step of its own load
let settle_max_ns = 0
let outside = (dev_fe gt 0.01)*(time ge 3u)*(time le 3u+0.9u)*(time - 3u)
let settle_fe_ns = vecmax(outside)*1e9
let settle_max_ns = (settle_max_ns + settle_fe_ns + abs(settle_max_ns - settle_fe_ns))/2
let outside = (dev_ck gt 0.01)*(time ge 3u)*(time le 3u+0.9u)*(time - 3u)
let settle_ck_ns = vecmax(outside)*1e9
let settle_max_ns = (settle_max_ns + settle_ck_ns + abs(settle_max_ns - settle_ck_ns))/2
let outside = (dev_dig gt 0.01)*(time ge 3u)*(time le 3u+0.9u)*(time - 3u)
let settle_dig_ns = vecmax(outside)*1e9
let settle_max_ns = (settle_max_ns + settle_dig_ns + abs(settle_max_ns - settle_dig_ns))/2
let outside = (dev_vbp gt 0.01)*(time ge 5u)*(time le 5u+0.9u)*(time - 5u)
let settle_vbp_ns = vecmax(outside)*1e9
let settle_max_ns = (settle_max_ns + settle_vbp_ns + abs(settle_max_ns - settle_vbp_ns))/2
let outside = (dev_vbp_thr gt 0.01)*(time ge 7u)*(time le 7u+0.9u)*(time - 7u)
let settle_vbp_thr_ns = vecmax(outside)*1e9
let settle_max_ns = (settle_max_ns + settle_vbp_thr_ns + abs(settle_max_ns - settle_vbp_thr_ns))/2
meas tran vref_step_min min v(vref) from=3u to=8.9u
meas tran vref_step_max max v(vref) from=3u to=8.9u
let vref_step_mv = (vref_step_max - vref_step_min)*1000

* supply range: low supplies at 10 us, high at 11 us
let supply_max_pct = 0
meas tran low_fe find i_fe at=10u
meas tran high_fe find i_fe at=11u
let supply_fe_pct = (high_fe - low_fe)/settled_fe*100
let supply_max_pct = (supply_max_pct + abs(supply_fe_pct) + abs(supply_max_pct - abs(supply_fe_pct)))/2
meas tran low_ck find i_ck at=10u
meas tran high_ck find i_ck at=11u
let supply_ck_pct = (high_ck - low_ck)/settled_ck*100
let supply_max_pct = (supply_max_pct + abs(supply_ck_pct) + abs(supply_max_pct - abs(supply_ck_pct)))/2
meas tran low_dig find i_dig at=10u
meas tran high_dig find i_dig at=11u
let supply_dig_pct = (high_dig - low_dig)/settled_dig*100
let supply_max_pct = (supply_max_pct + abs(supply_dig_pct) + abs(supply_max_pct - abs(supply_dig_pct)))/2
meas tran low_vbp find i_vbp at=10u
meas tran high_vbp find i_vbp at=11u
let supply_vbp_pct = (high_vbp - low_vbp)/settled_vbp*100
let supply_max_pct = (supply_max_pct + abs(supply_vbp_pct) + abs(supply_max_pct - abs(supply_vbp_pct)))/2
meas tran low_vbp_thr find i_vbp_thr at=10u
meas tran high_vbp_thr find i_vbp_thr at=11u
let supply_vbp_thr_pct = (high_vbp_thr - low_vbp_thr)/settled_vbp_thr*100
let supply_max_pct = (supply_max_pct + abs(supply_vbp_thr_pct) + abs(supply_max_pct - abs(supply_vbp_thr_pct)))/2
meas tran vref_low find v(vref) at=10u
meas tran vref_high find v(vref) at=11u
let supply_vref_mv = (vref_high - vref_low)*1000

* ratings after the start-up ramp, over the steps and the supply range
let ramped = time ge 1u
let npn_vce_max_v = 0
let x = vecmax(v(xbias.ptat_in)*ramped)
let npn_vce_max_v = (npn_vce_max_v + x + abs(npn_vce_max_v - x))/2
let x = vecmax((v(vbp)-v(xbias.core_emitter))*ramped)
let npn_vce_max_v = (npn_vce_max_v + x + abs(npn_vce_max_v - x))/2
let x = vecmax((v(vbn_fe)-v(xbias.emitter_fe))*ramped)
let npn_vce_max_v = (npn_vce_max_v + x + abs(npn_vce_max_v - x))/2
let x = vecmax((v(vbn_ck)-v(xbias.emitter_ck))*ramped)
let npn_vce_max_v = (npn_vce_max_v + x + abs(npn_vce_max_v - x))/2
let x = vecmax((v(vbn_dig)-v(xbias.emitter_dig))*ramped)
let npn_vce_max_v = (npn_vce_max_v + x + abs(npn_vce_max_v - x))/2
let x = vecmax((v(xbias.collector_v)-v(xbias.emitter_v))*ramped)
let npn_vce_max_v = (npn_vce_max_v + x + abs(npn_vce_max_v - x))/2
let mos_vmax_v = 0
let x = vecmax(abs(v(iref))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs(v(iref))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs(v(vbp_thr))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbp_thr)-v(iref)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs(v(iref))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs(v(xbias.ptat_mirror))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(xbias.ptat_mirror)-v(iref)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbp_thr)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(xbias.ptat_mirror)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(xbias.ptat_in)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(xbias.ptat_in)-v(xbias.ptat_mirror)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(xbias.ptat_mirror)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbp)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbn_fe)-v(vbp)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbn_fe)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbp)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbn_ck)-v(vbp)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbn_ck)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbp)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbn_dig)-v(vbp)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbn_dig)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2
let x = vecmax(abs((v(vbp)-v(vddbias)))*ramped)
let mos_vmax_v = (mos_vmax_v + x + abs(mos_vmax_v - x))/2

let settled_fe_ua = settled_fe*1e6
let settled_ck_ua = settled_ck*1e6
let settled_dig_ua = settled_dig*1e6
let settled_vbp_ua = settled_vbp*1e6
let settled_vbp_thr_ua = settled_vbp_thr*1e6
print settled_fe_ua settled_ck_ua settled_dig_ua settled_vbp_ua settled_vbp_thr_ua vref_below_vcc_v power_mw
print startup_fe_us startup_ck_us startup_dig_us startup_vbp_us startup_vbp_thr_us startup_us
print step_droop_fe_pct step_droop_ck_pct step_droop_dig_pct step_droop_vbp_pct step_droop_vbp_thr_pct step_droop_max_pct step_shift_max_pct vref_step_mv
print settle_fe_ns settle_ck_ns settle_dig_ns settle_vbp_ns settle_vbp_thr_ns settle_max_ns
print supply_fe_pct supply_ck_pct supply_dig_pct supply_vbp_pct supply_vbp_thr_pct supply_max_pct supply_vref_mv
print npn_vce_max_v mos_vmax_v
.endc
.end

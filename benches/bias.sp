bias bench: the bias block at full and at no load, each from its own reference source

vcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* full load
vccf vcc vcc_full 0
vddf vdd vdd_full 0
iref_full 0 iref_full dc 100u pwl(0 0 1u 100u)
rshf iref_full 0 20k
cref_full iref_full 0 1p
xfull iref_full vbn_fe_full vbn_ck_full vbn_dig_full vbp_full vref_full vcc_full vdd_full 0 bias

* no load
vcci vcc vcc_idle 0
vddi vdd vdd_idle 0
iref_idle 0 iref_idle dc 100u pwl(0 0 1u 100u)
rshi iref_idle 0 20k
cref_idle iref_idle 0 1p
xidle iref_idle vbn_fe_idle vbn_ck_idle vbn_dig_idle vbp_idle vref_idle vcc_idle vdd_idle 0 bias

* one probe unit on every line, collector near 1.5 V
xpfef cpfef vbn_fe_full epfef 0 npn13G2 Nx=1
xrpfef epfef 0 0 rppd w=1u l=2u
xlpfef vcc lpfef 0 rppd w=0.5u l=9.4u
vpfef lpfef cpfef 0
xpckf cpckf vbn_ck_full epckf 0 npn13G2 Nx=1
xrpckf epckf 0 0 rppd w=1u l=2u
xlpckf vcc lpckf 0 rppd w=0.5u l=9.4u
vpckf lpckf cpckf 0
xpdgf cpdgf vbn_dig_full epdgf 0 npn13G2 Nx=1
xrpdgf epdgf 0 0 rppd w=1u l=2u
xlpdgf vcc lpdgf 0 rppd w=0.5u l=9.4u
vpdgf lpdgf cpdgf 0
xpfei cpfei vbn_fe_idle epfei 0 npn13G2 Nx=1
xrpfei epfei 0 0 rppd w=1u l=2u
xlpfei vcc lpfei 0 rppd w=0.5u l=9.4u
vpfei lpfei cpfei 0
xpcki cpcki vbn_ck_idle epcki 0 npn13G2 Nx=1
xrpcki epcki 0 0 rppd w=1u l=2u
xlpcki vcc lpcki 0 rppd w=0.5u l=9.4u
vpcki lpcki cpcki 0
xpdgi cpdgi vbn_dig_idle epdgi 0 npn13G2 Nx=1
xrpdgi epdgi 0 0 rppd w=1u l=2u
xlpdgi vcc lpdgi 0 rppd w=0.5u l=9.4u
vpdgi lpdgi cpdgi 0

* vbp probes: one dac unit each, drain on an npn diode as in the dacs
xpvbpf dpvbpf vbp_full vdd vdd sg13_lv_pmos w=1u l=1u
vpvbpf dpvbpf npvbpf 0
xnpvbpf npvbpf npvbpf 0 0 npn13G2 Nx=1
xpvbpi dpvbpi vbp_idle vdd vdd sg13_lv_pmos w=1u l=1u
vpvbpi dpvbpi npvbpi 0
xnpvbpi npvbpi npvbpi 0 0 npn13G2 Nx=1

* full load: 40, 60 and 200 units in tails of ten, collectors near 1.5 V
xlfe1 cfe1 vbn_fe_full efe1 0 npn13G2 Nx=10
xrlfe1 efe1 0 0 rppd w=10u l=2u
xrcfe1 vcc cfe1 0 rppd w=2u l=3.6u
xlfe2 cfe2 vbn_fe_full efe2 0 npn13G2 Nx=10
xrlfe2 efe2 0 0 rppd w=10u l=2u
xrcfe2 vcc cfe2 0 rppd w=2u l=3.6u
xlfe3 cfe3 vbn_fe_full efe3 0 npn13G2 Nx=10
xrlfe3 efe3 0 0 rppd w=10u l=2u
xrcfe3 vcc cfe3 0 rppd w=2u l=3.6u
xlfe4 cfe4 vbn_fe_full efe4 0 npn13G2 Nx=10
xrlfe4 efe4 0 0 rppd w=10u l=2u
xrcfe4 vcc cfe4 0 rppd w=2u l=3.6u
xlck1 cck1 vbn_ck_full eck1 0 npn13G2 Nx=10
xrlck1 eck1 0 0 rppd w=10u l=2u
xrcck1 vcc cck1 0 rppd w=2u l=3.6u
xlck2 cck2 vbn_ck_full eck2 0 npn13G2 Nx=10
xrlck2 eck2 0 0 rppd w=10u l=2u
xrcck2 vcc cck2 0 rppd w=2u l=3.6u
xlck3 cck3 vbn_ck_full eck3 0 npn13G2 Nx=10
xrlck3 eck3 0 0 rppd w=10u l=2u
xrcck3 vcc cck3 0 rppd w=2u l=3.6u
xlck4 cck4 vbn_ck_full eck4 0 npn13G2 Nx=10
xrlck4 eck4 0 0 rppd w=10u l=2u
xrcck4 vcc cck4 0 rppd w=2u l=3.6u
xlck5 cck5 vbn_ck_full eck5 0 npn13G2 Nx=10
xrlck5 eck5 0 0 rppd w=10u l=2u
xrcck5 vcc cck5 0 rppd w=2u l=3.6u
xlck6 cck6 vbn_ck_full eck6 0 npn13G2 Nx=10
xrlck6 eck6 0 0 rppd w=10u l=2u
xrcck6 vcc cck6 0 rppd w=2u l=3.6u
xldg1 cdg1 vbn_dig_full edg1 0 npn13G2 Nx=10
xrldg1 edg1 0 0 rppd w=10u l=2u
xrcdg1 vcc cdg1 0 rppd w=2u l=3.6u
xldg2 cdg2 vbn_dig_full edg2 0 npn13G2 Nx=10
xrldg2 edg2 0 0 rppd w=10u l=2u
xrcdg2 vcc cdg2 0 rppd w=2u l=3.6u
xldg3 cdg3 vbn_dig_full edg3 0 npn13G2 Nx=10
xrldg3 edg3 0 0 rppd w=10u l=2u
xrcdg3 vcc cdg3 0 rppd w=2u l=3.6u
xldg4 cdg4 vbn_dig_full edg4 0 npn13G2 Nx=10
xrldg4 edg4 0 0 rppd w=10u l=2u
xrcdg4 vcc cdg4 0 rppd w=2u l=3.6u
xldg5 cdg5 vbn_dig_full edg5 0 npn13G2 Nx=10
xrldg5 edg5 0 0 rppd w=10u l=2u
xrcdg5 vcc cdg5 0 rppd w=2u l=3.6u
xldg6 cdg6 vbn_dig_full edg6 0 npn13G2 Nx=10
xrldg6 edg6 0 0 rppd w=10u l=2u
xrcdg6 vcc cdg6 0 rppd w=2u l=3.6u
xldg7 cdg7 vbn_dig_full edg7 0 npn13G2 Nx=10
xrldg7 edg7 0 0 rppd w=10u l=2u
xrcdg7 vcc cdg7 0 rppd w=2u l=3.6u
xldg8 cdg8 vbn_dig_full edg8 0 npn13G2 Nx=10
xrldg8 edg8 0 0 rppd w=10u l=2u
xrcdg8 vcc cdg8 0 rppd w=2u l=3.6u
xldg9 cdg9 vbn_dig_full edg9 0 npn13G2 Nx=10
xrldg9 edg9 0 0 rppd w=10u l=2u
xrcdg9 vcc cdg9 0 rppd w=2u l=3.6u
xldg10 cdg10 vbn_dig_full edg10 0 npn13G2 Nx=10
xrldg10 edg10 0 0 rppd w=10u l=2u
xrcdg10 vcc cdg10 0 rppd w=2u l=3.6u
xldg11 cdg11 vbn_dig_full edg11 0 npn13G2 Nx=10
xrldg11 edg11 0 0 rppd w=10u l=2u
xrcdg11 vcc cdg11 0 rppd w=2u l=3.6u
xldg12 cdg12 vbn_dig_full edg12 0 npn13G2 Nx=10
xrldg12 edg12 0 0 rppd w=10u l=2u
xrcdg12 vcc cdg12 0 rppd w=2u l=3.6u
xldg13 cdg13 vbn_dig_full edg13 0 npn13G2 Nx=10
xrldg13 edg13 0 0 rppd w=10u l=2u
xrcdg13 vcc cdg13 0 rppd w=2u l=3.6u
xldg14 cdg14 vbn_dig_full edg14 0 npn13G2 Nx=10
xrldg14 edg14 0 0 rppd w=10u l=2u
xrcdg14 vcc cdg14 0 rppd w=2u l=3.6u
xldg15 cdg15 vbn_dig_full edg15 0 npn13G2 Nx=10
xrldg15 edg15 0 0 rppd w=10u l=2u
xrcdg15 vcc cdg15 0 rppd w=2u l=3.6u
xldg16 cdg16 vbn_dig_full edg16 0 npn13G2 Nx=10
xrldg16 edg16 0 0 rppd w=10u l=2u
xrcdg16 vcc cdg16 0 rppd w=2u l=3.6u
xldg17 cdg17 vbn_dig_full edg17 0 npn13G2 Nx=10
xrldg17 edg17 0 0 rppd w=10u l=2u
xrcdg17 vcc cdg17 0 rppd w=2u l=3.6u
xldg18 cdg18 vbn_dig_full edg18 0 npn13G2 Nx=10
xrldg18 edg18 0 0 rppd w=10u l=2u
xrcdg18 vcc cdg18 0 rppd w=2u l=3.6u
xldg19 cdg19 vbn_dig_full edg19 0 npn13G2 Nx=10
xrldg19 edg19 0 0 rppd w=10u l=2u
xrcdg19 vcc cdg19 0 rppd w=2u l=3.6u
xldg20 cdg20 vbn_dig_full edg20 0 npn13G2 Nx=10
xrldg20 edg20 0 0 rppd w=10u l=2u
xrcdg20 vcc cdg20 0 rppd w=2u l=3.6u

* 130 dac units on vbp, the lane's la input base current from vref
xlvbp dlvbp vbp_full vdd vdd sg13_lv_pmos w=1u l=1u m=130
xnlvbp dlvbp dlvbp 0 0 npn13G2 Nx=10
ilvref vref_full 0 10u

* ac test currents for the output impedances
izfe 0 vbn_fe_full dc 0 ac 1
izck 0 vbn_ck_full dc 0 ac 1
izdig 0 vbn_dig_full dc 0 ac 1
izvbp 0 vbp_full dc 0 ac 1
izvref 0 vref_full dc 0 ac 1

* load resistor for the swing figure
vrl rl 0 0
xrl vdd rl 0 rppd w=1u l=4u

.control
set num_threads=1

* power-up with supplies and reference ramping together; ratings after 2 us and over the ramp
tran 10n 4u
let settled = time ge 2u
let vce_max = 0
let vce_ramp = 0
let mos_max = 0
let vce_max = (vce_max + (vecmax((v(xfull.ptat_sense)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.ptat_sense)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.ptat_sense)-0)) + abs(vce_ramp - (vecmax(v(xfull.ptat_sense)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.ptat_base)-v(xfull.ptat_emitter))*settled)) + abs(vce_max - (vecmax((v(xfull.ptat_base)-v(xfull.ptat_emitter))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.ptat_base)-v(xfull.ptat_emitter))) + abs(vce_ramp - (vecmax(v(xfull.ptat_base)-v(xfull.ptat_emitter)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.vbe_sense)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.vbe_sense)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.vbe_sense)-0)) + abs(vce_ramp - (vecmax(v(xfull.vbe_sense)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.reference_fe)-v(xfull.reference_fe_emitter))*settled)) + abs(vce_max - (vecmax((v(xfull.reference_fe)-v(xfull.reference_fe_emitter))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.reference_fe)-v(xfull.reference_fe_emitter))) + abs(vce_ramp - (vecmax(v(xfull.reference_fe)-v(xfull.reference_fe_emitter)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.reference_flat)-v(xfull.reference_flat_emitter))*settled)) + abs(vce_max - (vecmax((v(xfull.reference_flat)-v(xfull.reference_flat_emitter))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.reference_flat)-v(xfull.reference_flat_emitter))) + abs(vce_ramp - (vecmax(v(xfull.reference_flat)-v(xfull.reference_flat_emitter)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlfe.amp_mirror)-v(xfull.xlfe.amp_tail))*settled)) + abs(vce_max - (vecmax((v(xfull.xlfe.amp_mirror)-v(xfull.xlfe.amp_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlfe.amp_mirror)-v(xfull.xlfe.amp_tail))) + abs(vce_ramp - (vecmax(v(xfull.xlfe.amp_mirror)-v(xfull.xlfe.amp_tail)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_tail))*settled)) + abs(vce_max - (vecmax((v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_tail))) + abs(vce_ramp - (vecmax(v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_tail)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlfe.sense)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.xlfe.sense)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlfe.sense)-0)) + abs(vce_ramp - (vecmax(v(xfull.xlfe.sense)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlfe.sink_drop)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.xlfe.sink_drop)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlfe.sink_drop)-0)) + abs(vce_ramp - (vecmax(v(xfull.xlfe.sink_drop)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlfe.follower_collector)-v(vbn_fe_full))*settled)) + abs(vce_max - (vecmax((v(xfull.xlfe.follower_collector)-v(vbn_fe_full))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlfe.follower_collector)-v(vbn_fe_full))) + abs(vce_ramp - (vecmax(v(xfull.xlfe.follower_collector)-v(vbn_fe_full)))))/2
let vce_max = (vce_max + (vecmax((v(vbn_fe_full)-v(xfull.xlfe.pulldown_emitter))*settled)) + abs(vce_max - (vecmax((v(vbn_fe_full)-v(xfull.xlfe.pulldown_emitter))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(vbn_fe_full)-v(xfull.xlfe.pulldown_emitter))) + abs(vce_ramp - (vecmax(v(vbn_fe_full)-v(xfull.xlfe.pulldown_emitter)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlck.amp_mirror)-v(xfull.xlck.amp_tail))*settled)) + abs(vce_max - (vecmax((v(xfull.xlck.amp_mirror)-v(xfull.xlck.amp_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlck.amp_mirror)-v(xfull.xlck.amp_tail))) + abs(vce_ramp - (vecmax(v(xfull.xlck.amp_mirror)-v(xfull.xlck.amp_tail)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlck.amp_out)-v(xfull.xlck.amp_tail))*settled)) + abs(vce_max - (vecmax((v(xfull.xlck.amp_out)-v(xfull.xlck.amp_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlck.amp_out)-v(xfull.xlck.amp_tail))) + abs(vce_ramp - (vecmax(v(xfull.xlck.amp_out)-v(xfull.xlck.amp_tail)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlck.sense)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.xlck.sense)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlck.sense)-0)) + abs(vce_ramp - (vecmax(v(xfull.xlck.sense)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlck.sink_drop)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.xlck.sink_drop)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlck.sink_drop)-0)) + abs(vce_ramp - (vecmax(v(xfull.xlck.sink_drop)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xlck.follower_collector)-v(vbn_ck_full))*settled)) + abs(vce_max - (vecmax((v(xfull.xlck.follower_collector)-v(vbn_ck_full))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xlck.follower_collector)-v(vbn_ck_full))) + abs(vce_ramp - (vecmax(v(xfull.xlck.follower_collector)-v(vbn_ck_full)))))/2
let vce_max = (vce_max + (vecmax((v(vbn_ck_full)-v(xfull.xlck.pulldown_emitter))*settled)) + abs(vce_max - (vecmax((v(vbn_ck_full)-v(xfull.xlck.pulldown_emitter))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(vbn_ck_full)-v(xfull.xlck.pulldown_emitter))) + abs(vce_ramp - (vecmax(v(vbn_ck_full)-v(xfull.xlck.pulldown_emitter)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xldig.amp_mirror)-v(xfull.xldig.amp_tail))*settled)) + abs(vce_max - (vecmax((v(xfull.xldig.amp_mirror)-v(xfull.xldig.amp_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xldig.amp_mirror)-v(xfull.xldig.amp_tail))) + abs(vce_ramp - (vecmax(v(xfull.xldig.amp_mirror)-v(xfull.xldig.amp_tail)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xldig.amp_out)-v(xfull.xldig.amp_tail))*settled)) + abs(vce_max - (vecmax((v(xfull.xldig.amp_out)-v(xfull.xldig.amp_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xldig.amp_out)-v(xfull.xldig.amp_tail))) + abs(vce_ramp - (vecmax(v(xfull.xldig.amp_out)-v(xfull.xldig.amp_tail)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xldig.sense)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.xldig.sense)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xldig.sense)-0)) + abs(vce_ramp - (vecmax(v(xfull.xldig.sense)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xldig.sink_drop)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.xldig.sink_drop)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xldig.sink_drop)-0)) + abs(vce_ramp - (vecmax(v(xfull.xldig.sink_drop)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.xldig.follower_collector)-v(vbn_dig_full))*settled)) + abs(vce_max - (vecmax((v(xfull.xldig.follower_collector)-v(vbn_dig_full))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.xldig.follower_collector)-v(vbn_dig_full))) + abs(vce_ramp - (vecmax(v(xfull.xldig.follower_collector)-v(vbn_dig_full)))))/2
let vce_max = (vce_max + (vecmax((v(vbn_dig_full)-v(xfull.xldig.pulldown_emitter))*settled)) + abs(vce_max - (vecmax((v(vbn_dig_full)-v(xfull.xldig.pulldown_emitter))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(vbn_dig_full)-v(xfull.xldig.pulldown_emitter))) + abs(vce_ramp - (vecmax(v(vbn_dig_full)-v(xfull.xldig.pulldown_emitter)))))/2
let vce_max = (vce_max + (vecmax((v(xfull.vref_mirror)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.vref_mirror)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.vref_mirror)-0)) + abs(vce_ramp - (vecmax(v(xfull.vref_mirror)-0))))/2
let vce_max = (vce_max + (vecmax((v(vbp_full)-0)*settled)) + abs(vce_max - (vecmax((v(vbp_full)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(vbp_full)-0)) + abs(vce_ramp - (vecmax(v(vbp_full)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.replica_drop)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.replica_drop)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.replica_drop)-0)) + abs(vce_ramp - (vecmax(v(xfull.replica_drop)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.vref_tail)-0)*settled)) + abs(vce_max - (vecmax((v(xfull.vref_tail)-0)*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.vref_tail)-0)) + abs(vce_ramp - (vecmax(v(xfull.vref_tail)-0))))/2
let vce_max = (vce_max + (vecmax((v(xfull.vref_collector)-v(xfull.vref_tail))*settled)) + abs(vce_max - (vecmax((v(xfull.vref_collector)-v(xfull.vref_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(xfull.vref_collector)-v(xfull.vref_tail))) + abs(vce_ramp - (vecmax(v(xfull.vref_collector)-v(xfull.vref_tail)))))/2
let vce_max = (vce_max + (vecmax((v(vref_full)-v(xfull.vref_tail))*settled)) + abs(vce_max - (vecmax((v(vref_full)-v(xfull.vref_tail))*settled))))/2
let vce_ramp = (vce_ramp + (vecmax(v(vref_full)-v(xfull.vref_tail))) + abs(vce_ramp - (vecmax(v(vref_full)-v(xfull.vref_tail)))))/2
let mos_max = (mos_max + (vecmax(abs(v(iref_full)-0))) + abs(mos_max - (vecmax(abs(v(iref_full)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_sense)-v(xfull.ptat_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_sense)-v(xfull.ptat_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_sense)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_sense)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_base)-v(xfull.ptat_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_base)-v(xfull.ptat_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_base)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_base)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(xfull.ptat_sense)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(xfull.ptat_sense))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(xfull.ptat_degenerate)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(xfull.ptat_degenerate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-0))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_sense)-v(xfull.ptat_degenerate)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_sense)-v(xfull.ptat_degenerate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_sense)-0))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_sense)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_degenerate)-0))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_degenerate)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(iref_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(iref_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-0))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(iref_full)-0))) + abs(mos_max - (vecmax(abs(v(iref_full)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_base)-v(xfull.vbe_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_base)-v(xfull.vbe_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_base)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_base)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_sense)-v(xfull.vbe_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_sense)-v(xfull.vbe_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_sense)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_sense)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(xfull.vbe_sense)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(xfull.vbe_sense))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(xfull.vbe_degenerate)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(xfull.vbe_degenerate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-0))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_sense)-v(xfull.vbe_degenerate)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_sense)-v(xfull.vbe_degenerate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_sense)-0))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_sense)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_degenerate)-0))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_degenerate)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(iref_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(iref_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-0))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(iref_full)-0))) + abs(mos_max - (vecmax(abs(v(iref_full)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.reference_fe)-v(xfull.ptat_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.reference_fe)-v(xfull.ptat_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.reference_fe)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.reference_fe)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.reference_flat)-v(xfull.ptat_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.reference_flat)-v(xfull.ptat_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.reference_flat)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.reference_flat)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.reference_flat)-v(xfull.vbe_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.reference_flat)-v(xfull.vbe_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.reference_flat)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.reference_flat)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_tail)-v(iref_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_tail)-v(iref_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_tail)-0))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_tail)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(iref_full)-0))) + abs(mos_max - (vecmax(abs(v(iref_full)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_mirror)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_mirror))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_out)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_out)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.sense)-v(xfull.xlfe.amp_out)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.sense)-v(xfull.xlfe.amp_out))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.sense)-v(xfull.xlfe.sense_source)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.sense)-v(xfull.xlfe.sense_source))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.sense)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.sense)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_out)-v(xfull.xlfe.sense_source)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_out)-v(xfull.xlfe.sense_source))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.amp_out)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.amp_out)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlfe.sense_source)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlfe.sense_source)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_tail)-v(iref_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_tail)-v(iref_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_tail)-0))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_tail)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(iref_full)-0))) + abs(mos_max - (vecmax(abs(v(iref_full)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_out)-v(xfull.xlck.amp_mirror)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_out)-v(xfull.xlck.amp_mirror))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_out)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_out)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.sense)-v(xfull.xlck.amp_out)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.sense)-v(xfull.xlck.amp_out))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.sense)-v(xfull.xlck.sense_source)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.sense)-v(xfull.xlck.sense_source))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.sense)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.sense)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_out)-v(xfull.xlck.sense_source)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_out)-v(xfull.xlck.sense_source))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.amp_out)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.amp_out)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xlck.sense_source)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xlck.sense_source)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_tail)-v(iref_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_tail)-v(iref_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_tail)-0))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_tail)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(iref_full)-0))) + abs(mos_max - (vecmax(abs(v(iref_full)-0)))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_out)-v(xfull.xldig.amp_mirror)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_out)-v(xfull.xldig.amp_mirror))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_out)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_out)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.sense)-v(xfull.xldig.amp_out)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.sense)-v(xfull.xldig.amp_out))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.sense)-v(xfull.xldig.sense_source)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.sense)-v(xfull.xldig.sense_source))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.sense)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.sense)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_out)-v(xfull.xldig.sense_source)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_out)-v(xfull.xldig.sense_source))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.amp_out)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.amp_out)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.xldig.sense_source)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.xldig.sense_source)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vref_mirror)-v(xfull.ptat_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.vref_mirror)-v(xfull.ptat_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vref_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vref_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.ptat_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vref_mirror)-v(xfull.vbe_gate)))) + abs(mos_max - (vecmax(abs(v(xfull.vref_mirror)-v(xfull.vbe_gate))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vref_mirror)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vref_mirror)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(xfull.vbe_gate)-v(vdd_full))))))/2
let mos_max = (mos_max + (vecmax(abs(v(vbp_full)-v(vdd_full)))) + abs(mos_max - (vecmax(abs(v(vbp_full)-v(vdd_full))))))/2
let vce_max_v = vce_max
let vce_ramp_max_v = vce_ramp
let mos_max_v = mos_max
let last = length(time)-1
let startup_fe_ua = i(vpfef)[last]*1e6
let startup_ck_ua = i(vpckf)[last]*1e6
let startup_dig_ua = i(vpdgf)[last]*1e6
let startup_vbp_ua = i(vpvbpf)[last]*1e6
print vce_max_v vce_ramp_max_v mos_max_v startup_fe_ua startup_ck_ua startup_dig_ua startup_vbp_ua

* unit currents, supplies, swing against the rppd load
op
let iu_fe_ua = i(vpfef)*1e6
let iu_ck_ua = i(vpckf)*1e6
let iu_dig_ua = i(vpdgf)*1e6
let iu_fe_idle_ua = i(vpfei)*1e6
let iu_ck_idle_ua = i(vpcki)*1e6
let iu_dig_idle_ua = i(vpdgi)*1e6
let load_fe_pct = 100*(iu_fe_ua/iu_fe_idle_ua-1)
let load_ck_pct = 100*(iu_ck_ua/iu_ck_idle_ua-1)
let load_dig_pct = 100*(iu_dig_ua/iu_dig_idle_ua-1)
let ivbp_ua = i(vpvbpf)*1e6
let ivbp_idle_ua = i(vpvbpi)*1e6
let vref_v = v(vref_full)
let vref_idle_v = v(vref_idle)
let vref_below_vcc_v = v(vcc)-v(vref_idle)
let vbn_fe_v = v(vbn_fe_full)
let vbn_ck_v = v(vbn_ck_full)
let vbn_dig_v = v(vbn_dig_full)
let vbp_v = v(vbp_full)
let iref_pin_v = v(iref_full)
let iref_in_ua = (100u - v(iref_full)/20k)*1e6
let icc_full_ma = i(vccf)*1e3
let idd_full_ma = i(vddf)*1e3
let icc_idle_ma = i(vcci)*1e3
let idd_idle_ma = i(vddi)*1e3
let power_idle_mw = v(vcc)*icc_idle_ma + v(vdd)*idd_idle_ma
let rload = 1/i(vrl)*v(vdd)
let swing_fe_mv = iu_fe_ua*1e-3*rload
let swing_ck_mv = iu_ck_ua*1e-3*rload
let swing_dig_mv = iu_dig_ua*1e-3*rload
let swing_vbp_mv = ivbp_ua*1e-3*rload
let rload_ohm = rload

* headroom: saturation margin of every mos, npn collector-emitter and forward base-collector voltages
let mos_margin = 1
let vce_min = 2
let vbc_max = -2
let mos_margin = (mos_margin + (abs(@n.xfull.xmin.nsg13_lv_nmos[vds])-abs(@n.xfull.xmin.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xmin.nsg13_lv_nmos[vds])-abs(@n.xfull.xmin.nsg13_lv_nmos[vdss]))))/2
let vce_min = (vce_min + (v(xfull.ptat_sense)-0) - abs(vce_min - (v(xfull.ptat_sense)-0)))/2
let vbc_max = (vbc_max + (v(xfull.ptat_base)-v(xfull.ptat_sense)) + abs(vbc_max - (v(xfull.ptat_base)-v(xfull.ptat_sense))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm1.nsg13_lv_pmos[vds])-abs(@n.xfull.xm1.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm1.nsg13_lv_pmos[vds])-abs(@n.xfull.xm1.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm2.nsg13_lv_pmos[vds])-abs(@n.xfull.xm2.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm2.nsg13_lv_pmos[vds])-abs(@n.xfull.xm2.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm3.nsg13_lv_pmos[vds])-abs(@n.xfull.xm3.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm3.nsg13_lv_pmos[vds])-abs(@n.xfull.xm3.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm4.nsg13_lv_nmos[vds])-abs(@n.xfull.xm4.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm4.nsg13_lv_nmos[vds])-abs(@n.xfull.xm4.nsg13_lv_nmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm5.nsg13_lv_nmos[vds])-abs(@n.xfull.xm5.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm5.nsg13_lv_nmos[vds])-abs(@n.xfull.xm5.nsg13_lv_nmos[vdss]))))/2
let vce_min = (vce_min + (v(xfull.vbe_sense)-0) - abs(vce_min - (v(xfull.vbe_sense)-0)))/2
let vbc_max = (vbc_max + (v(xfull.vbe_base)-v(xfull.vbe_sense)) + abs(vbc_max - (v(xfull.vbe_base)-v(xfull.vbe_sense))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm6.nsg13_lv_pmos[vds])-abs(@n.xfull.xm6.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm6.nsg13_lv_pmos[vds])-abs(@n.xfull.xm6.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm7.nsg13_lv_pmos[vds])-abs(@n.xfull.xm7.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm7.nsg13_lv_pmos[vds])-abs(@n.xfull.xm7.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm8.nsg13_lv_pmos[vds])-abs(@n.xfull.xm8.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm8.nsg13_lv_pmos[vds])-abs(@n.xfull.xm8.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm9.nsg13_lv_nmos[vds])-abs(@n.xfull.xm9.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm9.nsg13_lv_nmos[vds])-abs(@n.xfull.xm9.nsg13_lv_nmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm10.nsg13_lv_nmos[vds])-abs(@n.xfull.xm10.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm10.nsg13_lv_nmos[vds])-abs(@n.xfull.xm10.nsg13_lv_nmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm12.nsg13_lv_pmos[vds])-abs(@n.xfull.xm12.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm12.nsg13_lv_pmos[vds])-abs(@n.xfull.xm12.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm13.nsg13_lv_pmos[vds])-abs(@n.xfull.xm13.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm13.nsg13_lv_pmos[vds])-abs(@n.xfull.xm13.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm14.nsg13_lv_pmos[vds])-abs(@n.xfull.xm14.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm14.nsg13_lv_pmos[vds])-abs(@n.xfull.xm14.nsg13_lv_pmos[vdss]))))/2
let vce_min = (vce_min + (v(xfull.xlfe.amp_mirror)-v(xfull.xlfe.amp_tail)) - abs(vce_min - (v(xfull.xlfe.amp_mirror)-v(xfull.xlfe.amp_tail))))/2
let vbc_max = (vbc_max + (v(xfull.reference_fe)-v(xfull.xlfe.amp_mirror)) + abs(vbc_max - (v(xfull.reference_fe)-v(xfull.xlfe.amp_mirror))))/2
let vce_min = (vce_min + (v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_tail)) - abs(vce_min - (v(xfull.xlfe.amp_out)-v(xfull.xlfe.amp_tail))))/2
let vbc_max = (vbc_max + (v(vbn_fe_full)-v(xfull.xlfe.amp_out)) + abs(vbc_max - (v(vbn_fe_full)-v(xfull.xlfe.amp_out))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlfe.xmt.nsg13_lv_nmos[vds])-abs(@n.xfull.xlfe.xmt.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlfe.xmt.nsg13_lv_nmos[vds])-abs(@n.xfull.xlfe.xmt.nsg13_lv_nmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlfe.xmla.nsg13_lv_pmos[vds])-abs(@n.xfull.xlfe.xmla.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlfe.xmla.nsg13_lv_pmos[vds])-abs(@n.xfull.xlfe.xmla.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlfe.xmlb.nsg13_lv_pmos[vds])-abs(@n.xfull.xlfe.xmlb.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlfe.xmlb.nsg13_lv_pmos[vds])-abs(@n.xfull.xlfe.xmlb.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlfe.xme.nsg13_lv_pmos[vds])-abs(@n.xfull.xlfe.xme.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlfe.xme.nsg13_lv_pmos[vds])-abs(@n.xfull.xlfe.xme.nsg13_lv_pmos[vdss]))))/2
let vce_min = (vce_min + (v(xfull.xlfe.sink_drop)-0) - abs(vce_min - (v(xfull.xlfe.sink_drop)-0)))/2
let vbc_max = (vbc_max + (v(xfull.xlfe.sense)-v(xfull.xlfe.sink_drop)) + abs(vbc_max - (v(xfull.xlfe.sense)-v(xfull.xlfe.sink_drop))))/2
let vce_min = (vce_min + (v(xfull.xlfe.follower_collector)-v(vbn_fe_full)) - abs(vce_min - (v(xfull.xlfe.follower_collector)-v(vbn_fe_full))))/2
let vbc_max = (vbc_max + (v(xfull.xlfe.follower_base)-v(xfull.xlfe.follower_collector)) + abs(vbc_max - (v(xfull.xlfe.follower_base)-v(xfull.xlfe.follower_collector))))/2
let vce_min = (vce_min + (v(xfull.xlck.amp_mirror)-v(xfull.xlck.amp_tail)) - abs(vce_min - (v(xfull.xlck.amp_mirror)-v(xfull.xlck.amp_tail))))/2
let vbc_max = (vbc_max + (v(xfull.reference_flat)-v(xfull.xlck.amp_mirror)) + abs(vbc_max - (v(xfull.reference_flat)-v(xfull.xlck.amp_mirror))))/2
let vce_min = (vce_min + (v(xfull.xlck.amp_out)-v(xfull.xlck.amp_tail)) - abs(vce_min - (v(xfull.xlck.amp_out)-v(xfull.xlck.amp_tail))))/2
let vbc_max = (vbc_max + (v(vbn_ck_full)-v(xfull.xlck.amp_out)) + abs(vbc_max - (v(vbn_ck_full)-v(xfull.xlck.amp_out))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlck.xmt.nsg13_lv_nmos[vds])-abs(@n.xfull.xlck.xmt.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlck.xmt.nsg13_lv_nmos[vds])-abs(@n.xfull.xlck.xmt.nsg13_lv_nmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlck.xmla.nsg13_lv_pmos[vds])-abs(@n.xfull.xlck.xmla.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlck.xmla.nsg13_lv_pmos[vds])-abs(@n.xfull.xlck.xmla.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlck.xmlb.nsg13_lv_pmos[vds])-abs(@n.xfull.xlck.xmlb.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlck.xmlb.nsg13_lv_pmos[vds])-abs(@n.xfull.xlck.xmlb.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xlck.xme.nsg13_lv_pmos[vds])-abs(@n.xfull.xlck.xme.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xlck.xme.nsg13_lv_pmos[vds])-abs(@n.xfull.xlck.xme.nsg13_lv_pmos[vdss]))))/2
let vce_min = (vce_min + (v(xfull.xlck.sink_drop)-0) - abs(vce_min - (v(xfull.xlck.sink_drop)-0)))/2
let vbc_max = (vbc_max + (v(xfull.xlck.sense)-v(xfull.xlck.sink_drop)) + abs(vbc_max - (v(xfull.xlck.sense)-v(xfull.xlck.sink_drop))))/2
let vce_min = (vce_min + (v(xfull.xlck.follower_collector)-v(vbn_ck_full)) - abs(vce_min - (v(xfull.xlck.follower_collector)-v(vbn_ck_full))))/2
let vbc_max = (vbc_max + (v(xfull.xlck.follower_base)-v(xfull.xlck.follower_collector)) + abs(vbc_max - (v(xfull.xlck.follower_base)-v(xfull.xlck.follower_collector))))/2
let vce_min = (vce_min + (v(xfull.xldig.amp_mirror)-v(xfull.xldig.amp_tail)) - abs(vce_min - (v(xfull.xldig.amp_mirror)-v(xfull.xldig.amp_tail))))/2
let vbc_max = (vbc_max + (v(xfull.reference_flat)-v(xfull.xldig.amp_mirror)) + abs(vbc_max - (v(xfull.reference_flat)-v(xfull.xldig.amp_mirror))))/2
let vce_min = (vce_min + (v(xfull.xldig.amp_out)-v(xfull.xldig.amp_tail)) - abs(vce_min - (v(xfull.xldig.amp_out)-v(xfull.xldig.amp_tail))))/2
let vbc_max = (vbc_max + (v(vbn_dig_full)-v(xfull.xldig.amp_out)) + abs(vbc_max - (v(vbn_dig_full)-v(xfull.xldig.amp_out))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xldig.xmt.nsg13_lv_nmos[vds])-abs(@n.xfull.xldig.xmt.nsg13_lv_nmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xldig.xmt.nsg13_lv_nmos[vds])-abs(@n.xfull.xldig.xmt.nsg13_lv_nmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xldig.xmla.nsg13_lv_pmos[vds])-abs(@n.xfull.xldig.xmla.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xldig.xmla.nsg13_lv_pmos[vds])-abs(@n.xfull.xldig.xmla.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xldig.xmlb.nsg13_lv_pmos[vds])-abs(@n.xfull.xldig.xmlb.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xldig.xmlb.nsg13_lv_pmos[vds])-abs(@n.xfull.xldig.xmlb.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xldig.xme.nsg13_lv_pmos[vds])-abs(@n.xfull.xldig.xme.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xldig.xme.nsg13_lv_pmos[vds])-abs(@n.xfull.xldig.xme.nsg13_lv_pmos[vdss]))))/2
let vce_min = (vce_min + (v(xfull.xldig.sink_drop)-0) - abs(vce_min - (v(xfull.xldig.sink_drop)-0)))/2
let vbc_max = (vbc_max + (v(xfull.xldig.sense)-v(xfull.xldig.sink_drop)) + abs(vbc_max - (v(xfull.xldig.sense)-v(xfull.xldig.sink_drop))))/2
let vce_min = (vce_min + (v(xfull.xldig.follower_collector)-v(vbn_dig_full)) - abs(vce_min - (v(xfull.xldig.follower_collector)-v(vbn_dig_full))))/2
let vbc_max = (vbc_max + (v(xfull.xldig.follower_base)-v(xfull.xldig.follower_collector)) + abs(vbc_max - (v(xfull.xldig.follower_base)-v(xfull.xldig.follower_collector))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm15.nsg13_lv_pmos[vds])-abs(@n.xfull.xm15.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm15.nsg13_lv_pmos[vds])-abs(@n.xfull.xm15.nsg13_lv_pmos[vdss]))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm16.nsg13_lv_pmos[vds])-abs(@n.xfull.xm16.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm16.nsg13_lv_pmos[vds])-abs(@n.xfull.xm16.nsg13_lv_pmos[vdss]))))/2
let vce_min = (vce_min + (v(vbp_full)-0) - abs(vce_min - (v(vbp_full)-0)))/2
let vbc_max = (vbc_max + (v(xfull.vref_mirror)-v(vbp_full)) + abs(vbc_max - (v(xfull.vref_mirror)-v(vbp_full))))/2
let mos_margin = (mos_margin + (abs(@n.xfull.xm11.nsg13_lv_pmos[vds])-abs(@n.xfull.xm11.nsg13_lv_pmos[vdss])) - abs(mos_margin - (abs(@n.xfull.xm11.nsg13_lv_pmos[vds])-abs(@n.xfull.xm11.nsg13_lv_pmos[vdss]))))/2
let vce_min = (vce_min + (v(xfull.replica_drop)-0) - abs(vce_min - (v(xfull.replica_drop)-0)))/2
let vbc_max = (vbc_max + (v(xfull.vref_mirror)-v(xfull.replica_drop)) + abs(vbc_max - (v(xfull.vref_mirror)-v(xfull.replica_drop))))/2
let vce_min = (vce_min + (v(xfull.vref_tail)-0) - abs(vce_min - (v(xfull.vref_tail)-0)))/2
let vbc_max = (vbc_max + (v(xfull.vref_mirror)-v(xfull.vref_tail)) + abs(vbc_max - (v(xfull.vref_mirror)-v(xfull.vref_tail))))/2
let vce_min = (vce_min + (v(xfull.vref_collector)-v(xfull.vref_tail)) - abs(vce_min - (v(xfull.vref_collector)-v(xfull.vref_tail))))/2
let vbc_max = (vbc_max + (v(xfull.vref_replica)-v(xfull.vref_collector)) + abs(vbc_max - (v(xfull.vref_replica)-v(xfull.vref_collector))))/2
let mos_margin_v = mos_margin
let npn_vce_min_v = vce_min
let npn_vbc_max_v = vbc_max
let feeder_fe_margin_v = abs(@n.xfull.xm12.nsg13_lv_pmos[vds])-abs(@n.xfull.xm12.nsg13_lv_pmos[vdss])
let feeder_flat_margin_v = abs(@n.xfull.xm14.nsg13_lv_pmos[vds])-abs(@n.xfull.xm14.nsg13_lv_pmos[vdss])

print iu_fe_ua iu_ck_ua iu_dig_ua iu_fe_idle_ua iu_ck_idle_ua iu_dig_idle_ua load_fe_pct load_ck_pct load_dig_pct
print ivbp_ua ivbp_idle_ua vref_v vref_idle_v vref_below_vcc_v vbn_fe_v vbn_ck_v vbn_dig_v vbp_v iref_pin_v iref_in_ua
print icc_full_ma idd_full_ma icc_idle_ma idd_idle_ma power_idle_mw rload_ohm swing_fe_mv swing_ck_mv swing_dig_mv swing_vbp_mv
print mos_margin_v npn_vce_min_v npn_vbc_max_v feeder_fe_margin_v feeder_flat_margin_v

* output impedances, full load
ac dec 10 1k 10g
let zfe = mag(v(vbn_fe_full))
let zck = mag(v(vbn_ck_full))
let zdig = mag(v(vbn_dig_full))
let zvbp = mag(v(vbp_full))
let zvref = mag(v(vref_full))
let zfe_dc_ohm = zfe[0]
let zck_dc_ohm = zck[0]
let zdig_dc_ohm = zdig[0]
let zvbp_dc_ohm = zvbp[0]
let zvref_dc_ohm = zvref[0]
let zfe_peak_ohm = vecmax(zfe)
let zck_peak_ohm = vecmax(zck)
let zdig_peak_ohm = vecmax(zdig)
let zvref_peak_ohm = vecmax(zvref)
let at1g = frequency ge 1e9
let zfe_1g_ohm = vecmax(zfe*at1g)
let zck_1g_ohm = vecmax(zck*at1g)
let zdig_1g_ohm = vecmax(zdig*at1g)
print zfe_dc_ohm zck_dc_ohm zdig_dc_ohm zvbp_dc_ohm zvref_dc_ohm zfe_peak_ohm zck_peak_ohm zdig_peak_ohm zvref_peak_ohm zfe_1g_ohm zck_1g_ohm zdig_1g_ohm
.endc
.end

* pi code steps: every quadrant boundary in both directions on the real bias block, skewed code bits, register edge swept

.option method=gear
.include ../cells/pi.spice
.include ../cells/cmos_dff.spice
.include ../cells/div2.spice
.include ../cells/cml_latch.spice
.include ../cells/ef2.spice
.include ../cells/bias.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref_src vcc iref 100u
rref iref 0 20k
cref iref 0 1p
xbias iref vbn_fe vbn_ck vbn_dig vbp vbp_thr vref vcc vdd 0 bias

* the operating point needs a start near the biased state, the bias lines held there while it is found
.ic v(vbn_ck)={0.892+0.264*(vcc-2.375)} v(vbn_fe)={0.892+0.264*(vcc-2.375)} v(vbn_dig)={0.892+0.264*(vcc-2.375)} v(vbp)=0.38 v(vbp_thr)=0.35 v(iref)=0.55
.ic v(xdut.xcorei.ci)={0.77+0.43*(vcc-2.375)} v(xdut.xcorei.cq)={0.77+0.43*(vcc-2.375)}
.ic v(xdut.xcoreq.ci)={0.77+0.43*(vcc-2.375)} v(xdut.xcoreq.cq)={0.77+0.43*(vcc-2.375)}
.nodeset v(xdut.xcorei.cia)=0.85 v(xdut.xcorei.cib)=0.85 v(xdut.xcorei.cqa)=0.85 v(xdut.xcorei.cqb)=0.85
.nodeset v(xdut.xcoreq.cia)=0.85 v(xdut.xcoreq.cib)=0.85 v(xdut.xcoreq.cqa)=0.85 v(xdut.xcoreq.cqb)=0.85
.nodeset v(xdut.xcorei.xw0.tail)=0.52 v(xdut.xcorei.xw1.tail)=0.52 v(xdut.xcorei.xw2.tail)=0.52 v(xdut.xcorei.xw3.tail)=0.52 v(xdut.xcorei.xw4.tail)=0.52 v(xdut.xcorei.xw5.tail)=0.52 v(xdut.xcorei.xw6.tail)=0.52 v(xdut.xcorei.xw7.tail)=0.52 v(xdut.xcorei.xw8.tail)=0.52 v(xdut.xcorei.xw9.tail)=0.52 v(xdut.xcorei.xw10.tail)=0.52 v(xdut.xcorei.xw11.tail)=0.52 v(xdut.xcorei.xw12.tail)=0.52 v(xdut.xcorei.xw13.tail)=0.52 v(xdut.xcorei.xw14.tail)=0.52 v(xdut.xcorei.xw15.tail)=0.52 v(xdut.xcorei.xsi.tail)=0.52 v(xdut.xcorei.xsq.tail)=0.52
.nodeset v(xdut.xcoreq.xw0.tail)=0.52 v(xdut.xcoreq.xw1.tail)=0.52 v(xdut.xcoreq.xw2.tail)=0.52 v(xdut.xcoreq.xw3.tail)=0.52 v(xdut.xcoreq.xw4.tail)=0.52 v(xdut.xcoreq.xw5.tail)=0.52 v(xdut.xcoreq.xw6.tail)=0.52 v(xdut.xcoreq.xw7.tail)=0.52 v(xdut.xcoreq.xw8.tail)=0.52 v(xdut.xcoreq.xw9.tail)=0.52 v(xdut.xcoreq.xw10.tail)=0.52 v(xdut.xcoreq.xw11.tail)=0.52 v(xdut.xcoreq.xw12.tail)=0.52 v(xdut.xcoreq.xw13.tail)=0.52 v(xdut.xcoreq.xw14.tail)=0.52 v(xdut.xcoreq.xw15.tail)=0.52 v(xdut.xcoreq.xsi.tail)=0.52 v(xdut.xcoreq.xsq.tail)=0.52

* quadrature 5 GHz through 50 ohm a side with 25 ps edges, i rising through zero at k * 200 ps, q 50 ps later
vips ips 0 pwl(0 {vcc-0.15} 12.5p {vcc} 87.5p {vcc} 112.5p {vcc-0.3} 187.5p {vcc-0.3} 200p {vcc-0.15}) r=0
vins ins 0 pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 87.5p {vcc-0.3} 112.5p {vcc} 187.5p {vcc} 200p {vcc-0.15}) r=0
vqps qps 0 pwl(0 {vcc-0.15} 50p {vcc-0.15} 62.5p {vcc} 137.5p {vcc} 162.5p {vcc-0.3} 237.5p {vcc-0.3} 250p {vcc-0.15}) r=50p
vqns qns 0 pwl(0 {vcc-0.15} 50p {vcc-0.15} 62.5p {vcc-0.3} 137.5p {vcc-0.3} 162.5p {vcc} 237.5p {vcc} 250p {vcc-0.15}) r=50p
rip ips ip 50
rin ins in 50
rqp qps qp 50
rqn qns qn 50

* 1.25 GHz register clock through 100 ohm, rising at 415 ps + k * 800 ps
vck cks 0 pulse(0 {vdd} 400p 30p 30p 370p 800p)
rck cks ck 100

* gray code bits through 100 ohm with 30 ps edges, bit k 20k ps after bit 0
vg5 gs5 0 pwl(0.0p {0*vdd} 30915.0p {0*vdd} 30945.0p {1*vdd} 33315.0p {1*vdd} 33345.0p {0*vdd} 36490.0p {0*vdd} 36520.0p {1*vdd} 38890.0p {1*vdd} 38920.0p {0*vdd} 41265.0p {0*vdd} 41295.0p {1*vdd} 43665.0p {1*vdd} 43695.0p {0*vdd} 46040.0p {0*vdd} 46070.0p {1*vdd} 48440.0p {1*vdd} 48470.0p {0*vdd} 50815.0p {0*vdd} 50845.0p {1*vdd} 53215.0p {1*vdd} 53245.0p {0*vdd} 55615.0p {0*vdd} 55645.0p {1*vdd} 85315.0p {1*vdd} 85345.0p {0*vdd} 87715.0p {0*vdd} 87745.0p {1*vdd} 90090.0p {1*vdd} 90120.0p {0*vdd} 92490.0p {0*vdd} 92520.0p {1*vdd} 94865.0p {1*vdd} 94895.0p {0*vdd} 97265.0p {0*vdd} 97295.0p {1*vdd} 99640.0p {1*vdd} 99670.0p {0*vdd} 102040.0p {0*vdd} 102070.0p {1*vdd} 104415.0p {1*vdd} 104445.0p {0*vdd} 106815.0p {0*vdd} 106845.0p {1*vdd})
rg5 gs5 g5 100
vg4 gs4 0 pwl(0.0p {0*vdd} 4495.0p {0*vdd} 4525.0p {1*vdd} 6895.0p {1*vdd} 6925.0p {0*vdd} 9270.0p {0*vdd} 9300.0p {1*vdd} 11670.0p {1*vdd} 11700.0p {0*vdd} 14045.0p {0*vdd} 14075.0p {1*vdd} 16445.0p {1*vdd} 16475.0p {0*vdd} 18820.0p {0*vdd} 18850.0p {1*vdd} 21220.0p {1*vdd} 21250.0p {0*vdd} 23595.0p {0*vdd} 23625.0p {1*vdd} 25995.0p {1*vdd} 26025.0p {0*vdd} 28395.0p {0*vdd} 28425.0p {1*vdd} 58095.0p {1*vdd} 58125.0p {0*vdd} 61295.0p {0*vdd} 61325.0p {1*vdd} 63670.0p {1*vdd} 63700.0p {0*vdd} 66070.0p {0*vdd} 66100.0p {1*vdd} 68445.0p {1*vdd} 68475.0p {0*vdd} 70845.0p {0*vdd} 70875.0p {1*vdd} 73220.0p {1*vdd} 73250.0p {0*vdd} 75620.0p {0*vdd} 75650.0p {1*vdd} 77995.0p {1*vdd} 78025.0p {0*vdd} 80395.0p {0*vdd} 80425.0p {1*vdd} 82795.0p {1*vdd} 82825.0p {0*vdd})
rg4 gs4 g4 100
vg3 gs3 0 pwl(0.0p {1*vdd} 28375.0p {1*vdd} 28405.0p {0*vdd} 55575.0p {0*vdd} 55605.0p {1*vdd} 82775.0p {1*vdd} 82805.0p {0*vdd})
rg3 gs3 g3 100
vg2 gs2 0 pwl(0.0p {0*vdd})
rg2 gs2 g2 100
vg1 gs1 0 pwl(0.0p {0*vdd})
rg1 gs1 g1 100
vg0 gs0 0 pwl(0.0p {0*vdd})
rg0 gs0 g0 100

* device under test
xdut ip in qp qn g5 g4 g3 g2 g1 g0 ck outp outn outqp outqn vbn_ck vcc vdd 0 pi

* load: the divider whose slips are counted, and the four clock pairs of two samplers
xdiv outp outn d0p d0n d90p d90n vbn_ck vcc 0 div2
vtrack track 0 {vcc-1.0}
xs0m outn outp track vbn_dig 0 clock_pair
xs0s outp outn track vbn_dig 0 clock_pair
xs1m outn outp track vbn_dig 0 clock_pair
xs1s outp outn track vbn_dig 0 clock_pair

* the q core's load, the four clock pairs of the two edge samplers
xe0m outqn outqp track vbn_dig 0 clock_pair
xe0s outqp outqn track vbn_dig 0 clock_pair
xe1m outqp outqn track vbn_dig 0 clock_pair
xe1s outqn outqp track vbn_dig 0 clock_pair

* one probe unit on the clock bias line, its current read through vprobe
xprobe cprobe vbn_ck eprobe 0 npn13G2 Nx=1
xrprobe eprobe 0 0 rppd w=1u l=2u
xlprobe vcc lprobe 0 rppd w=0.5u l=9.4u
vprobe lprobe cprobe 0

.subckt clock_pair ckp ckn track vbn gnd
xqp track ckp tail gnd npn13G2 Nx=1
xqn track ckn tail gnd npn13G2 Nx=1
xqt tail vbn emitter gnd npn13G2 Nx=5
xrt emitter gnd gnd rppd w=5u l=2u
.ends clock_pair

.control
set num_threads=1
set wr_singlescale
tran 4p 109.115n
let vi = v(ip) - v(in)
let vo = v(outp) - v(outn)
let vd = v(d0p) - v(d0n)
let ip = i(vprobe)
wrdata pi_steps.txt vi vo vd ip v(vbn_ck)
.endc
.end

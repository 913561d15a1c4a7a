* follower: well shift and noise of candidate well followers against the tuning node

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* NBIAS from a copy of the tail DAC's reference, 5 uA per um at L = 1, and a
* PMOS diode fed from it for the upward follower
.param ibias=20u
IREF  VDD NBIAS {ibias}
XMR   NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR  PBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD  PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

VDD   VDD 0 {vdd}
VT    TUNE 0 0.95 ac 1

* sink gate filter as in tune_bias
XRF   NBIAS NBF 0 sky130_fd_pr__res_high_po W=0.35 L=2000
XCF1  NBF 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF2  NBF 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ----------------------------------------------------------------------------
* Downward followers
* ----------------------------------------------------------------------------
* 40 um2 of gate each, as much as the tuning node's speed allows, on 90 uA
* filtered sinks
XMN   VDD TUNE WN 0 sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMNS  WN NBF 0 0 sky130_fd_pr__nfet_01v8 W=48 L=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMNL  VDD TUNE WNL 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMNLS WNL NBF 0 0 sky130_fd_pr__nfet_01v8 W=48 L=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* lvt follower with its body on its source, in an isolated p-well
XMNI  VDD TUNE WNI WNI sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMNIS WNI NBF 0 0 sky130_fd_pr__nfet_01v8 W=48 L=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* first upper-group follower and its sink on the unfiltered bias
XMO   VDD TUNE WO 0 sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMOS  WO NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Upward follower
* ----------------------------------------------------------------------------
* in its own well, tied to its source
XMPL  0 TUNE WPL WPL sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMPLS WPL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

.dc VT 0 1.8 0.01
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata follower.txt v(wo) v(wn) v(wnl) v(wni) v(wpl)

* noise density at 1 MHz on each well with the tuning node at 1.45 V
alter vt dc=1.45
echo "noise at 1 MHz, TUNE = 1.45 V (V/rtHz)" > follower_noise.txt
foreach node wo wn wnl wni wpl
  noise v($node) vt dec 10 1meg 2meg
  setplot noise1
  let density = onoise_spectrum[0]
  echo "$node $&density" >> follower_noise.txt
  destroy all
end
.endc
.end

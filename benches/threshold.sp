* threshold: trip amplitude of peak detector, replica and comparator

* ============================================================================
* threshold.sp    Trip amplitude by bisection at 2.44 GHz
* ============================================================================

.include circuits/peak_detector.sp
.include circuits/comparator.sp
.include benches/coil.sp

.param amp = 0.6
.param vpk = 1.142

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
Vsupply  VDD      0        {vdd}
Iref     0        NBIAS    20u
Rref     NBIAS    0        1meg
XMref    NBIAS    NBIAS    0  0  sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vcm      VCMS     0        0.95
Rcm      VCMS     VCM_REF  1k
Vpk      VPKS     0        {vpk}
Rpk      VPKS     VPK_REF  1k

* ----------------------------------------------------------------------------
* Tank drive
* ----------------------------------------------------------------------------
* The coil and the 2.84 pF a side resonate near 2.44 GHz, so the source
* looks like the tank at the fundamental and shorts the harmonics.
Vdrivep  SRCP     0        sin(0.95 {amp} 2.44g 0 0 0)
Vdriven  SRCN     0        sin(0.95 {amp} 2.44g 0 0 180)
Rsrcp    SRCP     OUTP     190
Rsrcn    SRCN     OUTN     190
Xcoil    OUTP     OUTN     coil
XCtankp  OUTP     0        sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5 MF=1
XCtankn  OUTN     0        sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5 MF=1

* ----------------------------------------------------------------------------
* Logic timing
* ----------------------------------------------------------------------------
* RST from 1 ns for one clock period, 15.6 ns of tracking, then STROBE for
* half a period, which ends at 63.5 ns where the logic samples DEC.
Vrst     RSTS     0        pulse(0 {vdd} 1n 0.1n 0.1n 31.15n 200n)
Rrst     RSTS     RST      100
Vstb     STBS     0        pulse(0 {vdd} 47.875n 0.1n 0.1n 15.525n 200n)
Rstb     STBS     STROBE   100

* ----------------------------------------------------------------------------
* Detector and comparator
* ----------------------------------------------------------------------------
Xdet     OUTP OUTN VCM_REF RST HOLD VDD NBIAS VDD 0 peak_detector
Xcomp    HOLD VPK_REF STROBE DEC VDD NBIAS VDD 0 comparator
* wire estimate and logic input
CDEC     DEC      0        5f

.control
set num_threads=1
save v(outp) v(outn) v(dec) v(hold) v(xcomp.repl)

* ----------------------------------------------------------------------------
* Bisection on the drive amplitude
* ----------------------------------------------------------------------------
* Each transient opens a new plot, so the search state is kept in shell
* variables. DEC high means the amplitude is below the trip. The bracket ends
* are never simulated, so a trip outside them leaves one side unseen and
* voids the run.
set low = 0.3
set high = 1.2
set seen_below = 0
set seen_above = 0
repeat 10
  let mid = ($low + $high) / 2
  set drive = "$&mid"
  alterparam amp = $drive
  reset
  tran 5p 63.6n 0 5p
  let diff = v(outp) - v(outn)
  meas tran diff_max max diff from=40n to=47.8n
  meas tran diff_min min diff from=40n to=47.8n
  meas tran dec_sample find v(dec) at=63.4n
  let inputs = v(hold) - v(xcomp.repl)
  meas tran input_sample find inputs at=47.8n
  let amplitude = (diff_max - diff_min) / 2
  * DEC threshold below half of the lowest supply
  if dec_sample gt 0.7
    set low = "$drive"
    set amp_below = "$&amplitude"
    set input_below = "$&input_sample"
    set seen_below = 1
  else
    set high = "$drive"
    set amp_above = "$&amplitude"
    set input_above = "$&input_sample"
    set seen_above = 1
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Result
* ----------------------------------------------------------------------------
if $seen_below * $seen_above > 0
  let trip = ($amp_below + $amp_above) / 2
  let resolution = $amp_above - $amp_below
  echo "trip_v = $&trip"
  echo "resolution_v = $&resolution"
  * comparator input, hold less replica, as the strobe rises at the trip
  let comparator_input = ($input_below + $input_above) / 2
  echo "comparator_input_v = $&comparator_input"
else
  echo "trip outside the drive bracket of $low to $high V"
end
.endc

.end

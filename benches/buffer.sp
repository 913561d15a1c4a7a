* buffer: out_buffer at 2.44 GHz into 50 fF a side

.include circuits/out_buffer.sp

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vsupply  VDD    0      {vdd}
Iref     0      NBIAS  20u
Rref     NBIAS  0      1meg
XMref    NBIAS  NBIAS  0  0  sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Tank drive
* ----------------------------------------------------------------------------
* The 0 V sources read the input current for the admittance.
Vdrivep  SRCP   0      sin(0.95 0.3 2.44g 0 0 0)    ac 1
Vdriven  SRCN   0      sin(0.95 0.3 2.44g 0 0 180)  ac 1 180
Rsrcp    SRCP   SENP   190
Rsrcn    SRCN   SENN   190
Vsensep  SENP   OUTP   0
Vsensen  SENN   OUTN   0

* ----------------------------------------------------------------------------
* Buffer and load
* ----------------------------------------------------------------------------
Xbuffer  OUTP OUTN LOP LON VDD NBIAS VDD 0 out_buffer
XCloadp  LOP    0      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCloadn  LON    0      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) i(vsupply) i(vsensep)

* transient, 24 cycles after 10 ns of settling
tran 1p 20n 0 2p
let f0 = 2.44e9
let start = 10e-9
let stop = start + 24/f0
let vin = v(outp) - v(outn)
let vout = v(lop) - v(lon)

* fundamentals by correlation
let w0 = 2*pi*f0
let vin_c = vin*cos(w0*time)
let vin_s = vin*sin(w0*time)
let vout_c = vout*cos(w0*time)
let vout_s = vout*sin(w0*time)
meas tran in_c integ vin_c from=$&start to=$&stop
meas tran in_s integ vin_s from=$&start to=$&stop
meas tran out_c integ vout_c from=$&start to=$&stop
meas tran out_s integ vout_s from=$&start to=$&stop
let gain_db = 10*log10((out_c^2 + out_s^2)/(in_c^2 + in_s^2))

* swing and current
meas tran out_max max vout from=$&start to=$&stop
meas tran out_min min vout from=$&start to=$&stop
meas tran supply avg i(vsupply) from=$&start to=$&stop
let lo_swing_v = (out_max - out_min)/2
let i_ma = -1000*supply
echo "gain_db = $&gain_db"
echo "lo_swing_v = $&lo_swing_v"
echo "i_ma = $&i_ma"

* input capacitance at the bias point
ac lin 1 2.44g 2.44g
let cin_ff = 1e15*imag(i(vsensep)/v(outp))/(2*pi*frequency)

echo "cin_ff = $&cin_ff"
.endc
.end

* thd: distortion on the line, 160 mVpp at 1 MHz, mid code 4, 10 kOhm source (thd_mid)
* An .ac at 1 MHz first sets the pixel amplitude so that the line itself swings 160 mVpp; the
* transient then runs 12 periods and thd.py takes the last 8 (harmonics 2 to 9) from the samples.
.include bench/fixture.spice
.param code=4 rs=10k apix=0.08
VPIX pix 0 dc 0.75 ac 1 sin(0.75 {apix} 1e6)
VPIXB pixb 0 dc 0.75 ac 1 sin(0.75 {apix} 1e6)
.control
ac lin 1 1e6 1e6
let gain = mag(v(line))
let amp = 0.08/gain
let amp_mv = amp*1e3
echo pix_amp_mv = $&amp_mv
alterparam apix=$&amp
reset
tran 1n 12u 0 1n
linearize v(line)
wrdata thd_line.txt v(line)
.endc

* noise: added rms noise at the line, mid code 4, 10 kOhm source made noiseless, 1 kHz to 20 MHz
* (noise_mid, at slow_hot). The canceller's line and the bare line are each integrated; the added
* noise is their quadratic difference. noise.py lists each device's share of the canceller's line.
.include bench/fixture.spice
.param code=4 rs=10k rsnoise=0
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
.control
noise v(line) vpix dec 20 1e3 20e6 1
setplot noise2
let total = onoise_total
print all > noise_shares.txt
setplot noise1
wrdata noise_density.txt onoise_spectrum
noise v(lineb) vpixb dec 20 1e3 20e6
setplot noise4
let bare = onoise_total
let added = sqrt(noise2.total^2 - bare^2)*1e6
let line_uv = noise2.total*1e6
let bare_uv = bare*1e6
echo line_uv = $&line_uv
echo bare_uv = $&bare_uv
echo added_uv = $&added
.endc

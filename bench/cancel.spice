* cancel: cancelled line capacitance at 1 MHz, mid code 4 (specification, binding rows)
* The cancelled capacitance is the drop in the line node's capacitance, the canceller's own loading
* included: C = Im(I/V)/(2 pi f) at LINE, with I the current through RS, against the bare line's.
.include bench/fixture.spice
.param code=4
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
.control
ac lin 1 1e6 1e6
let cline = imag(-i(vpix)/v(line))/(2*pi*1e6)
let cbare = imag(-i(vpixb)/v(lineb))/(2*pi*1e6)
let mid = (cbare - cline)*1e12
let bare = cbare*1e12
echo mid_pf = $&mid
echo bare_line_pf = $&bare
.endc

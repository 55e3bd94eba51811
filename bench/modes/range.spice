* range.spice: the line's DC range, X1's devices against saturation
* ====================================================================================================
* Code 6, 10 kOhm: the pixel swept from 0.30 to 1.20 V by operating points. range.py finds the pixel
* and line levels where X1's PMOS source (XV1's MP3) and its NMOS sink (MN3C over MN3) reach
* VDS = VDS,sat, and checks the log for a failed operating point.
.include bench/fixture.spice
.param code=6 rs=10k
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1
save v(line)

* the schematic view's names
save @n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos[vds] @n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv1.xmn3c.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn3c.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv1.xmn3.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn3.nsg13_lv_nmos[vdss]

* The extracted core is flat and renumbered: every number is saved, range.py names the pieces.
let k = 0
while k < 4000
  set kk = $&k
  save @n.xdut.xcore.x{$kk}.nsg13_lv_nmos[vds] @n.xdut.xcore.x{$kk}.nsg13_lv_nmos[vdss] @n.xdut.xcore.x{$kk}.nsg13_lv_pmos[vds] @n.xdut.xcore.x{$kk}.nsg13_lv_pmos[vdss]
  let k = k + 1
end

dc vpix 0.30 1.20 0.005
remzerovec
set filetype=ascii
write range.raw
.endc

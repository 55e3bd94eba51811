* ds_response: the line's response at every code 0..7 and the bare line's, 10 kOhm source (datasheet:
* line response and bandwidth ratio against code). H = V(LINE)/V(PIX) from 10 kHz to 5 GHz, as the bw
* bench takes it; the -3 dB point is the first falling crossing of H(10 kHz) - 3 dB, peaking is
* max |H| over |H(10 kHz)|. Writes response_code<n>.txt (frequency, |H| in dB of the line, of the bare
* line) for each code; prints bw_bare_mhz, then bw_code<n>_mhz, ratio_code<n> and peak_code<n>_db.
.include bench/fixture.spice
.param code=0 rs=10k
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
.control
save v(line) v(lineb)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac dec 50 1e4 5e9
  let hc = db(v(line))
  let hb = db(v(lineb))
  let tc = hc[0] - 3
  let tb = hb[0] - 3
  wrdata response_code{$c}.txt hc hb
  meas ac f3db_line when hc=$&tc fall=1
  meas ac f3db_bare when hb=$&tb fall=1
  if $c = 0
    let bw_bare_mhz = f3db_bare/1e6
    echo bw_bare_mhz = $&bw_bare_mhz
  end
  let bwc = f3db_line/1e6
  let ratio = f3db_line/f3db_bare
  let pk = vecmax(hc) - hc[0]
  echo bw_code{$c}_mhz = $&bwc
  echo ratio_code{$c} = $&ratio
  echo peak_code{$c}_db = $&pk
end
.endc

* codes: cancelled capacitance at 1 MHz for every code 0..7 (function_codes_typ)
* Code n must cancel 2.2 + 0.15 n pF within 15%. worst_err_pct is the worst |error| over the eight
* codes; it is 100 unless each of the seven steps between neighbouring codes is an increase of
* 0.10 to 0.18 pF, so a dead switch or a shorted segment (codes that repeat) cannot pass.
.include bench/fixture.spice
.param code=0
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
.control
let cpf = vector(8)
let worst = 0
let stepok = 1
let minstep = 1
let maxstep = 0
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 1 1e6 1e6
  let cline = imag(-i(vpix)/v(line))/(2*pi*1e6)
  let cbare = imag(-i(vpixb)/v(lineb))/(2*pi*1e6)
  let cn = (cbare - cline)*1e12
  let cpf[$c] = cn
  let target = 2.2 + 0.15*$c
  let err = 100*abs(cn - target)/target
  if err > worst
    let worst = err
  end
  echo code{$c}_pf = $&cn
  echo code{$c}_err_pct = $&err
end
foreach c 1 2 3 4 5 6 7
  let stepv = cpf[$c] - cpf[$c - 1]
  echo step{$c}_pf = $&stepv
  if stepv < minstep
    let minstep = stepv
  end
  if stepv > maxstep
    let maxstep = stepv
  end
end
if minstep < 0.10
  let stepok = 0
end
if maxstep > 0.18
  let stepok = 0
end
if stepok = 0
  let worst = 100
end
echo steps_ok = $&stepok
echo min_step_pf = $&minstep
echo max_step_pf = $&maxstep
echo worst_err_pct = $&worst
.endc

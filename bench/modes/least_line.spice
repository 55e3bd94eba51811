* mode_leastline: the least line capacitance per code (design review R12; datasheet rule Cn <= 0.8 C_line)
* For each code 0..7, bisection on the line capacitance (both lines) between 0.5 and 8 pF down to
* 0.05 pF. A line passes when the line's response H = V(LINE)/V(PIX) (1 kHz to 5 GHz) peaks by at most
* 1 dB (the peaking rows' limit) with 10 kOhm and with 100 kOhm sources, and its phase never leads by
* more than 5 degrees: below the cancelled capacitance the main loop has a right-half-plane pole,
* which the magnitude hides (design review R3) and the phase shows as a lead. Prints least_code<n>_pf
* (the least passing line, within 0.05 pF above the boundary; 99 when even 8 pF fails, 0 when 0.5 pF
* passes, both errors of the search) and the ratio of least line to the code's value, 2.2 + 0.15 n pF.
.include bench/fixture.spice
.param code=7 rs=10k cline=4p
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
.control
save v(line)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  set lo = 0.5
  set hi = 8
  set first = 1
  set done = 0
  while $done = 0
    if $first = 1
      set cl = $hi
    end
    if $first = 2
      set cl = $lo
    end
    if $first = 0
      let m = ($lo + $hi)/2
      set cl = "$&m"
    end
    set bad = 0
    foreach r 10k 100k
      let clf = $cl*1e-12
      alterparam cline=$&clf
      alterparam rs=$r
      reset
      ac dec 40 1e3 5e9
      let h = db(v(line))
      let pk = vecmax(h) - h[0]
      let lead = vecmax(180/pi*cph(v(line)))
      if pk > 1
        set bad = 1
      end
      if lead > 5
        set bad = 1
      end
      destroy all
    end
    if $first = 1
      if $bad = 1
        set hi = 99
        set done = 1
      end
      set first = 2
    else
      if $first = 2
        if $bad = 0
          set hi = 0
          set done = 1
        end
        set first = 0
      else
        if $bad = 1
          set lo = $cl
        else
          set hi = $cl
        end
        let w = $hi - $lo
        if w <= 0.05
          set done = 1
        end
      end
    end
  end
  echo least_code{$c}_pf = $hi
  let q = $hi/(2.2 + 0.15*$c)
  echo least_over_code{$c} = $&q
end
.endc

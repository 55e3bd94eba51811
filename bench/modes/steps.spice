* mode_steps: large pixel steps at code 6, 10 kOhm, both polarities (design review R4)
* For each step s (100 mV, as the settle bench; then 160, 200, 250 and 300 mV) the pixel goes
* 0.75 -> 0.75 + s at 1 us, back at 3 us, to 0.75 - s at 5 us and back at 7 us (1 ns edges); the bare
* line takes the same. steps.py reads V(LINE), V(LINEB) and the pixel's current (cline is set here, and steps.py
* takes the line capacitor's current as 4 pF times dV(LINE)/dt), and prints
* per edge the 1% settling time of both lines and their ratio, the overshoot, and the peak change of
* the current out of the IP's LINE port (X1's, with the follower's gate and the wire: under 50 fF).
* Outcome (pass_<s> = 1): every edge settles within its 2 us, with a ratio of at least 2 (the
* function_settle row's limit, here on larger steps); outcome_pass = 1 when all of them pass.
* The line's linear range (design review R28): a step is linear when each edge also ends within 1% of
* the step of where the 100 mV step's gain puts it; largest_step_mv is the largest step up to which
* every step is linear, and down_ratio_300 the worse falling edge of 300 mV against the bare line.
.include bench/fixture.spice
.param code=6 rs=10k st=0.1 cline=4p
VPIX pix 0 dc 0.75 pwl(0 0.75 1u 0.75 1.001u {0.75+st} 3u {0.75+st} 3.001u 0.75 5u 0.75 5.001u {0.75-st} 7u {0.75-st} 7.001u 0.75)
VPIXB pixb 0 dc 0.75 pwl(0 0.75 1u 0.75 1.001u {0.75+st} 3u {0.75+st} 3.001u 0.75 5u 0.75 5.001u {0.75-st} 7u {0.75-st} 7.001u 0.75)
.control
save v(line) v(lineb) i(vpix)
tran 0.1n 9u 0 0.5n
linearize v(line) v(lineb) i(vpix)
wrdata steps_100.txt v(line) v(lineb) i(vpix)
alterparam st=0.16
reset
tran 0.1n 9u 0 0.5n
linearize v(line) v(lineb) i(vpix)
wrdata steps_160.txt v(line) v(lineb) i(vpix)
alterparam st=0.2
reset
tran 0.1n 9u 0 0.5n
linearize v(line) v(lineb) i(vpix)
wrdata steps_200.txt v(line) v(lineb) i(vpix)
alterparam st=0.25
reset
tran 0.1n 9u 0 0.5n
linearize v(line) v(lineb) i(vpix)
wrdata steps_250.txt v(line) v(lineb) i(vpix)
alterparam st=0.3
reset
tran 0.1n 9u 0 0.5n
linearize v(line) v(lineb) i(vpix)
wrdata steps_300.txt v(line) v(lineb) i(vpix)
.endc

* mode_kick: a 2 uA, 1 ns current kick into LINE at top code with a 100 kOhm source (design review R3)
* From the operating point, IKICK pushes 2 uA into LINE at 1 us (0.1 ns edges, 1 ns at half height:
* 2 fC). kick.py reads V(LINE): the kick's peak, the amplitude about the settled line around 200 ns
* and around 2 us after the kick, and its ratio. Outcome (pass = 1): the ringing decays: the amplitude
* at 2 us is at most a tenth of that at 200 ns, and nothing in the last 200 ns exceeds it.
* A main loop with a right-half-plane pole would grow here although its .ac magnitude looks sound.
.include bench/fixture.spice
.param code=7 rs=100k
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
IKICK 0 line dc 0 pulse(0 2u 1u 0.1n 0.1n 0.9n 1)
.control
save v(line)
tran 0.1n 3.2u 0 0.5n
linearize v(line)
wrdata kick.txt v(line)
.endc

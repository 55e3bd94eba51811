# VR's level from the core's own Y1 and Z2: three failures on the way

The second cut sets VR with an OTA that compares the core's Z2 with its Y1 (architecture, second
cut, DC at the line; design review R14), in place of the first cut's replicas.

**1. The servo followed the signal at 1 MHz.** First try: the first cut's OTA (1.1 uA tail) on a
2.4 pF MIM hold capacitor (the review's R16: a capacitor that keeps its value). Code 4 fell from
2.0 to 1.79 pF at tt and VR moved 41% of X2 at 1 MHz (private AC probe of the codes deck, code 4).
Cause: with 2.4 pF in place of the first cut's 17.8 pF MOS, the loop's unity gain rose near 1 MHz,
so the servo copied the canceller's own signal from Z2 onto VR. Fix: tail 0.09 uA and a 1 MOhm, 1 pF
filter on the Z2 input: VR moves 2.5% of X2 at 1 MHz (VR's own output impedance), level loop
41 kHz (loops bench).

**2. Settling against start-up.** A line step pushes a net charge Cn*dV through R2, which the
servo integrates; VR then recovers at the loop's time constant, a tail on the line. At 70 kHz of
unity gain the settle bench read ratio 0.34 (tail about 1.3 mV after a 100 mV step, 1% band), the
startup bench 18.1 us; at 31 kHz (rhigh degeneration of the pair) settle 2.81 and start-up 27.7 us
at 100 kOhm; at 41 kHz (a long-L pair, 45 nA in moderate inversion, and CG split so that the
supply ramp sets G near its final value) settle 2.64 and start-up 25-26 us at 100 kOhm (14-16 us at
10 kOhm). At 100 kOhm the start-up band (5 mV) is 50 nA out of X1, 0.3 mV of V(Z2) - V(Y1): a
linear loop needs several of its time constants to get there, so the start-up row at 100 kOhm and
the settle row pull the loop's speed opposite ways. The settle row (met in the first cut) was kept;
start-up at 100 kOhm stays pending (signoff/pending). The architecture's level loop below 1 kHz
would take milliseconds to start: a boost for large errors does not help the last 0.3 mV.

**3. The degenerated pair's offset.** The rhigh degeneration left V(Z2) - V(Y1) at -7.7 mV at tt
(1.3 uA out of X1 through R2): dropped for the long-L pair, which gives 0.34 uA at tt (startup bench).
The mirror diode of the OTA at 45 nA and W = 2 um sat in deep weak inversion, VDS = VGS under the
model's VDS,sat floor at fast_hot (sat bench -18 mV): W = 0.5 um.

**4. The extracted core needed a slower loop.** With the drawn core extracted, the settle bench read
1.14 at fast_hot and 1.44 at fast_cold at 41 kHz (a 1 mV tail of the servo after a 100 mV step).
CG went from 2.4 to 4 pF MIM (25 kHz at tt): settle 2.63-2.98 at every corner, start-up 20.0-48.2 us
(signoff run signoff/albanc.toml, extracted core). The start-up row stays pending.

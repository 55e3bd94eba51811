# Y2's sensor loop at 44.5 degrees

**What failed.** stability_loops read 44.5 degrees at slow_hot and fast_cold (limit 45) once the sensor
devices were short: the loop of VCII #2's Y sensor (broken at MN2's gate).

**Cause.** Y2 has no DC load but C1 to Z1, and the main loop stays closed while a local loop is
measured, so its return ratio leads in phase from DC, passes 180 degrees with |T| near 1.4, and
crosses |T| = 1 near 50 MHz at -136 degrees. Capacitors at node B (20 and 50 fF, to VSS or to Y) made
it worse (43.4 to 39.7 degrees).

**Fix.** A resistor in series with C1 at Y2: 100 Ohm of rppd gives 49 and 51 degrees at slow_hot and
fast_cold (53 at tt); 341 Ohm gave 53-58 degrees but 0.3-0.7 dB more peaking (0.68 ns more tau2).

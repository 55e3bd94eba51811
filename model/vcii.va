// vcii: behavioural model of Albanc's VCII+ (second-generation voltage conveyor), small signal and
// class-A limit, for the canceller's model runs (stability map, long linearity records).
//
// The equations of "Active grounded capacitance multipliers from two VCIIs", sections IV and V
// (non-ideal and parasitic analysis), with the terminals' currents taken into the block:
//
//   Y: a current input        V(y) = vy + (ry + s*ly) * I(y) + (gyx + s*tyx) * (V(x) - vx)
//   X: the current output     I(x) = clip( beta(s) * I(y) ) + (V(x) - vx) / rx + s*cx*V(x)
//   Z: the voltage output     V(z) = vz + alpha(s) * (V(x) - vx) + (rz + s*lz) * I(z)
//   beta(s)  = beta  / (1 + s / (2*pi*fb))    the current path's pole
//   alpha(s) = alpha / (1 + s / (2*pi*fa))    the voltage path's pole
//
// alpha and beta are the unloaded gains (Thevenin at Z, Norton at X); ry and rz are series
// resistances, so that a loaded gain never counts the terminals' loss twice. ly and lz carry the
// rise of the Y and Z impedances with frequency (the followers' gm falling off), 0 where not fitted.
// gyx and tyx carry X's reverse reach into Y's level (in the core, the line's swing on the shared bias
// lines and the copy's overlaps moves Y1 by about 0.1% of it: 1% of the current through R2 at 1 MHz).
// vy, vx, vz are the DC levels of the terminals at the block's operating point, so the model sits at
// the circuit's levels with no DC current.
//
// clip: the X stage is class A. I(x) = I(MN3) - I(MP3) >= -ilim (MN3 cannot sink less than nothing),
// so X sources at most its bias ilim and sinks without a hard limit. The clip is tanh below zero and
// the identity above: continuous with its first two derivatives at zero, so small signals see beta.
//
// Every parameter comes from the model bench (bench/model.py): each VCII characterised where it sits
// in the core, at the same corner, by AC test currents and the bias current of its X source.
// Continuous-time constructs only (OpenVAF).

`include "constants.vams"
`include "disciplines.vams"

module vcii(y, x, z, r);
  inout y, x, z, r;           // r: the reference (the block's VSS)
  electrical y, x, z, r;
  electrical yi, zi, cb;      // yi, zi: behind ly and lz; cb: the current path's pole (1 V per A)

  parameter real alpha = 0.85 from (0:2];        // X to Z voltage gain, unloaded (Thevenin)
  parameter real beta  = 0.88 from (0:2];        // Y to X current gain, unloaded (Norton)
  parameter real rx    = 200k from (0:inf);      // X's output resistance (Ohm)
  parameter real cx    = 50f from [0:inf);       // X's output capacitance (F)
  parameter real ry    = 150 from (0:inf);       // Y's series resistance (Ohm)
  parameter real rz    = 150 from (0:inf);       // Z's series resistance (Ohm)
  parameter real ly    = 0 from [0:inf);         // Y's series inductance (H): Ry's rise with frequency
  parameter real lz    = 0 from [0:inf);         // Z's series inductance (H)
  parameter real gyx   = 0;                      // X's reverse reach into Y's level, in phase (V/V)
  parameter real tyx   = 0;                      // the same, in quadrature: V(y) per dV(x)/dt (s)
  parameter real fa    = 2G from (0:inf);        // voltage path's pole (Hz)
  parameter real fb    = 500M from (0:inf);      // current path's pole (Hz)
  parameter real vy    = 0.26;                   // Y's level (V)
  parameter real vx    = 0.75;                   // X's level, about which alpha acts (V)
  parameter real vz    = 0.35;                   // Z's level at V(x) = vx (V)
  parameter real ilim  = 40u from (0:inf);       // X's class-A bias: the most X can source (A)

  real iy, ic, ix;

  analog begin
    // Y: a level behind ry and ly
    V(y, yi) <+ ry * I(y, yi) + ly * ddt(I(y, yi));
    V(yi, r) <+ vy + gyx * (V(x, r) - vx) + tyx * ddt(V(x, r));
    iy = I(y, yi);
    // the current path's pole: V(cb) follows beta * iy through one RC of 1/(2 pi fb)
    I(cb, r) <+ V(cb, r) - beta * iy + ddt(V(cb, r)) / (`M_TWO_PI * fb);
    ic = V(cb, r);
    // class-A limit: X sources at most ilim
    if (ic >= 0)
      ix = ic;
    else
      ix = ilim * tanh(ic / ilim);
    I(x, r) <+ ix + (V(x, r) - vx) / rx + cx * ddt(V(x, r));
    // Z: the buffer's Thevenin source behind rz and lz
    V(zi, r) <+ vz + laplace_nd(alpha * (V(x, r) - vx), {1.0}, {1.0, 1.0 / (`M_TWO_PI * fa)});
    V(z, zi) <+ rz * I(z, zi) + lz * ddt(I(z, zi));
  end
endmodule

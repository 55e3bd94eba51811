# ==========================================================================
# test_settle.py: known answers for bench/settle.py
# ==========================================================================
import unittest

import numpy as np

from postrun import run_post

EDGE = 0.2e-6
FINE_END = {"10k": 2.2e-6, "100k": 5.2e-6}
LONG_END = {"10k": 40.2e-6, "100k": 60.2e-6}
LEVELS = {"up": (0.75, 0.85), "down": (0.85, 0.75)}


def wave(t, start, final, tau, tail_mv=0.0, tail_tau=5e-6):
    """START until the edge, then an exponential to FINAL with TAU, plus a tail of TAIL_MV decaying with TAIL_TAU."""
    after = np.clip(t - EDGE, 0.0, None)
    v = final + (start - final) * np.exp(-after / tau) + 1e-3 * tail_mv * np.exp(-after / tail_tau)
    return np.where(t < EDGE, start, v)


def case(tau_line=15e-9, tau_bare=40e-9, tail_mv=0.0, tail_tau=5e-6, long_shift=0.0):
    """The twelve files of a settle run: every step the same shape, scaled to its source."""
    files = {}
    for source in ("10k", "100k"):
        scale = 1.0 if source == "10k" else 10.0
        for step, (start, final) in LEVELS.items():
            name = f"settle_{source}_{step}"
            files[f"{name}_op.txt"] = f" {final:.9e}  {final:.9e}  {final:.9e}  {final:.9e}\n"
            t = np.arange(0.0, FINE_END[source] + 1e-12, 0.1e-9)
            line = wave(t, start, final, tau_line * scale, tail_mv, tail_tau)
            bare = wave(t, start, final, tau_bare * scale)
            rows = [t, line, t, bare]
            if source == "10k":
                rows += [t, np.zeros_like(t), t, np.zeros_like(t)]
            files[f"{name}.txt"] = np.column_stack(rows)
            t = np.arange(0.0, LONG_END[source] + 1e-12, 20e-9)
            line = wave(t, start, final, tau_line * scale, tail_mv, tail_tau) + long_shift
            bare = wave(t, start, final, tau_bare * scale)
            files[f"{name}_long.txt"] = np.column_stack([t, line, t, bare])
    return files


class Settle(unittest.TestCase):
    def run_post(self, files):
        return run_post("settle.py", files)

    def test_exponentials(self):
        code, figures, error = self.run_post(case())
        self.assertEqual(code, 0, error)
        # 100 mV to within 1 mV: tau * ln(100)
        self.assertAlmostEqual(figures["t_up_ns"], 15 * np.log(100), delta=0.2)
        self.assertAlmostEqual(figures["t_bare_down_ns"], 40 * np.log(100), delta=0.2)
        self.assertAlmostEqual(figures["ratio"], 40 / 15, delta=0.01)
        self.assertAlmostEqual(figures["t_up_100k_ns"], 150 * np.log(100), delta=1.0)
        self.assertAlmostEqual(figures["ratio_100k"], 40 / 15, delta=0.01)
        self.assertAlmostEqual(figures["tail_mv"], 0.0, delta=1e-3)

    def test_tail_judged_to_the_operating_point(self):
        # 1.5 mV of tail decaying with 5 us leaves the band at 5 us * ln(1.5) after the edge, in the long run
        code, figures, error = self.run_post(case(tail_mv=1.5))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["t_up_ns"], 5000 * np.log(1.5), delta=25)
        self.assertAlmostEqual(figures["ratio"], 40 * np.log(100) / (5000 * np.log(1.5)), delta=0.005)
        self.assertAlmostEqual(figures["tail_mv"], 1.5 * np.exp(-2 / 5), delta=0.01)

    def test_small_tail_inside_the_band(self):
        # 0.5 mV of tail: the fast part alone sets the time, the line 0.5 mV short of 1 mV off
        code, figures, error = self.run_post(case(tail_mv=0.5))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["t_up_ns"], 15 * np.log(100 / 1.5), delta=0.5)

    def test_line_still_moving_at_the_end(self):
        code, _, error = self.run_post(case(tail_mv=1.5, tail_tau=30e-6))
        self.assertNotEqual(code, 0)
        self.assertIn("still", error)

    def test_long_run_departs(self):
        code, _, error = self.run_post(case(long_shift=0.5e-3))
        self.assertNotEqual(code, 0)
        self.assertIn("departs", error)

    def test_missing_and_garbled_operating_point(self):
        files = case()
        del files["settle_10k_up_op.txt"]
        code, _, error = self.run_post(files)
        self.assertNotEqual(code, 0)
        self.assertIn("can't read", error)
        files = case()
        files["settle_100k_down_op.txt"] = "0.75 0.75 0.75\n"
        code, _, error = self.run_post(files)
        self.assertNotEqual(code, 0)
        self.assertIn("not one operating point", error)

    def test_not_a_number(self):
        files = case()
        files["settle_10k_down.txt"][500, 1] = np.nan
        code, _, error = self.run_post(files)
        self.assertNotEqual(code, 0)
        self.assertIn("not a number", error)


if __name__ == "__main__":
    unittest.main()

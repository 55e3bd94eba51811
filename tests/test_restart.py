# ==========================================================================
# test_restart.py: known answers for bench/restart.py
# ==========================================================================
import unittest

import numpy as np

from postrun import run_post

RETURN_90 = 71.09e-6
VDD = 1.2
IDD = 0.69e-3
LINE = 0.75


def run_file(settle_us, tail_mv=20.0, off=True, reference=False):
    """Rows of a restart run: the line's error decays linearly to the 5 mV band at SETTLE_US after the
    return and to zero 5 us later, the supply current is steady once back."""
    t = np.arange(0.0, 131e-6, 10e-9)
    error = np.zeros_like(t)
    after = t >= RETURN_90
    time = t[after] - RETURN_90
    cross, end = settle_us * 1e-6, settle_us * 1e-6 + 5e-6
    error[after] = np.where(time < cross, tail_mv - (tail_mv - 5.0) * time / cross,
                            np.clip(5.0 * (end - time) / (end - cross), 0.0, None)) * 1e-3
    line = LINE + error
    down = (t > 60.5e-6) & (t < RETURN_90 - 0.05e-6)
    vdd = np.full_like(t, VDD)
    idd = np.full_like(t, IDD)
    if off:
        idd[down] = 1e-9
        if not reference:
            vdd[down] = 0.0
    return np.column_stack([t, line, t, -idd, t, vdd])


class Restart(unittest.TestCase):
    def run_post(self, files):
        return run_post("restart.py", files)

    def three(self, a, b, c, **options):
        return {"restart_10k.txt": run_file(a, **options), "restart_100k.txt": run_file(b, **options),
                "restart_ref_100k.txt": run_file(c, reference=True, **options)}

    def test_known_times(self):
        code, figures, _ = self.run_post(self.three(4.0, 12.0, 8.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["settle_10k_us"], 4.0, delta=0.05)
        self.assertAlmostEqual(figures["settle_100k_us"], 12.0, delta=0.05)
        self.assertAlmostEqual(figures["settle_ref_100k_us"], 8.0, delta=0.05)
        self.assertAlmostEqual(figures["settle_us"], 12.0, delta=0.05)

    def test_worst_in_either_order(self):
        for times, worst in (((15.0, 3.0, 6.0), 15.0), ((3.0, 6.0, 15.0), 15.0), ((6.0, 15.0, 3.0), 15.0)):
            code, figures, _ = self.run_post(self.three(*times))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["settle_us"], worst, delta=0.05)

    def test_supply_that_never_went_off(self):
        code, figures, error = self.run_post(self.three(4.0, 12.0, 8.0, off=False))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("did not happen", error)

    def test_missing_and_garbled_input(self):
        files = self.three(4.0, 12.0, 8.0)
        del files["restart_100k.txt"]
        code, figures, _ = self.run_post(files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

        files = self.three(4.0, 12.0, 8.0)
        files["restart_10k.txt"] = "1e-9 0.75 1e-9\n" * 200
        code, figures, _ = self.run_post(files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

        files = self.three(4.0, 12.0, 8.0)
        files["restart_100k.txt"][5000, 1] = np.nan
        code, figures, error = self.run_post(files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("not a number", error)

    def test_run_still_drifting(self):
        files = self.three(4.0, 12.0, 8.0)
        rows = files["restart_100k.txt"]
        rows[:, 1] += np.where(rows[:, 0] > 125e-6, (rows[:, 0] - 125e-6) * 1e3, 0.0)
        code, figures, _ = self.run_post(files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()

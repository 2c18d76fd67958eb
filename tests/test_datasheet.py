# ----------------------------------------------------------------------------
# test_datasheet.py    Known answers for the datasheet's derived figures
# ----------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

import datasheet


class PowerBreakdown(unittest.TestCase):
    def test_rest_by_difference(self):
        rows = dict(datasheet.power_breakdown(28.0, 1.8, 8.0, {"CML divider": 3.0, "Buffers": 5.0}))
        self.assertAlmostEqual(rows["Oscillator tank current"], 14.4, places=9)
        self.assertAlmostEqual(rows["Bias, detector, pumps and filter (by difference)"], 5.6, places=9)
        self.assertEqual(rows["Total in lock"], 28.0)

    def test_blocks_above_the_total_fail(self):
        with self.assertRaises(ValueError):
            datasheet.power_breakdown(20.0, 1.8, 8.0, {"CML divider": 3.0, "Buffers": 5.0})


class Reading(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        bench = self.folder / "spec" / "vco" / "tt_27C_1v80"
        bench.mkdir(parents=True)
        (bench / "command.log").write_text("dual_itank_ma = 8.07479\nnote = text\ncpu_s = 519\n")

    def test_known_value(self):
        self.assertEqual(datasheet.Run(self.folder).value("vco", "tt_27C_1v80", "dual_itank_ma"), 8.07479)

    def test_missing_figure_fails(self):
        with self.assertRaises(datasheet.Missing):
            datasheet.Run(self.folder).value("vco", "tt_27C_1v80", "fallback_itank_ma")

    def test_missing_log_fails(self):
        with self.assertRaises(datasheet.Missing):
            datasheet.Run(self.folder).value("vco", "ss_105C_1v71", "dual_itank_ma")

    def test_garbled_log_fails(self):
        (self.folder / "spec" / "vco" / "tt_27C_1v80" / "command.log").write_text("dual_itank_ma: 8.07\n")
        with self.assertRaises(datasheet.Missing):
            datasheet.Run(self.folder).value("vco", "tt_27C_1v80", "dual_itank_ma")

    def test_missing_run_fails(self):
        with self.assertRaises(datasheet.Missing):
            datasheet.Run(self.folder / "nothing")

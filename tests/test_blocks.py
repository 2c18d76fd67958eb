# ----------------------------------------------------------------------------
# test_blocks.py       Known answers for the block measurements
# ----------------------------------------------------------------------------
import math
import os
import shutil
import tempfile
import unittest
from pathlib import Path

import blocks
from ngspice import Corner, Failure

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


# ----------------------------------------------------------------------------
# Pump tables
# ----------------------------------------------------------------------------
class Mismatch(unittest.TestCase):
    voltages = [0.5, 0.9, 1.3]

    def tables(self, up_scale, dn_scale):
        up = [[up_scale * (1 << bit) * 1e-6] * 3 for bit in range(2)]
        dn = [[dn_scale * (1 << bit) * 1e-6] * 3 for bit in range(2)]
        return up, dn

    def test_code_from_bits(self):
        up, _ = self.tables(1.0, 1.0)
        self.assertAlmostEqual(blocks.code_current(up, 3, 0), 3e-6)
        with self.assertRaises(Failure):
            blocks.code_current(up, 4, 0)

    def test_known_mismatch(self):
        up, dn = self.tables(1.05, 0.95)
        self.assertAlmostEqual(blocks.worst_mismatch(self.voltages, up, dn, 0.5, 1.3, [1, 3]), 10.0, places=9)

    def test_worst_code_in_both_orders(self):
        up, dn = self.tables(1.0, 1.0)
        dn[1] = [2.2e-6] * 3
        for codes in ([1, 2], [2, 1]):
            self.assertAlmostEqual(blocks.worst_mismatch(self.voltages, up, dn, 0.5, 1.3, codes),
                                   200 * 0.2 / 4.2, places=9)

    def test_worst_voltage_in_both_orders(self):
        up, dn = self.tables(1.0, 1.0)
        for values in ([1.0e-6, 1.1e-6, 1.0e-6], [1.1e-6, 1.0e-6, 1.0e-6]):
            dn[0] = list(values)
            self.assertAlmostEqual(blocks.worst_mismatch(self.voltages, up, dn, 0.5, 1.3, [1]),
                                   200 * 0.1 / 2.1, places=9)

    def test_range_outside_table_fails(self):
        up, dn = self.tables(1.0, 1.0)
        with self.assertRaises(Failure):
            blocks.worst_mismatch(self.voltages, up, dn, 1.4, 1.5, [1])

    def test_short_table_fails(self):
        up, dn = self.tables(1.0, 1.0)
        dn[1] = dn[1][:2]
        with self.assertRaises(Failure):
            blocks.worst_mismatch(self.voltages, up, dn, 0.5, 1.3, [1])

    def test_dead_pump_fails(self):
        up, dn = self.tables(1.0, 0.0)
        with self.assertRaises(Failure):
            blocks.worst_mismatch(self.voltages, up, dn, 0.5, 1.3, [1])


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
class Offset(unittest.TestCase):
    def test_known_offset(self):
        # 20 uA pump, zero charge with feedback 25 ps late
        phases = [-40e-12, 0.0, 40e-12]
        charges = [20e-6 * (p - 25e-12) for p in phases]
        offset, slope = blocks.zero_crossing(phases, charges)
        self.assertAlmostEqual(offset * 1e12, 25.0, places=6)
        self.assertAlmostEqual(slope, 20e-6, places=12)

    def test_early_offset_keeps_its_sign(self):
        phases = [-40e-12, 0.0, 40e-12]
        offset, _ = blocks.zero_crossing(phases, [20e-6 * (p + 10e-12) for p in phases])
        self.assertAlmostEqual(offset * 1e12, -10.0, places=6)

    def test_swapped_pumps_fail(self):
        phases = [-40e-12, 0.0, 40e-12]
        with self.assertRaises(Failure):
            blocks.zero_crossing(phases, [-20e-6 * p for p in phases])

    def test_missing_charge_fails(self):
        with self.assertRaises(Failure):
            blocks.zero_crossing([0.0], [1e-15])
        with self.assertRaises(Failure):
            blocks.zero_crossing([0.0, 1e-11], [1e-15, float("nan")])


class OffsetBeside(unittest.TestCase):
    def charge(self, phase, up=2.0, down=1.0, reset=240e-12):
        # up pump at twice the down pump's current, reset pulse 240 ps
        return up * (reset + max(phase, 0.0)) - down * (reset + max(-phase, 0.0))

    def test_line_across_zero_reads_two_thirds(self):
        phases = (-20e-12, 20e-12)
        offset, _ = blocks.zero_crossing(list(phases), [self.charge(p) for p in phases])
        # charges 220 and 280 (in A ps) about a mean of 250 at zero, slope 1.5 A
        self.assertAlmostEqual(offset * 1e12, -500 / 3, places=6)

    def test_second_look_finds_the_offset(self):
        phases = (-20e-12, 20e-12)
        first, _ = blocks.zero_crossing(list(phases), [self.charge(p) for p in phases])
        beside = blocks.phases_beside(first, phases)
        self.assertEqual([round(p * 1e12, 6) for p in beside], [-186.666667, -146.666667])
        offset, _ = blocks.zero_crossing(list(beside), [self.charge(p) for p in beside])
        self.assertAlmostEqual(offset * 1e12, -240.0, places=6)

    def test_late_side_and_inside(self):
        self.assertEqual([round(p * 1e12, 6) for p in blocks.phases_beside(90e-12, (-20e-12, 20e-12))], [70.0, 110.0])
        self.assertIsNone(blocks.phases_beside(-4e-12, (-20e-12, 20e-12)))
        with self.assertRaises(Failure):
            blocks.phases_beside(float("nan"), (-20e-12, 20e-12))


class Reset(unittest.TestCase):
    def test_later_side_sets_the_pulse(self):
        # feedback 20 ps late in the first cycle, 20 ps early in the second
        up = [200e-12, 180e-12]
        dn = [180e-12, 200e-12]
        self.assertAlmostEqual(blocks.reset_width(up, dn) * 1e12, 180.0, places=6)

    def test_shorter_window_in_both_orders(self):
        self.assertAlmostEqual(blocks.reset_width([150e-12], [240e-12]) * 1e12, 150.0, places=6)
        self.assertAlmostEqual(blocks.reset_width([240e-12], [150e-12]) * 1e12, 150.0, places=6)

    def test_missing_or_broken_windows_fail(self):
        with self.assertRaises(Failure):
            blocks.reset_width([], [])
        with self.assertRaises(Failure):
            blocks.reset_width([180e-12], [180e-12, 190e-12])
        with self.assertRaises(Failure):
            blocks.reset_width([-20e-12], [180e-12])


class Window(unittest.TestCase):
    def test_known_threshold(self):
        phases = [40e-12, 60e-12, 80e-12, 100e-12, 120e-12]
        self.assertAlmostEqual(blocks.window_threshold(phases, [False, False, False, True, True]) * 1e12, 90.0)

    def test_flag_never_set_fails(self):
        with self.assertRaises(Failure):
            blocks.window_threshold([40e-12, 60e-12], [False, False])

    def test_flag_that_clears_again_fails(self):
        with self.assertRaises(Failure):
            blocks.window_threshold([40e-12, 60e-12, 80e-12, 100e-12], [False, True, False, True])


# ----------------------------------------------------------------------------
# Spur, settling and noise
# ----------------------------------------------------------------------------
class Spur(unittest.TestCase):
    def test_known_spur(self):
        # beta = 300 MHz/V * 1 mV / 125 MHz = 2.4e-3, sideband beta/2 at 4 GHz, 6 dB less at 2 GHz
        expected = 20 * math.log10(1.2e-3) - 20 * math.log10(2)
        self.assertAlmostEqual(blocks.spur_dbc(300e6, 1e-3), expected, places=9)
        self.assertAlmostEqual(blocks.spur_dbc(300e6, 1e-3), -64.437, places=3)

    def test_twice_the_ripple_is_6_db_more(self):
        self.assertAlmostEqual(blocks.spur_dbc(300e6, 2e-3) - blocks.spur_dbc(300e6, 1e-3), 6.0206, places=3)

    def test_no_ripple_fails(self):
        with self.assertRaises(Failure):
            blocks.spur_dbc(300e6, 0.0)
        with self.assertRaises(Failure):
            blocks.spur_dbc(-300e6, 1e-3)


class Fundamental(unittest.TestCase):
    def test_known_amplitude(self):
        times = [k * 1e-11 for k in range(3201)]
        values = [0.3 + 2e-3 * math.sin(2 * math.pi * 125e6 * t + 0.4) + 1e-3 * math.cos(4 * math.pi * 125e6 * t)
                  for t in times]
        self.assertAlmostEqual(blocks.fundamental(times, values, 125e6), 2e-3, places=7)

    def test_part_period_fails(self):
        times = [k * 1e-11 for k in range(1000)]
        with self.assertRaises(Failure):
            blocks.fundamental(times, [0.0] * 1000, 125e6)


class Settling(unittest.TestCase):
    def test_known_exponential(self):
        times = [k * 1e-10 for k in range(2001)]
        values = [1.0 - 0.4 * math.exp(-t / 10e-9) for t in times]
        # 0.4 exp(-t/10 ns) = 1 mV at 10 ns * ln(400)
        self.assertAlmostEqual(blocks.settling_time(times, values, 0.0, 1.0) * 1e9, 10 * math.log(400), delta=0.1)

    def test_falling_step_is_the_same(self):
        times = [k * 1e-10 for k in range(2001)]
        values = [0.5 + 0.4 * math.exp(-t / 10e-9) for t in times]
        self.assertAlmostEqual(blocks.settling_time(times, values, 0.0, 0.5) * 1e9, 10 * math.log(400), delta=0.1)

    def test_unsettled_fails(self):
        times = [k * 1e-10 for k in range(100)]
        with self.assertRaises(Failure):
            blocks.settling_time(times, [1.0 + 0.01 * k for k in range(100)], 0.0, 0.0)


class Noise(unittest.TestCase):
    def spectrum(self, white=1e-22, corner=1e5):
        frequencies = [10 ** (3 + 0.2 * k) for k in range(26)]
        return frequencies, [white * (1 + corner / f) for f in frequencies]

    def test_known_corner(self):
        white, corner = blocks.flicker_corner(*self.spectrum())
        self.assertAlmostEqual(white / 1e-22, 1.0, delta=0.02)
        self.assertAlmostEqual(corner / 1e5, 1.0, delta=0.05)

    def test_roll_off_above_the_plateau(self):
        frequencies, psd = self.spectrum()
        psd = [p / (1 + (f / 3e7) ** 2) for f, p in zip(frequencies, psd)]
        white, corner = blocks.flicker_corner(frequencies, psd)
        self.assertAlmostEqual(corner / 1e5, 1.0, delta=0.1)

    def test_negative_noise_fails(self):
        frequencies, psd = self.spectrum()
        psd[4] = -psd[4]
        with self.assertRaises(Failure):
            blocks.flicker_corner(frequencies, psd)

    def test_closed_switch(self):
        # one closed switch of 1 kohm at 27 C gives 4kT/R
        self.assertAlmostEqual(blocks.thermal_psd(1e-3, 27.0) / 1.6567e-23, 1.0, delta=1e-3)
        with self.assertRaises(Failure):
            blocks.thermal_psd(-1e-3, 27.0)


class Tables(unittest.TestCase):
    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.txt"
            path.write_text(" 0.3 1e-6\n 0.4 x\n")
            with self.assertRaises(Failure):
                blocks.read_table(path)
            with self.assertRaises(Failure):
                blocks.read_table(Path(folder) / "missing.txt")


# ----------------------------------------------------------------------------
# One small deck
# ----------------------------------------------------------------------------
@unittest.skipUnless(shutil.which("ngspice") and PDK.is_dir() and (ROOT / "build/kit/sky130_fd_sc_hd.sp").is_file(),
                     "needs ngspice, the kit and make kit")
class FilterDeck(unittest.TestCase):
    def test_filter_values_at_typical(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            header = folder / "header.spice"
            parts = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                     "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
            lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                     ".param process_mc_factor=1", ".param mismatch_factor=1"]
            lines += [f".include {PDK}/continuous/{part}.spice" for part in parts]
            lines += [f".include {PDK}/corners/tt.spice", f".include {PDK}/corners/tt/specialized_cells.spice",
                      f".include {PDK}/rescap/res_typical__cap_typical.spice",
                      f".include {PDK}/rescap/res_typical__cap_typical__lin.spice",
                      ".temp 27", f'.include "{ROOT}/build/kit/sky130_fd_sc_hd.sp"']
            header.write_text("\n".join(lines) + "\n")
            netlist = folder / "cells.spice"
            netlist.write_text("".join(f'.include "{ROOT}/cells/{cell}.sp"\n'
                                       for cell in ("bias", "cp_prop", "cp_int", "lpf")))
            saved = dict(os.environ)
            os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                              SIGNOFF_CORNER="tt_27C_1v80", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
            try:
                values = blocks.filter_values(Corner())
            finally:
                os.environ.clear()
                os.environ.update(saved)
        # R_p is 10.7 kohm with its switch and C_i four 1 pF units; with no C_p drawn, the pump
        # outputs and the switches leave about 0.1 pF on vtune_p
        self.assertAlmostEqual(values["r_p"] / 10.7e3, 1.0, delta=0.08)
        self.assertAlmostEqual(values["c_i"] / 4.0e-12, 1.0, delta=0.08)
        self.assertGreater(values["c_p"], 0.07e-12)
        self.assertLess(values["c_p"], 0.14e-12)


if __name__ == "__main__":
    unittest.main()

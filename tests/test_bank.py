# ----------------------------------------------------------------------------
# test_bank.py         Known answers of the bank bench (benches/bank.sp)
# ----------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bank"


class Folder:
    """Stands in for the corner that signoff hands a bench: a header and cells."""

    def __init__(self, folder, netlist):
        self.folder = Path(folder)
        self.header = self.folder / "header.sp"
        self.header.write_text(".param vdd=1.8\n.temp 27\n")
        self.netlist = netlist


def run_bench(netlist):
    """benches/bank.sp around NETLIST, as signoff runs it; returns its figures."""
    lines = (ROOT / "benches" / "bank.sp").read_text().splitlines()
    with tempfile.TemporaryDirectory() as folder:
        corner = Folder(folder, netlist)
        text = ngspice.deck(corner, lines[0], "\n".join(line for line in lines[1:] if line.strip() != ".end"))
        _, values = ngspice.simulate(corner, "bank", text, minutes=2,
                                     expect=("c_off_ff", "step_lsb_ff", "step_msb_ff", "msb_over_lsb", "q_msb",
                                             "c_off_fallback_ff", "c_cm_dual_ff", "c_cm_fallback_ff", "g_cm_dual_us"))
    return values


class BankBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.values = run_bench(CASES / "ideal_bank.sp")

    def test_fixed_capacitance(self):
        self.assertAlmostEqual(self.values["c_off_ff"], 200.0, delta=1.0)

    def test_steps(self):
        # a swapped sign of the current reads negative, a lost factor of 2 reads 5 or 20 fF
        self.assertAlmostEqual(self.values["step_lsb_ff"], 9.994, delta=0.1)
        self.assertAlmostEqual(self.values["step_msb_ff"], 76.89, delta=0.8)

    def test_ratio(self):
        # bit 3 over bit 0, not its inverse
        self.assertAlmostEqual(self.values["msb_over_lsb"], 7.694, delta=0.08)

    def test_q(self):
        # Im over Re of the change of admittance, 1 / (w R C) for a series R C
        self.assertAlmostEqual(self.values["q_msb"], 4.974, delta=0.05)

    def test_mode_switch(self):
        # the differential load is the same in both modes; the common mode
        # sees Cp through the floating midpoint in dual-tank mode, all of it in
        # fallback (swapped modes would read 200 and 40)
        self.assertAlmostEqual(self.values["c_off_fallback_ff"], 200.0, delta=1.0)
        self.assertAlmostEqual(self.values["c_cm_dual_ff"], 40.0, delta=0.4)
        self.assertAlmostEqual(self.values["c_cm_fallback_ff"], 199.92, delta=1.0)

    def test_midpoint_bias(self):
        # 5 kohm at cpm reads 64.0 uS a side at 2 f0 in dual-tank mode; half or
        # twice the resistance reads 128 or 32, a swapped sign reads negative
        self.assertAlmostEqual(self.values["g_cm_dual_us"], 64.0, delta=0.7)

    def test_missing_bank_fails(self):
        with self.assertRaises(ngspice.Failure):
            run_bench(CASES / "no_such_bank.sp")


if __name__ == "__main__":
    unittest.main()

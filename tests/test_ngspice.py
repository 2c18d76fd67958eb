# ----------------------------------------------------------------------------
# test_ngspice.py      Solver choice of the deck runner
# ----------------------------------------------------------------------------
import unittest

import ngspice

TRAN = """* tran deck
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.control
tran 1p 1n
meas tran vb find v(b) at=1n
.endc
.end
"""


def solver_lines(text):
    return [line for line in text.splitlines() if "klu" in line.lower()]


class Solver(unittest.TestCase):
    def test_transient_gets_klu_after_the_title(self):
        lines = ngspice.with_solver(TRAN).splitlines()
        self.assertEqual(lines[:2], ["* tran deck", ".option klu"])
        self.assertEqual(lines[2:], TRAN.splitlines()[1:])

    def test_noise_keeps_sparse(self):
        noise = TRAN.replace("tran 1p 1n", "tran 1p 1n\nnoise v(b) V1 dec 10 1k 1g")
        self.assertEqual(ngspice.with_solver(noise), noise)
        dot_card = TRAN.replace(".control", ".noise v(b) V1 dec 10 1k 1g\n.control")
        self.assertEqual(ngspice.with_solver(dot_card), dot_card)

    def test_operating_point_ac_and_dc_get_klu(self):
        for analysis in ("op", "ac lin 1 1e6 1e6", "dc V1 0 1 0.1"):
            deck = TRAN.replace("tran 1p 1n", analysis).replace("meas tran vb find v(b) at=1n", "print v(b)")
            self.assertEqual(solver_lines(ngspice.with_solver(deck)), [".option klu"])

    def test_other_analyses_keep_sparse(self):
        for analysis in ("pz b 0 a 0 vol pz", "tf v(b) V1", "sens v(b)"):
            deck = TRAN.replace("tran 1p 1n", analysis).replace("meas tran vb find v(b) at=1n", "")
            self.assertEqual(ngspice.with_solver(deck), deck)

    def test_transient_with_op_and_ac_gets_klu(self):
        deck = TRAN.replace("tran 1p 1n", "op\nac lin 1 1e6 1e6\ntran 1p 1n")
        self.assertEqual(len(solver_lines(ngspice.with_solver(deck))), 1)

    def test_noise_vectors_that_run_nothing(self):
        deck = TRAN.replace(".endc", "setplot noise1\nwrdata noise_on.txt onoise_spectrum\n.endc")
        self.assertEqual(solver_lines(ngspice.with_solver(deck)), [".option klu"])

    def test_existing_klu_is_not_doubled(self):
        deck = TRAN.replace(".control", ".option method=trap klu\n.control")
        self.assertEqual(ngspice.with_solver(deck), deck)

    def test_title_and_element_names_are_not_analyses(self):
        deck = TRAN.replace("* tran deck", "noise of an ac deck").replace("C1 b 0 1p", "C1 b 0 1p\nDc b 0 dmod")
        self.assertEqual(ngspice.analyses(deck), {"tran"})
        self.assertEqual(solver_lines(ngspice.with_solver(deck)), [".option klu"])

    def test_deck_without_analysis_is_left_alone(self):
        deck = "* empty\nV1 a 0 1\n.end\n"
        self.assertEqual(ngspice.analyses(deck), set())
        self.assertEqual(ngspice.with_solver(deck), deck)


if __name__ == "__main__":
    unittest.main()

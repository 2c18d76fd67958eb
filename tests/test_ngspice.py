# ----------------------------------------------------------------------------
# test_ngspice.py      Solver choice and saved vectors of the deck runner
# ----------------------------------------------------------------------------
import tempfile
import types
import unittest
from pathlib import Path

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


def save_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith("save")]


class Saves(unittest.TestCase):
    def test_transient_saves_what_its_measures_read(self):
        lines = ngspice.with_saves(TRAN).splitlines()
        at = lines.index(".control")
        self.assertEqual(lines[at + 1], "save v(b)")
        self.assertEqual(lines[:at + 1] + lines[at + 2:], TRAN.splitlines())

    def test_every_kind_of_vector_once_in_order(self):
        deck = TRAN.replace("meas tran vb find v(b) at=1n",
                            "let d = v(b) - v(xv.g1)\nmeas tran ib max i(Vm)\nlet pair = @m.x1.m1[id] + @m.x1.m2[id]\n"
                            "meas tran vab find v(a,b) at=1n\nwrdata out.txt mag(V(B)+v(c))/2")
        self.assertEqual(save_lines(ngspice.with_saves(deck)),
                         ["save v(b) v(xv.g1) i(Vm) @m.x1.m1[id] @m.x1.m2[id] v(a) v(c)"])

    def test_words_that_end_in_v_or_i_are_not_vectors(self):
        deck = TRAN.replace("meas tran vb find v(b) at=1n", "let w = 2*pi*5/(tb-ta)\nlet s = deriv(v(b))")
        self.assertEqual(save_lines(ngspice.with_saves(deck)), ["save v(b)"])

    def test_decks_left_alone(self):
        cases = {
            "saves already": TRAN.replace("tran 1p 1n", "save v(b)\ntran 1p 1n"),
            "dot save": TRAN.replace(".control", ".save v(b)\n.control"),
            "noise run": TRAN.replace("tran 1p 1n", "tran 1p 1n\nnoise v(b) V1 dec 10 1k 1g"),
            "raw file": TRAN.replace(".endc", "write out.raw\n.endc"),
            "prints all": TRAN.replace(".endc", "print all\n.endc"),
            "no control block": "* dot cards\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n",
            "nothing read": TRAN.replace("meas tran vb find v(b) at=1n", "echo done"),
        }
        for what, deck in cases.items():
            with self.subTest(what):
                self.assertEqual(ngspice.with_saves(deck), deck)

    def test_saved_run_reads_the_same_and_a_vector_left_out_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = types.SimpleNamespace(folder=Path(folder))
            # a 1 V step into 1 kohm and 1 pF reads 1 - 1/e after 1 ns
            deck = TRAN.replace("V1 a 0 1", "V1 a 0 PWL(0 0 1p 1)").replace("tran 1p 1n", "tran 1p 1n 0 1p")
            _, saved = ngspice.simulate(corner, "saved", deck, minutes=1, expect=["vb"])
            self.assertIn("save v(b)", (Path(folder) / "saved.sp").read_text())
            plain = deck.replace(".control", ".control\nsave all")
            _, whole = ngspice.simulate(corner, "whole", plain, minutes=1, expect=["vb"])
            self.assertEqual(saved["vb"], whole["vb"])
            self.assertAlmostEqual(saved["vb"], 1 - 2.718281828 ** -1, places=2)
            # a measure of a vector that no save line names
            missed = deck.replace(".control", ".control\nsave v(a)")
            with self.assertRaises(ngspice.Failure):
                ngspice.simulate(corner, "missed", missed, minutes=1, expect=["vb"])


if __name__ == "__main__":
    unittest.main()

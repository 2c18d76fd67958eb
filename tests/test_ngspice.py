# ----------------------------------------------------------------------------
# test_ngspice.py      Solver choice, saved vectors, cells and stored results of the deck runner
# ----------------------------------------------------------------------------
import os
import tempfile
import threading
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


NETLIST = """* cells
.param wide=2
.subckt top a b vdd vss
Xm a mid vdd vss middle w=1
Xl mid
+ b vdd vss leaf params: k=2
.ends
.subckt middle a b vdd vss w=1
R1 a b 1k
.ends
.subckt leaf a b vdd vss k=1
R1 a b 2k
.ends
.subckt spare a b
R1 a b 3k
.ends
.subckt leaf a b vdd vss k=1
R1 a b 4k
.ends
"""


class Cells(unittest.TestCase):
    def test_instance_cell_before_parameters(self):
        self.assertEqual(ngspice.instance_cell("Xa n1 n2 Cell w=2 l=1"), "cell")
        self.assertEqual(ngspice.instance_cell("xa n1 n2 cell params: w=2"), "cell")
        self.assertIsNone(ngspice.instance_cell("R1 a b 1k"))
        self.assertIsNone(ngspice.instance_cell("Xa"))

    def test_cells_reached_every_definition_kept_in_order(self):
        text = ngspice.cells_for(NETLIST, {"top"})
        self.assertIn(".param wide=2", text)
        for kept in ("middle", "leaf a b vdd vss k=1\nR1 a b 2k", "leaf a b vdd vss k=1\nR1 a b 4k"):
            self.assertIn(kept, text)
        self.assertNotIn("spare", text)
        self.assertLess(text.index("2k"), text.index("4k"))
        self.assertEqual(ngspice.cells_for(NETLIST, {"spare"}).count(".subckt"), 1)
        # netlists that differ only in their comments give the same cells
        self.assertNotIn("* cells", text)
        self.assertEqual(ngspice.cells_for("* The cells of bench loop\n" + NETLIST, {"top"}), text)
        self.assertNotIn(".subckt", ngspice.cells_for(NETLIST, {"kit_device"}))

    def test_control_block_names_no_cell(self):
        deck = "* t\nXa 1 0 vdd 0 top\n.control\nxb 1 2 spare\n.endc\n"
        self.assertEqual(ngspice.used_cells(deck), {"top"})

    def test_unclosed_or_nested_cell_fails(self):
        for garbled in (".subckt a x\nR1 x 0 1\n", ".subckt a x\n.subckt b y\n.ends\n.ends\n", ".ends\n"):
            with self.assertRaises(ngspice.Failure):
                ngspice.cells_for(garbled, {"a"})

    def test_include_and_library_lines(self):
        base = Path("/base")
        self.assertEqual(ngspice.include_path('.include "x/a.sp"', base), Path("/base/x/a.sp"))
        self.assertEqual(ngspice.include_path(".lib /kit/models.lib tt", base), Path("/kit/models.lib"))
        self.assertIsNone(ngspice.include_path(".lib tt", base))
        self.assertIsNone(ngspice.include_path("R1 a b 1k", base))

    def test_outputs_by_wrdata_alone(self):
        deck = TRAN.replace(".endc", "wrdata wave.txt v(b)\n.endc")
        self.assertEqual(ngspice.outputs(deck), ["wave.txt"])
        self.assertIsNone(ngspice.outputs(deck.replace("wrdata wave.txt", "write wave.raw")))
        self.assertIsNone(ngspice.outputs(deck.replace(".endc", "print v(b) > b.txt\n.endc")))


DECK = """* stored deck
.include "{header}"
.include "{netlist}"
V1 a 0 PWL(0 0 1p 1)
Xt a b 0 0 top
C1 b 0 1p
.control
tran 1p 1n 0 1p
meas tran vb find v(b) at=1n
wrdata wave.txt v(b)
.endc
.end
"""


class Stored(unittest.TestCase):
    def setUp(self):
        self.base = Path(tempfile.mkdtemp())
        self.saved = (ngspice.STORE, os.environ.get("SIGNOFF_DIR"))
        ngspice.STORE = self.base / "store"
        os.environ["SIGNOFF_DIR"] = str(self.base)

    def tearDown(self):
        ngspice.STORE = self.saved[0]
        if self.saved[1] is None:
            os.environ.pop("SIGNOFF_DIR")
        else:
            os.environ["SIGNOFF_DIR"] = self.saved[1]

    def corner(self, folder, netlist=NETLIST):
        path = self.base / folder
        path.mkdir()
        (path / "header.spice").write_text("* header\n.param scale=1\n")
        (path / "cells.spice").write_text(netlist)
        return types.SimpleNamespace(folder=path, header=path / "header.spice", netlist=path / "cells.spice")

    def run_in(self, corner, name="deck", text=DECK):
        deck = text.format(header=corner.header, netlist=corner.netlist)
        return ngspice.simulate(corner, name, deck, minutes=1, expect=["vb"])[1]

    def ledger(self, corner):
        return (corner.folder / "ngspice_cpu.txt").read_text().splitlines()

    def test_same_deck_in_another_folder_is_stored(self):
        first, second = self.corner("a"), self.corner("b")
        ran = self.run_in(first)
        # 1 V into 1 pF through the leaf's 2 kohm and the middle's 1 kohm: 1 - exp(-1/3) after 1 ns
        self.assertAlmostEqual(ran["vb"], 1 - 2.718281828 ** (-1 / 3), places=2)
        self.assertNotIn("spare", (first.folder / "deck.cells.spice").read_text())
        stored = self.run_in(second, "other")
        self.assertEqual(stored["vb"], ran["vb"])
        self.assertEqual(stored["ngspice_cpu_s"], 0.0)
        self.assertIn("stored", self.ledger(second)[0])
        self.assertEqual((second.folder / "wave.txt").read_text(), (first.folder / "wave.txt").read_text())
        self.assertTrue((second.folder / "other.log").is_file())

    def test_netlist_of_another_bench_is_stored(self):
        self.run_in(self.corner("a", "* The cells of bench model\n" + NETLIST))
        other = self.corner("b", "* The cells of bench loop\n" + NETLIST)
        self.run_in(other)
        self.assertIn("stored", self.ledger(other)[0])

    def test_copy_of_the_project_is_stored(self):
        # a header that includes a file by the path of another copy keys alike
        for folder in ("a", "b"):
            kit = self.base / f"kit_{folder}.sp"
            kit.write_text("* kit\n.param lib=1\n")
            corner = self.corner(folder)
            corner.header.write_text(f'* header\n.include "{kit}"\n')
            self.run_in(corner)
        self.assertIn("stored", self.ledger(corner)[0])

    def test_unused_cell_changed_is_stored_used_cell_changed_runs(self):
        self.run_in(self.corner("a"))
        spare = self.corner("b", NETLIST.replace("3k", "30k"))
        self.run_in(spare)
        self.assertIn("stored", self.ledger(spare)[0])
        used = self.corner("c", NETLIST.replace("R1 a b 1k", "R1 a b 10k"))
        changed = self.run_in(used)
        self.assertNotIn("stored", self.ledger(used)[0])
        self.assertAlmostEqual(changed["vb"], 1 - 2.718281828 ** (-1 / 12), places=2)

    def test_header_changed_runs(self):
        self.run_in(self.corner("a"))
        other = self.corner("b")
        other.header.write_text("* header\n.param scale=2\n")
        self.run_in(other)
        self.assertNotIn("stored", self.ledger(other)[0])

    def test_damaged_entry_runs_again(self):
        self.run_in(self.corner("a"))
        for log in ngspice.STORE.glob("*/log"):
            log.write_text("vb = 5\n")
        again = self.corner("b")
        self.assertLess(self.run_in(again)["vb"], 1)
        self.assertNotIn("stored", self.ledger(again)[0])

    def test_failed_run_is_not_stored(self):
        broken = DECK.replace("meas tran vb find v(b) at=1n", "meas tran vb find v(nowhere) at=1n")
        for folder in ("a", "b"):
            with self.assertRaises(ngspice.Failure):
                self.run_in(self.corner(folder), text=broken)
        self.assertEqual(list(ngspice.STORE.glob("*/manifest.json")), [])

    def test_same_deck_side_by_side_runs_once(self):
        corners = [self.corner(name) for name in ("a", "b", "c")]
        threads = [threading.Thread(target=self.run_in, args=(corner,)) for corner in corners]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        marks = ["stored" in self.ledger(corner)[0] for corner in corners]
        self.assertEqual(marks.count(False), 1)


class CpuLimit(unittest.TestCase):
    def test_run_past_its_cpu_minutes_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = types.SimpleNamespace(folder=Path(folder))
            # about 20 CPU-seconds of transient against a limit of 1 second
            long = TRAN.replace("tran 1p 1n", "tran 1f 100n 0 1f")
            with self.assertRaises(ngspice.Failure) as caught:
                ngspice.simulate(corner, "long", long, minutes=1 / 60, expect=["vb"])
            self.assertIn("CPU-minutes", str(caught.exception))
            # the same limit passes a short run
            ngspice.simulate(corner, "short", TRAN, minutes=1 / 60, expect=["vb"])


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_trim.py    unit tests of the trim search
# ----------------------------------------------------------------------------
import os
import shutil
import tempfile
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

HEADER = """* tt temp=90 vdd=3.6
.lib /kit/cornerMOShv.lib mos_tt
.temp 90
.param vdd=3.6
.param vddd=1.32
"""


class Search(unittest.TestCase):

    def test_lower_neighbour_nearer(self):
        # 13 gives 47.9 mA, 14 gives 48.5 mA
        code, known = trim.search(lambda code: 40.1 + 0.6 * code)
        self.assertEqual(code, 13)
        self.assertLessEqual(len(known), 7)

    def test_upper_neighbour_nearer(self):
        # 13 gives 47.6 mA, 14 gives 48.2 mA
        code, _ = trim.search(lambda code: 39.8 + 0.6 * code)
        self.assertEqual(code, 14)

    def test_per_channel_target_is_wrong_answer(self):
        # a search on one channel's 24 mA would land far from the 48 mA code
        code, _ = trim.search(lambda code: 40.1 + 0.6 * code, target=24.0)
        self.assertNotEqual(code, 13)

    def test_ends_of_range(self):
        self.assertEqual(trim.search(lambda code: 50 + code)[0], 0)
        self.assertEqual(trim.search(lambda code: 10 + code)[0], 31)

    def test_nearest_code_in_few_readings(self):
        # set network with steps of 1.0 to 1.6 % and the target anywhere
        steps = [0.010 + 0.006 * ((7 * code) % 11) / 10 for code in range(31)]
        for start_ma in [38.0 + 0.37 * k for k in range(50)]:
            table = [start_ma]
            for growth in steps:
                table.append(table[-1] * (1 + growth))
            code, known = trim.search(lambda code: table[code])
            nearest = min(range(32), key=lambda c: (abs(table[c] - 48.0), c))
            self.assertEqual(code, nearest, f"from {start_ma} mA")
            self.assertLessEqual(len(known), 5, f"from {start_ma} mA")

    def test_typical_part_takes_three_readings(self):
        # 47.0 mA at mid code, 1.3 % a step
        _, known = trim.search(lambda code: 47.0 * 1.013 ** (code - 16))
        self.assertLessEqual(len(known), 3)

    def test_falling_current_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.search(lambda code: 60 - 0.6 * code)


class Decks(unittest.TestCase):

    def test_retarget(self):
        text = trim.retarget(HEADER, 27, 3.3)
        self.assertIn(".temp 27\n", text)
        self.assertIn(".param vdd=3.3\n", text)
        self.assertIn(".param vddd=1.32\n", text)
        self.assertNotIn(".temp 90", text)

    def test_retarget_without_temp_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.retarget(HEADER.replace(".temp 90\n", ""), 27, 3.3)

    def test_parse_currents(self):
        output = "x\nchannel1_0 = 2.4e+01\nchannel2_0 = 2.39e+01\nchannel1_1 = 24.1\nchannel2_1 = 24.2\n"
        self.assertEqual(trim.parse_currents(output, 2), [(24.0, 23.9), (24.1, 24.2)])

    def test_parse_garbled_fails(self):
        with open(os.path.join(CASES, "garbled_trim_output.txt")) as handle:
            output = handle.read()
        with self.assertRaises(trim.TrimError):
            trim.parse_currents(output, 1)

    def test_parse_missing_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_currents("channel1_0 = 24.0\n", 1)

    def test_main_without_environment_fails(self):
        saved = {key: os.environ.pop(key) for key in list(os.environ) if key.startswith("SIGNOFF_")}
        try:
            self.assertNotEqual(trim.main(), 0)
        finally:
            os.environ.update(saved)


class SharedSearch(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.header = os.path.join(self.root, "header.spice")
        self.netlist = os.path.join(self.root, "cells.spice")
        for path, text in ((self.header, HEADER), (self.netlist, "* cells\n")):
            with open(path, "w") as handle:
                handle.write(text)
        self.readings = []

    def tearDown(self):
        shutil.rmtree(self.root)

    def evaluate(self, code):
        self.readings.append(code)
        return 40.1 + 0.6 * code

    def point(self, name):
        folder = os.path.join(self.root, name)
        os.makedirs(folder, exist_ok=True)
        return folder

    def test_second_point_reads_the_first_search(self):
        first = trim.shared_search(self.point("tt_temp_90"), self.header, self.netlist, self.evaluate)
        count = len(self.readings)
        second = trim.shared_search(self.point("tt_temp_-20"), self.header, self.netlist, self.evaluate)
        self.assertEqual(first, second)
        self.assertEqual(first[0], 13)
        self.assertEqual(len(self.readings), count)

    def test_title_line_does_not_count(self):
        first = trim.search_key(self.header, self.netlist)
        with open(self.header, "w") as handle:
            handle.write(HEADER.replace("* tt temp=90 vdd=3.6", "* tt temp=-20 vdd=3.0"))
        self.assertEqual(trim.search_key(self.header, self.netlist), first)

    def test_other_netlist_searches_again(self):
        trim.shared_search(self.point("a"), self.header, self.netlist, self.evaluate)
        count = len(self.readings)
        with open(self.netlist, "a") as handle:
            handle.write("* patched\n")
        trim.shared_search(self.point("b"), self.header, self.netlist, self.evaluate)
        self.assertGreater(len(self.readings), count)

    def test_garbled_record_fails(self):
        key = trim.search_key(self.header, self.netlist)
        with open(os.path.join(self.root, f".trim_search_{key}.json"), "w") as handle:
            handle.write("{not json")
        with self.assertRaises(trim.TrimError):
            trim.shared_search(self.point("a"), self.header, self.netlist, self.evaluate)

    def test_record_with_unread_code_fails(self):
        key = trim.search_key(self.header, self.netlist)
        with open(os.path.join(self.root, f".trim_search_{key}.json"), "w") as handle:
            handle.write('{"code": 5, "known": {"16": 49.7}}')
        with self.assertRaises(trim.TrimError):
            trim.shared_search(self.point("a"), self.header, self.netlist, self.evaluate)


class SweepDeck(unittest.TestCase):

    def test_guessed_pin_is_an_operating_point(self):
        deck = trim.channel_deck("h.spice", "n.spice", 16, [1.5])
        self.assertIn("\nop\n", deck)
        self.assertNotIn("dc vpath", deck)
        self.assertIn("\nlet current1 = i(vmeter1) * 1000\n", deck)

    def test_pins_read_from_one_sweep_from_the_guess(self):
        deck = trim.channel_deck("h.spice", "n.spice", 16, [3.6, 0.7])
        self.assertNotIn("\nop\n", deck)
        self.assertEqual(deck.count("dc vpath"), 1)
        self.assertIn("\ndc vpath 0 13.5 1\n", deck)
        lines = deck.splitlines()
        first = lines.index('echo "channel1_0 = $&current1"')
        second = lines.index('echo "channel1_1 = $&current1"')
        self.assertEqual(lines[first - 2], "let current1 = i(vmeter1)[13] * 1000")
        self.assertEqual(lines[second - 2], "let current1 = i(vmeter1)[3] * 1000")

    def test_path_down_first_then_up(self):
        path, steps = trim.pin_path([3.6, 0.7, 1.5])
        self.assertEqual(path[0], 1.5)
        self.assertEqual(steps, [13, 3, 0])
        self.assertEqual(path[3], 0.7)
        self.assertEqual(path[13], 3.6)
        self.assertEqual(len(path), 14)
        for before, after in zip(path, path[1:]):
            self.assertLessEqual(abs(after - before), trim.PIN_STEP + 1e-9)
        self.assertTrue(all(later < earlier for earlier, later in zip(path[:3], path[1:4])))
        self.assertTrue(all(later > earlier for earlier, later in zip(path[3:], path[4:])))

    def test_source_steps_on_whole_numbers(self):
        lines = trim.path_source([1.5, 1.2, 0.9])
        self.assertEqual(lines[0], "Vpath   path 0 0")
        self.assertEqual(lines[1], "Bled    led 0 V = pwl(v(path), 0, 1.5, 1, 1.2, 2, 0.9)")

    def test_one_point_is_a_plain_source(self):
        self.assertEqual(trim.path_source([1.5]), ["Vled    led 0 1.5"])
        deck = trim.channel_deck("h.spice", "n.spice", 16, [1.5])
        self.assertNotIn("pwl", deck)

    def test_bad_step_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.pin_path([0.7], step=0)

    def test_equal_pins_fail(self):
        with self.assertRaises(trim.TrimError):
            trim.channel_deck("h.spice", "n.spice", 16, [1.5, 1.5])


if __name__ == "__main__":
    unittest.main()

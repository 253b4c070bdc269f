# ---------------------------------------------------------------------------
# test_edge.py
# Driver edge: file, shape, decks and Liberty
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import tomllib
import unittest

from thoxchar import edge
from thoxchar.errors import CharacteriserError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "edge")
sys.path.insert(0, os.path.join(ROOT, "char"))

import take_edge  # noqa: E402


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class FileTest(unittest.TestCase):
    def test_committed_edge(self):
        times, shares = edge.read_edge()
        self.assertEqual((shares[0], shares[-1]), (0.0, 1.0))
        self.assertAlmostEqual(edge.crossing(times, shares, 0.8) - edge.crossing(times, shares, 0.2), 1.0, places=3)

    def test_straight_ramp_is_accepted(self):
        times, shares = edge.read_edge(os.path.join(CASES, "straight.toml"))
        self.assertEqual(len(times), 5)

    def test_not_centred_fails(self):
        with self.assertRaisesRegex(CharacteriserError, "cross 50% at time 0"):
            edge.read_edge(os.path.join(CASES, "not_centred.toml"))

    def test_missing_and_garbled(self):
        with self.assertRaisesRegex(CharacteriserError, "cannot read"):
            edge.read_edge(os.path.join(CASES, "absent.toml"))
        for text in ('time = [0, 1\n', 'time = [-1, 0, 1]\n', 'time = [-1, 0, 1]\nshare = [0, "half", 1]\n'):
            path = written(text)
            try:
                with self.assertRaisesRegex(CharacteriserError, "garbled"):
                    edge.read_edge(path)
            finally:
                os.unlink(path)

    def test_shares_and_times_must_rise(self):
        for text, message in (("time = [-1, 0, 0, 1]\nshare = [0, 0.4, 0.5, 1]\n", "time must rise"),
                              ("time = [-1, 0, 1]\nshare = [0, 0.6, 0.5]\n", "share must rise"),
                              ("time = [-1, 1]\nshare = [0, 1]\n", "three points")):
            path = written(text)
            try:
                with self.assertRaisesRegex(CharacteriserError, message):
                    edge.read_edge(path)
            finally:
                os.unlink(path)


class ShapeTest(unittest.TestCase):
    def test_share_at_the_thresholds(self):
        for share in (0.2, 0.5, 0.8):
            time = edge.crossing(edge.TIMES, edge.SHARES, share)
            self.assertAlmostEqual(edge.share_at(2.0 + time * 0.3, 2.0, 0.3), share, places=9)

    def test_rails_outside_the_edge(self):
        self.assertEqual(edge.share_at(2.0 - edge.lead(0.3) - 1e-6, 2.0, 0.3), 0.0)
        self.assertEqual(edge.share_at(2.0 + edge.tail(0.3) + 1e-6, 2.0, 0.3), 1.0)

    def test_points_in_both_senses(self):
        rising = edge.edge_points(1.0, 0.1, 0.0, 3.3)
        falling = edge.edge_points(1.0, 0.1, 3.3, 0.0)
        self.assertEqual((rising[0][1], rising[-1][1]), (0.0, 3.3))
        self.assertEqual((falling[0][1], falling[-1][1]), (3.3, 0.0))
        self.assertEqual([time for time, _ in rising], [time for time, _ in falling])
        self.assertAlmostEqual(rising[0][0], 1.0 - edge.lead(0.1))

    def test_alter_lines(self):
        lines = edge.alter_lines("vclk", "2e-9 + value", 0.1, 0.0, 3.3)
        self.assertEqual(len(lines), len(edge.TIMES) + 1)
        self.assertTrue(lines[0].startswith("let edge0 = 2e-9 + value - "))
        self.assertTrue(lines[-1].startswith("alter @vclk[pwl] = [ 0 0 $&edge0 0 "))
        self.assertTrue(lines[-1].endswith(f"$&edge{len(edge.TIMES) - 1} 3.3 ]"))

    def test_liberty_rows_follow_the_slew(self):
        lines = edge.liberty_lines([0.1, 1.0])
        rows = [line for line in lines if line.strip().startswith('"0,')]
        self.assertEqual(len(rows), 2)
        short = [float(value) for value in rows[0].strip().strip('",\\ ').split(",")]
        long = [float(value) for value in rows[1].strip().strip('",\\ ').split(",")]
        for first, second in zip(short, long):
            self.assertAlmostEqual(second, 10 * first, places=4)

    def test_signoff_uses_the_same_edge(self):
        with open(os.path.join(ROOT, "signoff", "thoxgrid.toml"), "rb") as handle:
            waveform = tomllib.load(handle)["models"]["waveform"]
        self.assertEqual(len(waveform), len(edge.TIMES))
        for (time, share), (expected_time, expected_share) in zip(waveform, edge.signoff_points()):
            self.assertAlmostEqual(time, expected_time, places=4)
            self.assertAlmostEqual(share, expected_share, places=9)

    def test_signoff_points_start_at_zero(self):
        points = edge.signoff_points()
        self.assertEqual(points[0], [0.0, 0.0])
        self.assertAlmostEqual(points[-1][0], edge.SPAN, places=3)


class TakeTest(unittest.TestCase):
    def test_straight_ramp_by_hand(self):
        # A straight ramp from 0 at 0 ns to VDD at 1 ns takes 0.6 ns from 20% to 80%.
        values = {}
        for index, share in enumerate(take_edge.SHARES):
            values[f"r{index}"] = share
            values[f"f{index}"] = share
        times = take_edge.shape(values)
        for share, time in zip(take_edge.SHARES, times):
            self.assertAlmostEqual(time, (share - 0.5) / 0.6, places=9)

    def test_committed_edge_is_the_one_taken(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "edge.toml")
            self.assertEqual(take_edge.main(["--output", output]), 0)
            with open(output) as taken, open(edge.EDGE_FILE) as committed:
                self.assertEqual(taken.read(), committed.read())

    def test_output_that_turns_back_fails(self):
        values = {f"r{index}": share for index, share in enumerate(take_edge.SHARES)}
        values.update({f"f{index}": share for index, share in enumerate(take_edge.SHARES)})
        values["f3"] = values["f2"]
        with self.assertRaisesRegex(CharacteriserError, "falling output of thx_inv_1 is not monotonic"):
            take_edge.shape(values)


if __name__ == "__main__":
    unittest.main()

import tempfile
import unittest
from pathlib import Path

import numpy

from sumac import macro_figures, macro_program

SUPPLY = 1.8
CASES = Path(__file__).parent / "cases"


def waveforms(delay_ns=3.0, word_of=lambda access: access.data, start=None):
    """Q15..Q0 as the macro would drive them: each read's word from delay_ns after its edge."""
    time = numpy.arange(0.0, macro_program.standby_window_ns(start)[1], 0.05) * 1e-9
    columns = {f"q{bit}": numpy.zeros_like(time) for bit in range(macro_program.BITS)}
    for access in macro_program.reads(start):
        start = (macro_program.edge_ns(access.cycle) + delay_ns) * 1e-9
        for bit in range(macro_program.BITS):
            columns[f"q{bit}"][time >= start] = SUPPLY * ((word_of(access) >> bit) & 1)
    return {"time": time} | columns


def write_table(folder, table):
    names = list(table)
    path = Path(folder) / macro_figures.TABLE
    rows = numpy.array([table[name] for name in names]).T
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    numpy.savetxt(path, rows, header=header, comments="")
    return path


class BitErrors(unittest.TestCase):
    def count(self, table, start=None):
        with tempfile.TemporaryDirectory() as folder:
            return macro_figures.bit_errors(macro_figures.read_table(write_table(folder, table)), SUPPLY, start)

    def test_clean_run_has_no_errors(self):
        self.assertEqual(self.count(waveforms()), 0)

    def test_moved_program_read_at_its_own_strobes(self):
        early = macro_program.start_cycles()[1]
        self.assertEqual(self.count(waveforms(start=early), early), 0)
        with self.assertRaises(macro_figures.BadTable):
            self.count(waveforms(start=early))
        self.assertGreater(self.count(waveforms(), early), 0)

    def test_one_flipped_bit(self):
        target = macro_program.reads()[5]
        table = waveforms(word_of=lambda access: access.data ^ (1 << 3) if access == target else access.data)
        self.assertEqual(self.count(table), 1)

    def test_data_after_the_strobe_is_late(self):
        # Data arriving after the next edge is the previous read's word at the strobe.
        late = self.count(waveforms(delay_ns=macro_program.PERIOD_NS + 1.0))
        self.assertGreater(late, 16 * 16)

    def test_swapped_bit_order(self):
        table = waveforms()
        table["q0"], table["q15"] = table["q15"], table["q0"].copy()
        self.assertEqual(self.count(table), 2 * len(macro_program.reads()))

    def test_inverted_data(self):
        table = waveforms(word_of=lambda access: macro_program.inverse(access.data))
        self.assertEqual(self.count(table), macro_program.BITS * len(macro_program.reads()))

    def test_mid_level_counts_as_error(self):
        table = waveforms()
        table["q7"] = numpy.full_like(table["q7"], SUPPLY / 2)
        self.assertEqual(self.count(table), len(macro_program.reads()))

    def test_missing_column_fails(self):
        table = waveforms()
        del table["q9"]
        with self.assertRaises(macro_figures.BadTable):
            self.count(table)

    def test_garbled_table_fails(self):
        with self.assertRaises(macro_figures.BadTable):
            macro_figures.read_table(CASES / "macro_dout_garbled.txt")

    def test_short_table_fails(self):
        table = {name: values[:1000] for name, values in waveforms().items()}
        with self.assertRaises(macro_figures.BadTable):
            self.count(table)


class Program(unittest.TestCase):
    def test_every_word_is_read_twice_with_both_patterns(self):
        reads = macro_program.reads()
        self.assertEqual(len(reads), 2 * macro_program.WORDS)
        for word in range(macro_program.WORDS):
            data = {access.data for access in reads if access.address == word}
            self.assertEqual(data, {macro_program.checkerboard(word), macro_program.inverse(macro_program.checkerboard(word))})

    def test_checkerboard_alternates_between_neighbours(self):
        self.assertEqual(macro_program.checkerboard(0) ^ macro_program.checkerboard(1), 0xFFFF)
        self.assertEqual(macro_program.checkerboard(0) & 0b11, 0b10)

    def test_reads_follow_their_writes(self):
        written = {}
        for access in sorted(macro_program.program(), key=lambda access: access.cycle):
            if access.write:
                written[access.address] = access.data
            else:
                self.assertEqual(written[access.address], access.data)

    def test_starts_follow_the_calibration_codes(self):
        self.assertEqual(macro_program.ready_cycles()[0], 12)
        self.assertEqual(macro_program.ready_cycles()[-1], 82)
        self.assertEqual(macro_program.latest_start(), 88)
        self.assertEqual(macro_program.start_cycles()[2] - macro_program.start_cycles()[1], macro_program.CODE_CYCLES)

    def test_moved_program_keeps_its_shape(self):
        late, early = macro_program.program(), macro_program.program(macro_program.start_cycles()[0])
        shift = macro_program.latest_start() - macro_program.start_cycles()[0]
        self.assertEqual([(access.cycle + shift, access.write, access.address, access.data) for access in early],
                         [(access.cycle, access.write, access.address, access.data) for access in late])
        late_window = macro_program.alternating_window_ns()
        early_window = macro_program.alternating_window_ns(macro_program.start_cycles()[0])
        self.assertAlmostEqual(late_window[0] - early_window[0], shift * macro_program.PERIOD_NS)
        self.assertAlmostEqual(late_window[1] - late_window[0], early_window[1] - early_window[0])

    def test_sources_keep_a_corner_at_every_earlier_start(self):
        # A source altered after READY must share the corner at which the next start's setup falls.
        for start in macro_program.start_cycles():
            for name, (node, points) in macro_program.waveforms(start).items():
                if name == "clk":
                    continue
                times = {time for time, level in points}
                for cycle in macro_program.start_cycles()[:-1]:
                    self.assertIn(macro_program.edge_ns(cycle) - macro_program.SETUP_NS, times, (start, name, cycle))

    def test_clock_of_a_moved_program_matches_until_it_stops(self):
        early = macro_program.start_cycles()[3]
        base = macro_program.waveforms()["clk"][1]
        moved = macro_program.waveforms(early)["clk"][1]
        stop = macro_program.edge_ns(macro_program.stop_cycle(early))
        self.assertEqual([point for point in base if point[0] < stop], [point for point in moved if point[0] < stop])
        self.assertTrue(all(level == 0 for time, level in moved if time > stop))

    def test_early_starts_alter_every_source(self):
        text = macro_program.early_starts()
        sources = len(macro_program.waveforms())
        self.assertEqual(text.count("  alter @v"), sources * (len(macro_program.start_cycles()) - 1))
        self.assertEqual(text.count("if ready_cycles eq "), text.count("\nend\n"))
        self.assertNotIn(f"let program_start = {macro_program.latest_start()}", text)

    def test_stimulus_is_current(self):
        committed = Path(__file__).parents[1] / "bench" / "macro_stimulus.spice"
        self.assertEqual(committed.read_text(), macro_program.stimulus())


if __name__ == "__main__":
    unittest.main()

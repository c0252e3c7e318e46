import tempfile
import unittest
from pathlib import Path

import numpy

from sumac import macro_figures, macro_program

SUPPLY = 1.8
CASES = Path(__file__).parent / "cases"


def waveforms(delay_ns=3.0, word_of=lambda access: access.data):
    """Q15..Q0 as the macro would drive them: each read's word from delay_ns after its edge."""
    time = numpy.arange(0.0, macro_program.standby_window_ns()[1], 0.05) * 1e-9
    columns = {f"q{bit}": numpy.zeros_like(time) for bit in range(macro_program.BITS)}
    for access in macro_program.reads():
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
    def count(self, table):
        with tempfile.TemporaryDirectory() as folder:
            return macro_figures.bit_errors(macro_figures.read_table(write_table(folder, table)), SUPPLY)

    def test_clean_run_has_no_errors(self):
        self.assertEqual(self.count(waveforms()), 0)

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

    def test_stimulus_is_current(self):
        committed = Path(__file__).parents[1] / "bench" / "macro_stimulus.spice"
        self.assertEqual(committed.read_text(), macro_program.stimulus())


if __name__ == "__main__":
    unittest.main()

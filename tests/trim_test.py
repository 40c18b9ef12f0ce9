"""Tests of scripts/trim.py on synthetic frames of known coefficients."""
import csv
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TRIM = os.path.join(HERE, "..", "scripts", "trim.py")
CASES = os.path.join(HERE, "cases", "trim")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import trim  # noqa: E402

VREF = 2.0
FULL_SCALE = 1.2
GAINS = [64, 32, 16, 8, 8, 4, 2, 1]
UPPER_PC = [0.2025, 0.405, 0.81, 1.08, 1.62, 3.24, 6.48, 12.0]
NOMINAL_SLOPES = [-gain / 12.0 for gain in GAINS]

# Unequal coefficients, every range off its nominal slope by a different amount
SLOPES = [slope * (1.0 + 0.004 * (index - 3.5)) for index, slope in enumerate(NOMINAL_SLOPES)]
OFFSETS = [VREF - 0.001 * (index + 1) for index in range(8)]


def linear_frames(slopes, offsets, fractions=(0.5, 0.9), repeats=1):
    return [{"range": index, "charge_pc": fraction * UPPER_PC[index],
             "out_v": offsets[index] + slopes[index] * fraction * UPPER_PC[index]}
            for index in range(8) for fraction in fractions for _ in range(repeats)]


def boundary_frames(slopes, offsets, errors=None, light=None):
    """Frames of both sides of every boundary. errors maps a boundary to the mismatch, as a fraction, that
    its range-b frame carries: that frame is made at Q (1 + m), so that Q_b / Q_b+1 - 1 = m after an exact trim."""
    errors = errors or {}
    frames = []
    for boundary in range(7):
        charge = UPPER_PC[boundary]
        for index, scale in ((boundary, 1.0 + errors.get(boundary, 0.0)), (boundary + 1, 1.0)):
            frame = {"boundary": boundary, "range": index, "charge_pc": charge,
                     "out_v": offsets[index] + slopes[index] * charge * scale}
            if light:
                frame["light"] = light
            frames.append(frame)
    return frames


def write(path, frames, columns=None):
    columns = columns or list(frames[0])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for frame in frames:
            writer.writerow([frame[column] if isinstance(frame[column], str) else repr(frame[column])
                             for column in columns])


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def run(*arguments):
    return subprocess.run([sys.executable, TRIM, *arguments], capture_output=True, text=True)


def table_of(slopes, offsets):
    return {index: (slopes[index], offsets[index]) for index in range(8)}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def fit_file(self, frames):
        write(self.path("records.csv"), frames)
        return trim.fit(trim.read_frames(self.path("records.csv")))

    def mismatch_file(self, table, frames):
        write(self.path("boundary.csv"), frames)
        return trim.mismatch(table, trim.boundary_pairs(self.path("boundary.csv")))

    def assertTable(self, table, slopes, offsets, slope_tolerance, offset_tolerance):
        self.assertEqual(sorted(table), list(range(8)))
        for index in range(8):
            self.assertLessEqual(abs(table[index][0] / slopes[index] - 1.0), slope_tolerance, f"range {index}")
            self.assertLessEqual(abs(table[index][1] - offsets[index]), offset_tolerance, f"range {index}")


class FitTest(Folder):
    def test_exact_recovery(self):
        self.assertTable(self.fit_file(linear_frames(SLOPES, OFFSETS)), SLOPES, OFFSETS, 1e-12, 1e-12)

    def test_exact_recovery_through_the_command(self):
        write(self.path("records.csv"), linear_frames(SLOPES, OFFSETS))
        result = run("fit", self.path("records.csv"), self.path("table.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.path("table.csv")) as handle:
            rows = list(csv.reader(handle))
        self.assertEqual(rows[0], ["range", "slope_v_per_pc", "offset_v"])
        self.assertEqual([row[0] for row in rows[1:]], [str(index) for index in range(8)])
        # The table carries ten significant digits
        self.assertTable(trim.read_table(self.path("table.csv")), SLOPES, OFFSETS, 1e-9, 1e-9)

    def test_unequal_coefficients_in_both_orders(self):
        for slopes, offsets in ((SLOPES, OFFSETS), (SLOPES[::-1], OFFSETS[::-1])):
            frames = linear_frames(slopes, offsets)
            self.assertTable(self.fit_file(frames), slopes, offsets, 1e-12, 1e-12)
            self.assertTable(self.fit_file(frames[::-1]), slopes, offsets, 1e-12, 1e-12)

    def test_seeded_noise(self):
        # Gaussian noise of 0.5 mV rms on n frames at each of the two charges. The least-squares errors
        # then have standard deviations sigma / sqrt(Sxx) for the slope and sigma sqrt(1/2n + qmean^2 / Sxx)
        # for the offset, with Sxx = n (0.4 Qupper)^2 / 2 and qmean = 0.7 Qupper. We allow five of them
        # for each of the sixteen coefficients.
        sigma = 0.5e-3
        repeats = 40
        frames = linear_frames(SLOPES, OFFSETS, repeats=repeats)
        generator = np.random.default_rng(12)
        for frame, noise in zip(frames, generator.normal(0.0, sigma, len(frames))):
            frame["out_v"] += float(noise)
        table = self.fit_file(frames)
        for index in range(8):
            spread = repeats * (0.4 * UPPER_PC[index]) ** 2 / 2.0
            mean = 0.7 * UPPER_PC[index]
            slope_tolerance = 5.0 * sigma / math.sqrt(spread)
            offset_tolerance = 5.0 * sigma * math.sqrt(1.0 / (2 * repeats) + mean ** 2 / spread)
            self.assertLess(slope_tolerance, 0.002 * abs(SLOPES[index]))
            self.assertLessEqual(abs(table[index][0] - SLOPES[index]), slope_tolerance, f"range {index}")
            self.assertLessEqual(abs(table[index][1] - OFFSETS[index]), offset_tolerance, f"range {index}")

    def test_dark_offset(self):
        # Every range carries an offset of the size of the float step's dark offset, 3.0 fC or 14.5 mV below
        # VREF at gain 64, at its own slope. The range-0 slope is the one that those two figures give.
        range_0_slope = -0.0145 / 0.0030
        slopes = [range_0_slope * gain / 64 for gain in GAINS]
        offsets = [VREF + 0.0030 * slope for slope in slopes]
        self.assertAlmostEqual(offsets[0], VREF - 0.0145, places=12)
        table = self.fit_file(linear_frames(slopes, offsets))
        self.assertTable(table, slopes, offsets, 1e-12, 1e-12)
        self.assertAlmostEqual(trim.trimmed_charge(table, 0, VREF - 0.0145), 0.0, places=12)
        self.assertAlmostEqual(trim.trimmed_charge(table, 0, offsets[0] + slopes[0] * 0.02), 0.02, places=12)

    def test_known_answer(self):
        # Slope -gain/12 V/pC and offset 2 V - (range + 1) mV, typed into the records
        table_path = self.path("table.csv")
        result = run("fit", os.path.join(CASES, "records.csv"), table_path)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(table_path) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[0], "range,slope_v_per_pc,offset_v")
        self.assertEqual(lines[1], "0,-5.333333333,1.999")
        self.assertEqual(lines[8], "7,-0.08333333333,1.992")
        table = trim.read_table(table_path)
        for index in range(8):
            self.assertAlmostEqual(table[index][0], -GAINS[index] / 12.0, places=9)
            self.assertAlmostEqual(table[index][1], 2.0 - 0.001 * (index + 1), places=9)

        charges_path = self.path("charges.csv")
        result = run("charge", table_path, os.path.join(CASES, "records.csv"), charges_path)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(charges_path) as handle:
            rows = list(csv.DictReader(handle))
        self.assertEqual(list(rows[0]), ["frame", "out_v", "range", "charge_pc", "charge_trimmed_pc"])
        self.assertEqual(rows[0]["frame"], "1")
        # Ten significant digits in the table and in the output
        for row in rows:
            self.assertLess(abs(float(row["charge_trimmed_pc"]) / float(row["charge_pc"]) - 1.0), 1e-8)


class MismatchTest(Folder):
    def test_exact_trim_gives_zero(self):
        worst = self.mismatch_file(table_of(SLOPES, OFFSETS), boundary_frames(SLOPES, OFFSETS))
        self.assertLess(worst[0], 1e-10)

    def test_worst_in_both_orders(self):
        table = table_of(SLOPES, OFFSETS)
        cases = [({2: 0.003, 5: 0.001}, (0.3, 2)), ({2: 0.001, 5: 0.003}, (0.3, 5)),
                 ({1: -0.004, 4: 0.0025}, (0.4, 1)), ({1: 0.0025, 4: -0.004}, (0.4, 4))]
        for errors, (value, boundary) in cases:
            worst = self.mismatch_file(table, boundary_frames(SLOPES, OFFSETS, errors))
            self.assertAlmostEqual(worst[0], value, places=9, msg=str(errors))
            self.assertEqual(worst[1:], (boundary, "steady"), str(errors))

    def test_worst_light_in_both_orders(self):
        table = table_of(SLOPES, OFFSETS)
        for steady, led, expected in (({2: 0.003}, {6: -0.0035}, (6, "led")),
                                      ({6: -0.0035}, {2: 0.003}, (6, "steady"))):
            frames = (boundary_frames(SLOPES, OFFSETS, steady, "steady")
                      + boundary_frames(SLOPES, OFFSETS, led, "led"))
            worst = self.mismatch_file(table, frames)
            self.assertAlmostEqual(worst[0], 0.35, places=9)
            self.assertEqual(worst[1:], expected)

    def test_known_answer(self):
        # Range 3 reads 1.08216 pC against 1.08 pC in range 4 at boundary 3: 0.2 %
        table_path = self.path("table.csv")
        self.assertEqual(run("fit", os.path.join(CASES, "records.csv"), table_path).returncode, 0)
        result = run("mismatch", table_path, os.path.join(CASES, "boundary.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 2)
        self.assertEqual(lines[0], "mismatch_pct = 0.2")
        self.assertNotIn("=", lines[1])
        self.assertIn("boundary 3", lines[1])
        self.assertIn("steady", lines[1])


class CompressionTest(Folder):
    """Block parameters whose compression moves between the trim point and a corner."""

    INTEGRATOR_PF = [1.5] * 4 + [12.0] * 4
    PGA_GAINS = [8, 4, 2, 1] * 2

    def output(self, index, charge, integrator_compression, pga_compression):
        # Levels in FS: y = x (1 - a x) at the integrator output and again at the PGA output
        level = charge / self.INTEGRATOR_PF[index] / FULL_SCALE
        level *= 1.0 - integrator_compression * level
        level *= self.PGA_GAINS[index]
        level *= 1.0 - pga_compression * level
        return VREF - FULL_SCALE * level

    def trim_frames(self):
        return [{"range": index, "charge_pc": fraction * UPPER_PC[index],
                 "out_v": self.output(index, fraction * UPPER_PC[index], 0.0, 0.0)}
                for index in range(8) for fraction in (0.5, 0.9)]

    def corner_frames(self, integrator_compression, pga_compression):
        return [{"boundary": boundary, "range": index, "charge_pc": UPPER_PC[boundary],
                 "out_v": self.output(index, UPPER_PC[boundary], integrator_compression, pga_compression)}
                for boundary in range(7) for index in (boundary, boundary + 1)]

    def corner_mismatch(self, integrator_compression, pga_compression):
        table = self.fit_file(self.trim_frames())
        return self.mismatch_file(table, self.corner_frames(integrator_compression, pga_compression))

    def test_pga_compression(self):
        # At every boundary but 3 the lower range's PGA output sits at 0.9 FS and the upper's at 0.45 FS.
        # With a = 1 %/FS they read 0.991 Q and 0.9955 Q, so |0.991 / 0.9955 - 1| = 0.45 / 99.55 = 0.452034 %.
        # At boundary 3 both sides sit at 0.6 FS and agree.
        worst = self.corner_mismatch(0.0, 0.01)
        self.assertAlmostEqual(worst[0], 100.0 * 0.45 / 99.55, places=9)
        self.assertGreater(worst[0], 0.4)
        self.assertNotEqual(worst[1], 3)

    def test_integrator_compression(self):
        # Only boundary 3 changes integrator gain. At 1.08 pC the integrator sits at 0.6 FS in range 3 and at
        # 0.075 FS in range 4, so with a = 1 %/FS |0.994 / 0.99925 - 1| = 0.525 / 99.925 = 0.525394 %.
        worst = self.corner_mismatch(0.01, 0.0)
        self.assertAlmostEqual(worst[0], 100.0 * 0.525 / 99.925, places=9)
        self.assertEqual(worst[1:], (3, "steady"))

    def test_through_the_commands(self):
        write(self.path("records.csv"), self.trim_frames())
        write(self.path("boundary.csv"), self.corner_frames(0.0, 0.01))
        self.assertEqual(run("fit", self.path("records.csv"), self.path("table.csv")).returncode, 0)
        result = run("mismatch", self.path("table.csv"), self.path("boundary.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[0], "mismatch_pct = 0.452034")


class BadInputTest(Folder):
    def records(self, edit=None, columns=None):
        frames = linear_frames(SLOPES, OFFSETS)
        if edit:
            edit(frames)
        write(self.path("records.csv"), frames, columns)
        return self.path("records.csv")

    def table(self, text=None):
        if text is None:
            text = "range,slope_v_per_pc,offset_v\n" + "".join(
                f"{index},{SLOPES[index]!r},{OFFSETS[index]!r}\n" for index in range(8))
        write_text(self.path("table.csv"), text)
        return self.path("table.csv")

    def boundary(self, edit=None, extra=None):
        frames = boundary_frames(SLOPES, OFFSETS, light="steady") + (extra or [])
        if edit:
            edit(frames)
        write(self.path("boundary.csv"), frames, ["boundary", "range", "charge_pc", "out_v", "light"])
        return self.path("boundary.csv")

    def assertFails(self, arguments, message, output=None):
        result = run(*arguments)
        self.assertNotEqual(result.returncode, 0, f"{arguments} passed")
        self.assertIn("error", result.stderr)
        self.assertIn(message, result.stderr)
        self.assertNotIn("=", result.stdout)
        if output:
            self.assertFalse(os.path.exists(output), f"{output} was written")
        self.assertEqual([name for name in os.listdir(self.folder.name) if name.endswith(".tmp")], [])

    def fit_fails(self, records, message):
        self.assertFails(["fit", records, self.path("out.csv")], message, self.path("out.csv"))

    def charge_fails(self, table, records, message):
        self.assertFails(["charge", table, records, self.path("out.csv")], message, self.path("out.csv"))

    def mismatch_fails(self, table, records, message):
        self.assertFails(["mismatch", table, records], message)

    def set_value(self, position, column, value):
        def edit(frames):
            frames[position][column] = value
        return edit

    # Fit

    def test_one_distinct_charge(self):
        self.fit_fails(self.records(self.set_value(11, "charge_pc", 0.5 * UPPER_PC[5])),
                       "range 5 has 1 distinct charge")

    def test_missing_range(self):
        self.fit_fails(self.records(lambda frames: frames.__delitem__(slice(12, 14))),
                       "range 6 has 0 distinct charge")

    def test_non_numeric_charge(self):
        self.fit_fails(self.records(self.set_value(3, "charge_pc", "0.36x")), "non-numeric charge_pc '0.36x'")

    def test_empty_field(self):
        self.fit_fails(self.records(self.set_value(3, "out_v", "")), "non-numeric out_v ''")

    def test_non_finite_field(self):
        self.fit_fails(self.records(self.set_value(3, "out_v", "nan")), "non-finite out_v 'nan'")

    def test_unknown_range(self):
        self.fit_fails(self.records(self.set_value(0, "range", 8)), "unknown range 8")
        self.fit_fails(self.records(self.set_value(0, "range", -1)), "unknown range -1")
        self.fit_fails(self.records(self.set_value(0, "range", "two")), "non-numeric range 'two'")
        self.fit_fails(self.records(self.set_value(0, "range", "0.5")), "non-integer range '0.5'")

    def test_missing_column(self):
        self.fit_fails(self.records(columns=["range", "charge_pc"]), "missing column out_v")

    def test_missing_file(self):
        self.fit_fails(self.path("absent.csv"), "no such file")

    def test_empty_file(self):
        write_text(self.path("empty.csv"), "")
        self.fit_fails(self.path("empty.csv"), "empty file")
        write_text(self.path("header.csv"), "range,charge_pc,out_v\n")
        self.fit_fails(self.path("header.csv"), "no records")

    def test_zero_slope(self):
        def flat(frames):
            frames[5]["out_v"] = frames[4]["out_v"]
        self.fit_fails(self.records(flat), "range 2: slope 0.0 is zero or not finite")

    def test_non_finite_slope(self):
        def steep(frames):
            frames[0].update(charge_pc=0.0, out_v=0.0)
            frames[1].update(charge_pc=1e-300, out_v=1e10)
        self.fit_fails(self.records(steep), "range 0: slope inf is zero or not finite")

    # Charge

    def test_table_without_a_range(self):
        text = "range,slope_v_per_pc,offset_v\n" + "".join(f"{index},-1.0,2.0\n" for index in range(7))
        self.charge_fails(self.table(text), self.records(), "no row for range 7")

    def test_table_zero_slope(self):
        text = "range,slope_v_per_pc,offset_v\n" + "".join(f"{index},{-index},2.0\n" for index in range(8))
        self.charge_fails(self.table(text), self.records(), "slope 0.0 is zero or not finite")

    def test_table_non_finite_slope(self):
        text = "range,slope_v_per_pc,offset_v\n" + "".join(f"{index},-inf,2.0\n" for index in range(8))
        self.charge_fails(self.table(text), self.records(), "non-finite slope_v_per_pc '-inf'")

    def test_table_range_twice(self):
        text = "range,slope_v_per_pc,offset_v\n" + "".join(f"{index % 7},-1.0,2.0\n" for index in range(8))
        self.charge_fails(self.table(text), self.records(), "range 0 given twice")

    def test_table_missing_column(self):
        text = "range,slope_v_per_pc\n" + "".join(f"{index},-1.0\n" for index in range(8))
        self.charge_fails(self.table(text), self.records(), "missing column offset_v")

    def test_charge_bad_records(self):
        self.charge_fails(self.table(), self.records(self.set_value(2, "range", 9)), "unknown range 9")
        self.charge_fails(self.table(), self.records(columns=["range", "charge_pc"]), "missing column out_v")
        self.charge_fails(self.path("absent.csv"), self.records(), "no such file")

    # Mismatch

    def test_boundary_without_a_side(self):
        def drop(frames):
            del frames[7]
        self.mismatch_fails(self.table(), self.boundary(drop), "boundary 3 lacks its range 4 frame with steady light")

    def test_boundary_missing(self):
        self.mismatch_fails(self.table(), self.boundary(lambda frames: frames.__delitem__(slice(12, 14))),
                            "boundary 6 lacks its range 6 frame")

    def test_light_without_a_side(self):
        led = boundary_frames(SLOPES, OFFSETS, light="led")
        del led[10]
        self.mismatch_fails(self.table(), self.boundary(extra=led), "boundary 5 lacks its range 5 frame with led light")

    def test_range_not_a_side(self):
        self.mismatch_fails(self.table(), self.boundary(self.set_value(4, "range", 5)),
                            "range 5 is not a side of boundary 2")

    def test_unknown_boundary(self):
        self.mismatch_fails(self.table(), self.boundary(self.set_value(12, "boundary", 7)), "unknown boundary 7")

    def test_unknown_light(self):
        self.mismatch_fails(self.table(), self.boundary(self.set_value(0, "light", "pulsed")), "unknown light 'pulsed'")

    def test_side_twice(self):
        self.mismatch_fails(self.table(), self.boundary(extra=[boundary_frames(SLOPES, OFFSETS, light="steady")[3]]),
                            "boundary 1 range 2 steady light given twice")

    def test_boundary_garbled(self):
        self.mismatch_fails(self.table(), self.boundary(self.set_value(6, "out_v", "1,2")), "non-numeric out_v")
        write_text(self.path("short.csv"), "boundary,range,out_v\n0,0,1.0\n")
        self.mismatch_fails(self.table(), self.path("short.csv"), "missing column charge_pc")
        write_text(self.path("empty.csv"), "")
        self.mismatch_fails(self.table(), self.path("empty.csv"), "empty file")
        self.mismatch_fails(self.table("range,slope_v_per_pc,offset_v\n"), self.boundary(), "no records")

    def test_zero_reading(self):
        self.mismatch_fails(self.table(), self.boundary(self.set_value(1, "out_v", OFFSETS[1])),
                            "range 1 reads zero charge")

    def test_usage(self):
        result = run("fit", self.records())
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)
        self.assertEqual(run("shift", self.records(), self.path("out.csv")).returncode, 2)
        self.assertFalse(os.path.exists(self.path("out.csv")))


if __name__ == "__main__":
    unittest.main()

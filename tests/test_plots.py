import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

POST_LOG = """walk_ns = 1.23523
works = 1
quiet_mv = 0.00299876
zc_5fc_ns = 309.569
zc_10fc_ns = 309.54
zc_20fc_ns = 309.239
zc_50fc_ns = 308.334
zc_5fc_2_ns = 309.551
"""


class Plots(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_zc_points(self):
        points = plots.zc_points(self.write("post.log", POST_LOG))
        self.assertEqual(points, [(5.0, 309.569), (10.0, 309.54), (20.0, 309.239), (50.0, 308.334), (5.0, 309.551)])

    def test_walk_in_both_orders(self):
        logs = {corner: self.write(f"{corner}.log", POST_LOG) for corner in plots.CORNERS}
        rows = [f"{corner},{charge},{300 + 10 / charge}" for corner in plots.CORNERS for charge in (5, 10, 20, 50)]
        for order in (rows, rows[::-1]):
            records = self.write("walk.csv", "# model, make model at each corner\ncorner,charge_fc,zc_ns\n" + "\n".join(order) + "\n")
            curves = plots.walk_curves(records, logs)
            charge, model, points = curves["slow_cold"]
            self.assertEqual(list(charge), [5, 10, 20, 50])
            self.assertAlmostEqual(model[0], 1.8, places=6)
            self.assertAlmostEqual(model[-1], 0.0, places=6)
            self.assertAlmostEqual(points[0][1], 1.235, places=6)
            self.assertAlmostEqual(points[3][1], 0.0, places=6)
            plots.walk(records, logs, self.folder / "walk.png")
            self.assertGreater((self.folder / "walk.png").stat().st_size, 1000)

    def test_walk_needs_every_corner(self):
        logs = {corner: self.write(f"{corner}.log", POST_LOG) for corner in plots.CORNERS[:3]}
        records = self.write("walk.csv", "corner,charge_fc,zc_ns\n" + "".join(f"{corner},5,301\n{corner},50,300\n" for corner in plots.CORNERS))
        with self.assertRaises(plots.PlotError):
            plots.walk(records, logs, self.folder / "walk.png")

    def test_threshold_samples(self):
        values = self.write("values.csv", "row,where,value,unit,netlist\n" + "".join(
            f"threshold,{corner} sample {sample},0.0{sample},mV,schematic\nthreshold_precal,{corner} sample {sample},-0.{sample},mV,schematic\n"
            for corner in plots.CORNERS for sample in range(1, 4)))
        self.assertEqual(plots.sampled(values, "threshold")["slow_hot"], [0.01, 0.02, 0.03])
        plots.threshold(values, self.folder / "threshold.png")

    def test_fast_waves(self):
        table = self.write("fast.txt", "time_ns fast_5fc_mv fast_15fc_mv fast_50fc_mv\n"
                           + "".join(f"{time} {-0.2 * time} {-0.6 * time} {-2.0 * time}\n" for time in range(10)))
        wave = plots.read_columns(table, ["time_ns", "fast_50fc_mv"], "time_ns")
        self.assertEqual(wave["fast_50fc_mv"][3], -6.0)
        plots.fast_waves(table, self.folder / "fast.png")
        self.assertGreater((self.folder / "fast.png").stat().st_size, 1000)

    def test_tac_model_and_bench(self):
        records = self.write("tac.csv", "corner,interval_ns,tac_v,inl_pct\n" + "".join(
            f"{corner},{interval},{0.015 * interval},0.0\n" for corner in plots.CORNERS for interval in (2, 20, 40)))
        tables = {corner: self.write(f"{corner}.txt", "interval_ns tac_v inl_pct\n" + "".join(
            f"{interval} {0.0151 * interval} {0.01 * (-1) ** interval}\n" for interval in (2, 4, 8, 12, 16, 20, 25, 30, 35, 40)))
            for corner in plots.CORNERS}
        points = plots.tac_points(tables)
        self.assertAlmostEqual(points["fast_hot"][1][-1], 0.604, places=6)
        self.assertAlmostEqual(points["tt"][2][1], 0.01, places=6)
        plots.tac(records, tables, self.folder / "tac.png")
        self.assertGreater((self.folder / "tac.png").stat().st_size, 1000)
        del tables["slow_hot"]
        with self.assertRaises(plots.PlotError):
            plots.tac(records, tables, self.folder / "tac.png")

    def test_garbled_table(self):
        table = self.write("fast.txt", "time_ns fast_5fc_mv fast_15fc_mv fast_50fc_mv\n0 0 0 0\n1 -1 -3 x\n2 0 0 0\n")
        with self.assertRaises(plots.PlotError):
            plots.fast_waves(table, self.folder / "fast.png")

    def test_missing_inputs(self):
        with self.assertRaises(plots.PlotError):
            plots.noise({corner: self.folder / "none.txt" for corner in plots.CORNERS}, self.folder / "noise.png")
        with self.assertRaises(plots.PlotError):
            plots.zc_points(self.folder / "none.log")
        with self.assertRaises(plots.PlotError):
            plots.threshold(self.write("values.csv", "row,where,value,unit,netlist\nwalk,tt,1,ns,schematic\n"), self.folder / "t.png")


if __name__ == "__main__":
    unittest.main()

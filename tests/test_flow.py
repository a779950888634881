import importlib.util
import json
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

WARNINGS = "\n".join("check_setup: " + line for line in flow_run.EXPECTED_WARNINGS)


def timing_report(setup="78.102", hold="0.293", warnings=WARNINGS):
    return "\n".join([
        "startpoint and endpoint lines",
        warnings,
        "            0.293   slack (MET)",
        f"setup_slack_ns = {setup}",
        f"hold_slack_ns = {hold}",
    ])


class ReadTiming(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(flow_run.read_timing(timing_report()), (78.102, 0.293))

    def test_setup_and_hold_kept_apart(self):
        self.assertEqual(flow_run.read_timing(timing_report("0.4", "12.5")), (0.4, 12.5))
        self.assertEqual(flow_run.read_timing(timing_report("12.5", "0.4")), (12.5, 0.4))

    def test_negative_slack_keeps_its_sign(self):
        self.assertEqual(flow_run.read_timing(timing_report(hold="-0.051"))[1], -0.051)

    def test_missing_slack_fails(self):
        report = timing_report().replace("hold_slack_ns = 0.293", "")
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_timing(report)

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_timing(timing_report(setup="7.8.1"))

    def test_untimed_design_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_timing(timing_report(setup="1000000000000000019884624838656.000"))
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_timing(timing_report(hold="INF"))

    def test_twice_printed_slack_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_timing(timing_report() + "\nsetup_slack_ns = 1.0")

    def test_new_constraint_warning_fails(self):
        warnings = WARNINGS + "\ncheck_setup: Warning: There is 1 unclocked register/latch pin."
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_timing(timing_report(warnings=warnings))

    def test_missing_constraint_warning_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_timing(timing_report(warnings=""))


class RouteViolations(unittest.TestCase):

    def metrics(self, content):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "5_2_route.json"
        path.write_text(content)
        return path

    def test_known_answer(self):
        path = self.metrics(json.dumps({"detailedroute__route__drc_errors__iter:0": 36,
                                        "detailedroute__route__drc_errors": 3}))
        self.assertEqual(flow_run.route_violations(path), 3)

    def test_missing_key_fails(self):
        path = self.metrics(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
        with self.assertRaises(flow_run.FlowError):
            flow_run.route_violations(path)

    def test_garbled_file_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.route_violations(self.metrics('{"detailedroute__route__drc_errors": '))
        with self.assertRaises(flow_run.FlowError):
            flow_run.route_violations(self.metrics('{"detailedroute__route__drc_errors": "none"}'))

    def test_missing_file_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.route_violations(Path("/nonexistent/5_2_route.json"))


if __name__ == "__main__":
    unittest.main()

import os
import unittest

from flow.run import FlowError, corner_slack, figures, route_violations

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def corner_lines(slow, fast):
    return (f"corner slow setup_slack_ns {slow[0]} hold_slack_ns {slow[1]}\n"
            f"corner fast setup_slack_ns {fast[0]} hold_slack_ns {fast[1]}\n")


class CornerSlack(unittest.TestCase):
    def test_known_report(self):
        setup, hold = corner_slack(case("flow_corner_slack.rpt"))
        self.assertEqual(setup, 30.2947)
        self.assertEqual(hold, 0.1243)

    def test_worst_in_both_orders(self):
        text = case("flow_corner_slack.rpt")
        reversed_text = "\n".join(reversed(text.splitlines()))
        self.assertEqual(corner_slack(reversed_text), (30.2947, 0.1243))
        self.assertEqual(corner_slack(corner_lines((5.0, 0.3), (2.0, 0.7))), (2.0, 0.3))
        self.assertEqual(corner_slack(corner_lines((2.0, 0.7), (5.0, 0.3))), (2.0, 0.3))

    def test_negative_kept_negative(self):
        self.assertEqual(corner_slack(corner_lines((-2.5, 0.2), (3.0, -0.05))), (-2.5, -0.05))

    def test_missing_corner_fails(self):
        with self.assertRaises(FlowError):
            corner_slack(case("flow_corner_slack.rpt").splitlines()[0])
        with self.assertRaises(FlowError):
            corner_slack("")

    def test_garbled_fails(self):
        for text in (corner_lines(("abc", 0.2), (3.0, 0.1)),
                     corner_lines((1e30, 0.2), (3.0, 0.1)),
                     corner_lines((1.0, "nan"), (3.0, 0.1)),
                     case("flow_corner_slack.rpt") + "worst slack max 30.29\n",
                     case("flow_corner_slack.rpt").replace("fast", "slow")):
            with self.assertRaises(FlowError):
                corner_slack(text)


class RouteViolations(unittest.TestCase):
    def test_final_count_not_an_iteration(self):
        self.assertEqual(route_violations(case("flow_route.json")), 3)

    def test_missing_or_garbled_fails(self):
        for text in ('{"detailedroute__route__drc_errors__iter:0": 0}',
                     '{"detailedroute__route__drc_errors": "0"}',
                     '{"detailedroute__route__drc_errors": 1.5}',
                     case("flow_route.json")[:60], ""):
            with self.assertRaises(FlowError):
                route_violations(text)


class Figures(unittest.TestCase):
    def test_known_run(self):
        self.assertEqual(figures(case("flow_corner_slack.rpt"), case("flow_report.json"),
                                 case("flow_route.json")), (30.2947, 0.1243, 3))

    def test_metrics_that_disagree_fail(self):
        moved = case("flow_report.json").replace("0.124323", "0.2962")
        with self.assertRaises(FlowError):
            figures(case("flow_corner_slack.rpt"), moved, case("flow_route.json"))
        with self.assertRaises(FlowError):
            figures(case("flow_corner_slack.rpt"), "{}", case("flow_route.json"))
